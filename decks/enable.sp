* accrue enable {cell} {corner} {enable} to {output} with {input} at {input_level} V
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
Vin {input} 0 {input_level}
Ven {enable} 0 pwl(0 {off} 'ta' {off} 'ta+ramp' {on} 'ta+tw' {on} 'ta+tw+ramp' {off})
{instance}
{load}
.ic v({output})={z_start}
.control
set numdgt=12
set window = 0
*> point delay slew q_vpwr_on q_vpwr_off q_vpb_on q_vpb_off q_vgnd_on q_vgnd_off q_vnb_on q_vnb_off q_in_on q_in_off q_en_on q_en_off q_load_on q_load_off z_begin tw doublings settled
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
  let q_tail = -(q_tail_vpwr + q_tail_vpb) - {i_leak_on}*tw/2
  if abs(q_tail) > {q_settle}
    let ok = 0
  end
{settle_on}
  let t_check = {ta} + 1.5*tw
  meas tran q_tail_vpwr integ i(vpwr) from=$&t_check to=$&t_end
  meas tran q_tail_vpb integ i(vpb) from=$&t_check to=$&t_end
  let q_tail = -(q_tail_vpwr + q_tail_vpb) - {i_leak_off}*tw/2
  if abs(q_tail) > {q_settle}
    let ok = 0
  end
{settle_off}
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
let z_begin = v({output})[0]
meas tran delay trig v({enable}) val={half} {enable_edge}=1 targ v({output}) val={half} {output_edge}=1
meas tran slew trig v({output}) val={slew_from} {output_edge}=1 targ v({output}) val={slew_to} {output_edge}=1
meas tran q_vpwr_on integ i(vpwr) from=$&t_start to=$&t_mid
meas tran q_vpwr_off integ i(vpwr) from=$&t_mid to=$&t_end
meas tran q_vpb_on integ i(vpb) from=$&t_start to=$&t_mid
meas tran q_vpb_off integ i(vpb) from=$&t_mid to=$&t_end
meas tran q_vgnd_on integ i(vgnd) from=$&t_start to=$&t_mid
meas tran q_vgnd_off integ i(vgnd) from=$&t_mid to=$&t_end
meas tran q_vnb_on integ i(vnb) from=$&t_start to=$&t_mid
meas tran q_vnb_off integ i(vnb) from=$&t_mid to=$&t_end
meas tran q_in_on integ i(vin) from=$&t_start to=$&t_mid
meas tran q_in_off integ i(vin) from=$&t_mid to=$&t_end
meas tran q_en_on integ i(ven) from=$&t_start to=$&t_mid
meas tran q_en_off integ i(ven) from=$&t_mid to=$&t_end
{load_measures}
let settled = ok
foreach name delay slew q_vpwr_on q_vpwr_off q_vpb_on q_vpb_off q_vgnd_on q_vgnd_off q_vnb_on q_vnb_off q_in_on q_in_off q_en_on q_en_off q_load_on q_load_off z_begin tw doublings settled
  let {p}_$name = $name
  print {p}_$name
end
*< point
.endc
.end
