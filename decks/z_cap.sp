* accrue output capacitance {cell} {corner} {output} with {enable} off
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} v_in=0 ta={ta} ramp={ramp} tw={tw}
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Vin {input} 0 'v_in'
Ven {enable} 0 {off}
Vz {output} 0 pwl(0 0 'ta' 0 'ta+ramp' 'vdd' 'ta+tw' 'vdd' 'ta+tw+ramp' 0)
{instance}
.control
set numdgt=12
*> point q_rise q_fall q_tail_rise q_tail_fall i_low i_high i_low_end
tran 1e-12 {t_end} 0 {max_step}
meas tran q_rise integ i(vz) from=0 to={t_mid}
meas tran q_fall integ i(vz) from={t_mid} to={t_end}
meas tran q_tail_rise integ i(vz) from={t_check_rise} to={t_mid}
meas tran q_tail_fall integ i(vz) from={t_check_fall} to={t_end}
* the source's current at each held level, which the cell leaks at that level
meas tran i_low find i(vz) at={t_low}
meas tran i_high find i(vz) at={t_mid}
meas tran i_low_end find i(vz) at={t_end}
foreach name q_rise q_fall q_tail_rise q_tail_fall i_low i_high i_low_end
  let {p}_$name = $name
  print {p}_$name
end
*< point
.endc
.end
