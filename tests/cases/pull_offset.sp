* accrue test pull measures on offsets of tens of microvolts {corner}
{options}
.param vdd={vdd}
Venable EN 0 pwl(0 'vdd' 100p 'vdd' 120p 0)
* Z sits 53.6892 uV above the hold level of 1.62 V, or 157.9713 uV below that of
* 0.18 V, until 150 ps, and then goes to the hold level on a line at 250 ps
Vz_high z_high 0 pwl(0 1.6200536892 150p 1.6200536892 250p 1.62)
Vz_low z_low 0 pwl(0 0.1798420287 150p 0.1798420287 250p 0.18)
* the rail copies sit at the driven levels
Vz_high_rail z_high_rail 0 'vdd'
Vz_low_rail z_low_rail 0 0
.control
set numdgt=12
*> point
tran 1e-12 300p 0 1e-12
meas tran t_half when v(EN)={half} fall=1
{measures}
*< point
.endc
.end
