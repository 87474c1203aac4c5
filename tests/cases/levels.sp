* accrue levels {cell} {corner}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} vin=0
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
{inputs}
{instance}
.control
set numdgt=12
*> point i_vpwr i_vpb i_vgnd i_vnb i_in i_vpwr_low_gmin i_vpb_low_gmin
op
let {p}_i_vpwr = i(vpwr)
let {p}_i_vpb = i(vpb)
let {p}_i_vgnd = i(vgnd)
let {p}_i_vnb = i(vnb)
let {p}_i_in = {input_current}
print {p}_i_vpwr {p}_i_vpb {p}_i_vgnd {p}_i_vnb {p}_i_in
{levels}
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
