* accrue enable event of {cell} {corner}, from an operating point
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} z_start=0 cload={cload} ramp={ramp} ta={ta}
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Va A 0 'vdd'
Vte TE_B 0 pwl(0 'vdd' 'ta' 'vdd' 'ta+ramp' 0)
Xdut A TE_B VGND VNB VPB VPWR Z {cell}
Vprobe Z load 0
Cload load 0 'cload'
.ic v(z)='z_start' v(load)='z_start'
.control
set numdgt=12
*> point supplied load
tran 1e-12 {t_end} 0 1e-11
meas tran q_vpwr integ i(vpwr) from=0 to={t_end}
meas tran q_vpb integ i(vpb) from=0 to={t_end}
meas tran q_load integ i(vprobe) from=0 to={t_end}
let {p}_supplied = -(q_vpwr + q_vpb)
let {p}_load = q_load
print {p}_supplied {p}_load
*< point
.endc
.end
