* accrue MOS gate capacitor {device} {corner}
{models}
{options}
.temp {temp}
.param side=10 bias=0
Vdrive gate 0 dc 'bias' ac 1
{instance}
.control
set numdgt=12
set freq = 1e6
*> point c re_im
ac lin 1 $freq $freq
let {p}_c = mag(i(vdrive))/(2*pi*$freq)
let {p}_re_im = real(i(vdrive))/imag(i(vdrive))
print {p}_c {p}_re_im
*< point
* oxide of the model bound to the last point, read back from the log
showmod {oxide_path} : {oxide_names}
.endc
.end
