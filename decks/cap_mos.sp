* accrue MOS gate capacitor ladder {class} {corner}
{models}
{options}
.temp {temp}
.param side=1
Vdrive gate 0 dc {bias} ac 1
Xgate 0 gate 0 0 {device} w='side' l='side'
.control
set numdgt=17
set freq = 1e6
*> point c re_im
ac lin 1 $freq $freq
let {p}_c = mag(i(vdrive))/(2*pi*$freq)
let {p}_re_im = real(i(vdrive))/imag(i(vdrive))
print {p}_c {p}_re_im
*< point
.endc
.end
