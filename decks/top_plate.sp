* accrue four bit drivers on a shared top plate {corner}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} ramp={ramp} ta={ta} rtop=1e15
.param start_1=0 start_2=0 start_3=0 start_4=0 end_1=0 end_2=0 end_3=0 end_4=0
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Vtop_probe top top_return 0
Rtop top_return 0 'rtop'
{drivers}
.control
set numdgt=12
*> point e_1 e_2 e_3 e_4 v_top
tran 1e-12 {t_end} 0 {max_step}
{energies}
let last = length(time) - 1
let {p}_v_top = v(top)[last]
print {p}_v_top
*< point
.endc
.end
