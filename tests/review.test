source [file join [file dirname [info script]] common.tcl]

set corner [config::corner tt_025C_1v80]

# ENABLE EVENT OF EBUFN_2
# A high and 3 fF on Z. OpenSTA charges TE_B's hidden power on every TE_B edge, and
# the enable table on the edge that turns Z on, so the written library's two tables,
# read at the event's input transition and net capacitance, must add up to one
# simulated enable event within 2 fJ. The event is counted as the library counts it, with the whole net's charge
# left to switching power. The run starts from an operating point, because starting
# every inner node at 0 V (uic) adds their charging to both events. Leakage over the
# 5 ns run is under 0.1 aJ and is not taken off.
test review-8.3 {enable table plus TE_B hidden power against one enable event} -body {
    set cell sky130_fd_sc_hd__ebufn_2
    set library [liberty::read [liberty::library_path [dict get $corner name]]]
    set c_z [dict get [liberty::cell $library $cell] pins Z capacitance]
    set cload 3e-15
    set ramp 1e-10
    set slew [expr {0.6 * $ramp}]
    set deck [deck::make [dict create template tests/cases/enable_event_op.sp corner $corner label "ebufn_2 enable event" \
        netlist [sky130::subckt $cell] \
        fields [dict create cell $cell cload $cload ramp $ramp ta 1e-11 t_end 5e-9] \
        points [list [dict create label moves params {z_start 0}] [dict create label hidden params {z_start 1.8}]]]]
    set result [lindex [run::decks [list $deck]] 0]
    set load [expr {$c_z * 1.8 + max([dict get $result moves_load], 0.0)}]
    set event [measure::internal_energy [dict get $result moves_supplied] $load 1.8 0.0]
    set hidden [measure::internal_energy [dict get $result hidden_supplied] 0.0 1.8 0.0]

    set enable_table [liberty::table $library $cell Z rise_power -related TE_B -when A]
    set hidden_table [liberty::table $library $cell TE_B fall_power -when A]
    set enable_energy [table::interpolate [dict get $enable_table index_1] [dict get $enable_table index_2] \
        [dict get $enable_table values] $slew [expr {$c_z + $cload}]]
    set hidden_energy [table::interpolate_1d [dict get $hidden_table index_1] [dict get $hidden_table values] $slew]
    set charged [expr {$enable_energy + $hidden_energy}]
    set excess [expr {($charged - $event) * 1e15}]
    set hidden_error [expr {($hidden_energy - $hidden) * 1e15}]
    if {abs($excess) > 2.0 || abs($hidden_error) > 2.0} {
        error [format "tables charge %.2f fJ for an event of %.2f fJ (%+.2f fJ), and TE_B's hidden power %.2f fJ for %.2f fJ (%+.2f fJ), bound 2 fJ" \
            [expr {$charged * 1e15}] [expr {$event * 1e15}] $excess \
            [expr {$hidden_energy * 1e15}] [expr {$hidden * 1e15}] $hidden_error]
    }
    format "%+.2f %+.2f" $excess $hidden_error
} -match glob -result *

# MOS PLATE ARRAYS
# A MOS plate larger than the last bin is an array of in-bin squares. In ngspice-45
# mult= on the kit's subcircuit leaves the capacitance of one gate, and the instance
# multiplier m= gives the array.
proc gate_ratio {params} {
    global corner
    set deck [deck::make [dict create template tests/cases/mult_gate.sp corner $corner label "multiplier on a gate" \
        points [list [dict create label one params {copies 1 multiplier 1}] [dict create label eight params $params]]]]
    set result [lindex [run::decks [list $deck]] 0]
    set ratio [expr {[dict get $result eight_c] / [dict get $result one_c]}]
    if {abs($ratio - 8.0) > 0.01} {
        error [format "%s gives %.2f fF against %.2f fF for one gate, a ratio of %.3f" $params \
            [expr {[dict get $result eight_c] * 1e15}] [expr {[dict get $result one_c] * 1e15}] $ratio]
    }
    format %.3f $ratio
}

test review-4.2 {mult=8 on one 5 um nfet_01v8 gate gives eight times its capacitance} -body {
    gate_ratio {copies 8 multiplier 1}
} -result 8.000

test review-4.3 {m=8 on one 5 um nfet_01v8 gate gives eight times its capacitance} -body {
    gate_ratio {copies 1 multiplier 8}
} -result 8.000

cleanupTests
