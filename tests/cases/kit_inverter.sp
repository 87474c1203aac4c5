* kit inverter {corner}
{models}
{options}
.temp {temp}
{netlist}
Xinv y a vdd 0 sg13g2_inv_1
Vdd vdd 0 {vdd}
Va a 0 0
.control
set numdgt=12
*> point iv
op
let {p}_iv = -i(vdd)
print {p}_iv
*< point
.endc
.end
