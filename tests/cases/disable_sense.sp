* accrue test disable deck of commit 81959c1: the sense current alone, no rail copies {cell} {corner}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} slew=1e-11 cload=0 ta={ta}
.param ramp='slew/0.6'
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Venable {enable} 0 pwl(0 {enabled} 'ta' {enabled} 'ta+ramp' {disabled})

* Z driven high, held 10 % of the swing below through a 0 V sense
Vdata_high data_high 0 'vdd'
{instance_high}
Vsense_high z_high hold_high 0
Vhold_high hold_high 0 {hold_high}
Cload_high z_high 0 'cload'

* Z driven low, held 10 % of the swing above
Vdata_low data_low 0 0
{instance_low}
Vsense_low z_low hold_low 0
Vhold_low hold_low 0 {hold_low}
Cload_low z_low 0 'cload'
.control
set numdgt=12
*> point t_half i_on_high i_on_low delay_high delay_low i_end_high i_end_low
tran 1e-12 $tstop 0 $tmax
meas tran t_half when v({enable})={half} {edge}=1
meas tran i_on_high find i(vsense_high) at={t_on}
meas tran i_on_low find i(vsense_low) at={t_on}
* the last crossing, because gate coupling can carry the sense current through the level more than once
let level_high = {off_fraction}*i_on_high
let level_low = {off_fraction}*i_on_low
meas tran t_off_high when i(vsense_high)=level_high cross=last
meas tran t_off_low when i(vsense_low)=level_low cross=last
let delay_high = t_off_high - t_half
let delay_low = t_off_low - t_half
let last = length(time) - 1
let i_end_high = i(vsense_high)[last]
let i_end_low = i(vsense_low)[last]
foreach name t_half i_on_high i_on_low delay_high delay_low i_end_high i_end_low
  let {p}_$name = $name
  print {p}_$name
end
*< point
.endc
.end
