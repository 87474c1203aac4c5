* accrue three-state disable check {cell} {corner}: pull resistors toward the hold levels
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} slew=1e-11 cload=0 ta={ta}
.param ramp='slew/0.6'
{resistor_params}
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Venable {enable} 0 pwl(0 {enabled} 'ta' {enabled} 'ta+ramp' {disabled})
Vdata_high data_high 0 'vdd'
Vdata_low data_low 0 0
Vhold_high hold_high 0 {hold_high}
Vhold_low hold_low 0 {hold_low}
Vrail_high rail_high 0 'vdd'

* Copy 0 of each level is held through a 0 V sense, the others through their pull
* resistor. Each has a rail copy, held or pulled toward the driven level instead.
{instances}
.control
set numdgt=12
*> point t_half
* a first step from 0.1 ps collapsed at the start on ebufn_2, whose Z carries a few fF
tran 1e-12 $tstop 0 $tmax
meas tran t_half when v({enable})={half} {edge}=1
{measures}
let {p}_t_half = t_half
print {p}_t_half
*< point
.endc
.end
