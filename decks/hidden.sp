* accrue hidden power {cell} {corner} on {pin} with {side_pin} at {side_level} V and {output} held at {z_level} V
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} slew=1e-11 tw=1e-9 ta={ta}
.param ramp='slew/0.6'
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Vin {pin} 0 pwl(0 {start} 'ta' {start} 'ta+ramp' {end} 'ta+tw' {end} 'ta+tw+ramp' {start})
Vside {side_pin} 0 {side_level}
{instance}
Vz {output} 0 {z_level}
.control
set numdgt=12
*> point q_vpwr_first q_vpwr_second q_vpb_first q_vpb_second q_vgnd_first q_vgnd_second q_vnb_first q_vnb_second q_in_first q_in_second q_side_first q_side_second q_z_first q_z_second tw doublings settled
let tw = $tw_start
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
  let q_tail = -(q_tail_vpwr + q_tail_vpb) - {i_leak_first}*tw/2
  if abs(q_tail) > {q_settle}
    let ok = 0
  end
{settle_first}
  let t_check = {ta} + 1.5*tw
  meas tran q_tail_vpwr integ i(vpwr) from=$&t_check to=$&t_end
  meas tran q_tail_vpb integ i(vpb) from=$&t_check to=$&t_end
  let q_tail = -(q_tail_vpwr + q_tail_vpb) - {i_leak_second}*tw/2
  if abs(q_tail) > {q_settle}
    let ok = 0
  end
{settle_second}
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
let t_start = {ta}
meas tran q_vpwr_first integ i(vpwr) from=$&t_start to=$&t_mid
meas tran q_vpwr_second integ i(vpwr) from=$&t_mid to=$&t_end
meas tran q_vpb_first integ i(vpb) from=$&t_start to=$&t_mid
meas tran q_vpb_second integ i(vpb) from=$&t_mid to=$&t_end
meas tran q_vgnd_first integ i(vgnd) from=$&t_start to=$&t_mid
meas tran q_vgnd_second integ i(vgnd) from=$&t_mid to=$&t_end
meas tran q_vnb_first integ i(vnb) from=$&t_start to=$&t_mid
meas tran q_vnb_second integ i(vnb) from=$&t_mid to=$&t_end
meas tran q_in_first integ i(vin) from=$&t_start to=$&t_mid
meas tran q_in_second integ i(vin) from=$&t_mid to=$&t_end
meas tran q_side_first integ i(vside) from=$&t_start to=$&t_mid
meas tran q_side_second integ i(vside) from=$&t_mid to=$&t_end
meas tran q_z_first integ i(vz) from=$&t_start to=$&t_mid
meas tran q_z_second integ i(vz) from=$&t_mid to=$&t_end
let settled = ok
foreach name q_vpwr_first q_vpwr_second q_vpb_first q_vpb_second q_vgnd_first q_vgnd_second q_vnb_first q_vnb_second q_in_first q_in_second q_side_first q_side_second q_z_first q_z_second tw doublings settled
  let {p}_$name = $name
  print {p}_$name
end
*< point
.endc
.end
