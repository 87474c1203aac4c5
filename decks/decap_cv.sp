* accrue supply capacitance and leakage {cell} {corner}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} vbias={vdd}
Vpwr VPWR 0 dc 'vbias' ac 1
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
{instance}
.control
set numdgt=12
*> point i_vpwr i_vpb c re_im i_vpwr_low_gmin i_vpb_low_gmin
op
let {p}_i_vpwr = i(vpwr)
let {p}_i_vpb = i(vpb)
print {p}_i_vpwr {p}_i_vpb
destroy all
ac lin 1 1e6 1e6
let {p}_c = mag(i(vpwr)) / (2 * pi * 1e6)
let {p}_re_im = real(i(vpwr)) / imag(i(vpwr))
print {p}_c {p}_re_im
destroy all
* the leakage must hold with gmin cut tenfold, so it is device leakage and not the solver's shunts
option gmin=1e-16
op
let {p}_i_vpwr_low_gmin = i(vpwr)
let {p}_i_vpb_low_gmin = i(vpb)
print {p}_i_vpwr_low_gmin {p}_i_vpb_low_gmin
*< point
.endc
.end
