* accrue three-state disable {cell} {corner}: switch current with Z held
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

* Each copy again with Z held at its driven level. Its switch carries no current,
* so its sense takes only the charge that the enable edge couples into Z.
{instance_high_rail}
Vsense_high_rail z_high_rail rail_high 0
Vrail_high rail_high 0 'vdd'
Cload_high_rail z_high_rail 0 'cload'
{instance_low_rail}
Vsense_low_rail z_low_rail 0 0
Cload_low_rail z_low_rail 0 'cload'
.control
set numdgt=12
*> point t_half i_on_high i_on_low delay_high delay_low i_end_high i_end_low
tran 1e-12 $tstop 0 $tmax
meas tran t_half when v({enable})={half} {edge}=1
let switch_high = i(vsense_high) - i(vsense_high_rail)
let switch_low = i(vsense_low) - i(vsense_low_rail)
meas tran i_on_high find switch_high at={t_on}
meas tran i_on_low find switch_low at={t_on}
* the first crossing: charge left on a node inside the switch can drain through Z
* after the switch has opened and lift the current back over the level
let level_high = {off_fraction}*i_on_high
let level_low = {off_fraction}*i_on_low
meas tran t_off_high when switch_high=level_high fall=1
meas tran t_off_low when switch_low=level_low rise=1
let delay_high = t_off_high - t_half
let delay_low = t_off_low - t_half
let last = length(time) - 1
let i_end_high = switch_high[last]
let i_end_low = switch_low[last]
foreach name t_half i_on_high i_on_low delay_high delay_low i_end_high i_end_low
  let {p}_$name = $name
  print {p}_$name
end
*< point
.endc
.end
