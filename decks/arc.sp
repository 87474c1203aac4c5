* accrue arc {cell} {corner} {input} to {output}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} slew=1e-11 cload=1e-15 tw=1e-9 ta={ta}
.param ramp='slew/0.6'
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Vin {input} 0 pwl(0 0 'ta' 0 'ta+ramp' 'vdd' 'ta+tw' 'vdd' 'ta+tw+ramp' 0)
{side_inputs}
{instance}
{load}
.control
set numdgt=12
set window = 0
*> point delay_in_rise delay_in_fall slew_in_rise slew_in_fall q_vpwr_rise q_vpwr_fall q_vpb_rise q_vpb_fall q_vgnd_rise q_vgnd_fall q_vnb_rise q_vnb_fall q_in_rise q_in_fall q_load_rise q_load_fall tw doublings settled
* the window carries over along a row of rising loads, and elsewhere starts from a load-scaled estimate
let tw = $window
if $carry = 0
  let tw = $tw_start
end
if tw < $tw_min
  let tw = $tw_min
end
let doublings = 0
let ok = 0
while ok = 0
  alterparam tw = $&tw
  reset
  let t_mid = {ta} + tw
  let t_end = {ta} + 2*tw
  let t_max = tw/10
  if t_max > {max_step}
    let t_max = {max_step}
  end
  tran 1e-12 $&t_end 0 $&t_max
  let last = length(time) - 1
  let ok = 1
  let t_check = {ta} + tw/2
  meas tran q_tail_vpwr integ i(vpwr) from=$&t_check to=$&t_mid
  meas tran q_tail_vpb integ i(vpb) from=$&t_check to=$&t_mid
  let q_tail = -(q_tail_vpwr + q_tail_vpb) - {i_leak_high}*tw/2
  if abs(q_tail) > {q_settle}
    let ok = 0
  end
{settle_rise}
  let t_check = {ta} + 1.5*tw
  meas tran q_tail_vpwr integ i(vpwr) from=$&t_check to=$&t_end
  meas tran q_tail_vpb integ i(vpb) from=$&t_check to=$&t_end
  let q_tail = -(q_tail_vpwr + q_tail_vpb) - {i_leak_low}*tw/2
  if abs(q_tail) > {q_settle}
    let ok = 0
  end
{settle_fall}
  if ok = 0
    if doublings < {doubling_limit}
      let tw = 2*tw
      let doublings = doublings + 1
      destroy all
    else
      let ok = 2
    end
  end
end
set window = "$&tw"
let t_start = {ta}
meas tran delay_in_rise trig v({input}) val={half} rise=1 targ v({output}) val={half} {edge_in_rise}=1
meas tran delay_in_fall trig v({input}) val={half} fall=1 targ v({output}) val={half} {edge_in_fall}=1
meas tran slew_in_rise trig v({output}) val={slew_rise_from} {edge_in_rise}=1 targ v({output}) val={slew_rise_to} {edge_in_rise}=1
meas tran slew_in_fall trig v({output}) val={slew_fall_from} {edge_in_fall}=1 targ v({output}) val={slew_fall_to} {edge_in_fall}=1
meas tran q_vpwr_rise integ i(vpwr) from=$&t_start to=$&t_mid
meas tran q_vpwr_fall integ i(vpwr) from=$&t_mid to=$&t_end
meas tran q_vpb_rise integ i(vpb) from=$&t_start to=$&t_mid
meas tran q_vpb_fall integ i(vpb) from=$&t_mid to=$&t_end
meas tran q_vgnd_rise integ i(vgnd) from=$&t_start to=$&t_mid
meas tran q_vgnd_fall integ i(vgnd) from=$&t_mid to=$&t_end
meas tran q_vnb_rise integ i(vnb) from=$&t_start to=$&t_mid
meas tran q_vnb_fall integ i(vnb) from=$&t_mid to=$&t_end
meas tran q_in_rise integ i(vin) from=$&t_start to=$&t_mid
meas tran q_in_fall integ i(vin) from=$&t_mid to=$&t_end
{load_measures}
let settled = ok
foreach name delay_in_rise delay_in_fall slew_in_rise slew_in_fall q_vpwr_rise q_vpwr_fall q_vpb_rise q_vpb_fall q_vgnd_rise q_vgnd_fall q_vnb_rise q_vnb_fall q_in_rise q_in_fall q_load_rise q_load_fall tw doublings settled
  let {p}_$name = $name
  print {p}_$name
end
*< point
.endc
.end
