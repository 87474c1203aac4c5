* accrue MOS C-V playback {device} {corner}
{models}
{options}
.temp {temp}
.param side=10 bias=0 table_c=1e-15
Vdevice gate 0 dc 'bias' ac 1
{instance}
Videal ideal 0 dc 'bias' ac 1
Cideal ideal 0 'table_c'
.control
set numdgt=12
set freq = 1e6
*> point device ideal re_im
ac lin 1 $freq $freq
let {p}_device = mag(i(vdevice))/(2*pi*$freq)
let {p}_ideal = mag(i(videal))/(2*pi*$freq)
let {p}_re_im = real(i(vdevice))/imag(i(vdevice))
print {p}_device {p}_ideal {p}_re_im
*< point
.endc
.end
