* accrue input capacitance by AC current {cell} {corner} {input}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} vin=0
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Vin {input} 0 dc 'vin' ac 1
{instance}
.control
set numdgt=12
*> point c
ac lin 1 1e6 1e6
let {p}_c = abs(imag(i(vin))) / (2 * pi * 1e6)
print {p}_c
*< point
.endc
.end
