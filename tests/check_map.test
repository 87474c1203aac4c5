source [file join [file dirname [file normalize [info script]]] common.tcl]

# LOG
set allowed_line {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}

test check_map-1.1 {ABC's note on a combinational network passes} -body {
    check_map::check_log "Build succeeded: 0 errors, 0 warnings\n$allowed_line\n" map.log
} -result {}

test check_map-1.2 {a warning about a library fails with its line} -body {
    check_map::check_log "$allowed_line\nABC: Warning: Detected 3 multi-output cells (for example, \"sky130_fd_sc_hd__fah_1\").\n" map.log
} -returnCodes error -result {yosys reported:
map.log:2: ABC: Warning: Detected 3 multi-output cells (for example, "sky130_fd_sc_hd__fah_1").}

test check_map-1.3 {an error line fails} -body {
    check_map::check_log "ERROR: Can't open input file `cdac_slice.v' for reading\n" map.log
} -returnCodes error -match glob -result {yosys reported:
map.log:1: ERROR: Can't open*}

# CELLS
set mapped {module cdac_slice(clk, bit_out);
  accrue_bitcap_buf _34_ (
    .A(code[0]),
    .Y(bit_out[0])
  );
  accrue_sample_mim _38_ (
    .A(vin),
    .EN(start),
    .Z(hold)
  );
  sky130_fd_sc_hd__dfrtp_1 _40_ (
    .CLK(clk)
  );
endmodule
}

test check_map-2.1 {the instance lines are counted by cell} -body {
    check_map::cell_counts $mapped mapped.v
} -result {accrue_bitcap_buf 1 accrue_sample_mim 1 sky130_fd_sc_hd__dfrtp_1 1}

test check_map-2.2 {a netlist with no cells fails} -body {
    check_map::cell_counts "module cdac_slice();\nendmodule\n" mapped.v
} -returnCodes error -result {mapped.v: the mapped netlist holds no cells}

set known {accrue_bitcap_buf accrue_sample_mim sky130_fd_sc_hd__dfrtp_1}

test check_map-2.3 {an internal cell left unmapped fails} -body {
    check_map::judge {accrue_bitcap_buf 4 accrue_sample_mim 1 {$_AND_} 2} {accrue_bitcap_buf 4 accrue_sample_mim 1} $known mapped.v
} -returnCodes error -result {mapped.v: $_AND_ ×2 is left unmapped}

test check_map-2.4 {one bit driver short of the expected count fails} -body {
    check_map::judge {accrue_bitcap_buf 3 accrue_sample_mim 1} {accrue_bitcap_buf 4 accrue_sample_mim 1} $known mapped.v
} -returnCodes error -result {mapped.v: accrue_bitcap_buf ×3, expected ×4}

test check_map-2.5 {a cell that no library holds fails} -body {
    check_map::judge {accrue_bitcap_buf 4 accrue_sample_mim 1 mystery_cell 1} {accrue_bitcap_buf 4 accrue_sample_mim 1} $known mapped.v
} -returnCodes error -result {mapped.v: mystery_cell ×1 is in no library}

test check_map-2.6 {the expected counts pass} -body {
    check_map::judge {accrue_bitcap_buf 4 accrue_sample_mim 1 sky130_fd_sc_hd__dfrtp_1 8} {accrue_bitcap_buf 4 accrue_sample_mim 1} $known mapped.v
} -result {}

# YOSYS
test check_map-3.1 {Yosys maps the slice with our cells in place} -body {
    set report [file join [temporaryDirectory] map.md]
    set counts [check_map::run [config::corner tt_025C_1v80] $report]
    list [dict get $counts accrue_bitcap_buf] [dict get $counts accrue_sample_mim] \
        [llength [lsearch -all -glob [dict keys $counts] {$*}]]
} -cleanup {
    file delete $report
} -output * -match glob -result {4 1 0}

cleanupTests
