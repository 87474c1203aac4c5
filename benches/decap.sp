* decap strip accrue_decap_nmos: capacitance at VDD by the AC current into VPWR, and leakage
Vpwr vpwr 0 dc {vdd} ac 1
Vpb vpb 0 {vdd}
Xdecap 0 0 vpb vpwr accrue_decap_nmos
.control
op
let leakage_fw = (0 - i(vpwr) - i(vpb)) * v(vpwr) * 1e15
print leakage_fw
ac lin 1 1e6 1e6
let c_ff = mag(i(vpwr)) / (2 * pi * 1e6) * 1e15
print c_ff
.endc
.end
