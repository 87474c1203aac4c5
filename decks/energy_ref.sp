* accrue energy reference {cell} {corner} {input} to {output}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} slew=1e-11 cload=1e-15 tw=1e-9 ta={ta} side=0 z_start=0
.param ramp='slew/0.6'
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Vin {input} 0 pwl(0 {start} 'ta' {start} 'ta+ramp' {end} 'ta+tw' {end} 'ta+tw+ramp' {start})
{side_inputs}
{instance}
Vprobe {output} load 0
Cload load 0 'cload'
{initial}
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
*> point samples
tran $sample_step $tend 0 $sample_step
linearize
wrdata {p}.dat v({input}) v({output}) i(vpwr) i(vpb) i(vgnd) i(vnb) i(vprobe)
let {p}_samples = length(time)
print {p}_samples
*< point
.endc
.end
