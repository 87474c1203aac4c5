* accrue test pass pfet of accrue_sample_mim alone {corner}
{models}
{options}
.temp {temp}
.param vdd={vdd}
Vpwr VPWR 0 'vdd'
Vpb VPB 0 'vdd'
* source on the driven node, drain on Z held 10 % of the swing below it
Vgate gate 0 dc 0 pwl(0 0 1n 'vdd')
Vz z 0 '0.9*vdd'
Xpass VPWR gate z VPB sky130_fd_pr__pfet_01v8 w=3 l=0.15
.control
set numdgt=12
*> point gate_off gate_c
dc vgate 0 {vdd} 0.001
let current = i(vz)
meas dc gate_off when current=$current_off cross=1
let {p}_gate_off = gate_off
print {p}_gate_off
destroy all
tran 1e-12 1.5e-9 0 1e-12
meas tran gate_q integ i(vgate) from=0 to=1.5e-9
let gate_c = -gate_q/{vdd}
let {p}_gate_c = gate_c
print {p}_gate_c
*< point
.endc
.end
