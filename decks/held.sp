* accrue held leakage {cell} {corner} {output} floating with {enable} off
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} v_in=0 {ic_params}
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Vin {input} 0 'v_in'
Ven {enable} 0 {off}
{instance}
* the output and the internal nodes start at the levels of the held operating point
.ic {initial}
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
*> point samples
tran $max_step $tend 0 $max_step
wrdata {p}.dat v({output_node}) i(vpwr) i(vpb)
let {p}_samples = length(time)
print {p}_samples
*< point
.endc
.end
