* accrue capacitor fit playback {class} {corner}
{models}
{options}
.temp {temp}
.param side=1
.param fit_area={area} fit_edge={edge} fit_const={const}
Vdevice plate 0 dc {bias} ac 1
{instance}
Vfit fit 0 dc {bias} ac 1
Cfit fit 0 '(fit_area*side*side + fit_edge*side + fit_const)*1e-15'
.control
set numdgt=17
set freq = 1e6
*> point device_c device_re_im fit_c
ac lin 1 $freq $freq
let {p}_device_c = mag(i(vdevice))/(2*pi*$freq)
let {p}_device_re_im = real(i(vdevice))/imag(i(vdevice))
let {p}_fit_c = mag(i(vfit))/(2*pi*$freq)
print {p}_device_c {p}_device_re_im {p}_fit_c
*< point
.endc
.end
