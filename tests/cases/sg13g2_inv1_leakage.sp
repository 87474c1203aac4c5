* sg13g2_inv_1 with A low at typ_1p20V_25C: its supply current, for tests/kit_cells.test
* Run with the kit's own start-up file (SPICE_USERINIT_DIR), which loads the compiled
* models and finds the kit's files by name, so that nothing of ours sets it up.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
Vdd vdd 0 1.2
Va a 0 0
Xinv y a vdd 0 sg13g2_inv_1
.control
op
print i(vdd)
.endc
.end
