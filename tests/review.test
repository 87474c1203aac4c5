source [file join [file dirname [info script]] common.tcl]

set corner [config::corner tt_025C_1v80]

# Case 3 of the second plan review, on ebufn_2 with A high and 3 fF on Z. The plan
# takes the enable-to-Z table from the whole supply charge of an enable event, and
# charges TE_B's hidden power (measured with Z already at A's level) on every TE_B
# edge. The sum of both tables must match one simulated enable event within 2 fJ.
# Until the three-state arcs subtract the hidden energy, this case stands as a listed miss.
test review-8.3 {enable table plus TE_B hidden power against one enable event} -body {
    set deck [deck::make [dict create template enable_event corner $corner label "ebufn_2 enable event" \
        netlist [kit::subckt sky130_fd_sc_hd__ebufn_2] \
        fields [dict create cell sky130_fd_sc_hd__ebufn_2 cload 3e-15 ramp 1e-10 ta 1e-11 t_end 5e-9] \
        points [list [dict create label moves params {z_start 0}] [dict create label hidden params {z_start 1.8}]]]]
    set result [lindex [run::decks [list $deck]] 0]
    foreach label {moves hidden} {
        set energy($label) [measure::internal_energy [dict get $result ${label}_supplied] \
            [expr {max([dict get $result ${label}_load], 0.0)}] 1.8 0.0]
    }
    set event $energy(moves)
    set charged [expr {$energy(moves) + $energy(hidden)}]
    set excess [expr {($charged - $event) * 1e15}]
    if {abs($excess) > 2.0} {
        error [format "tables charge %.1f fJ for an event of %.1f fJ (%+.1f fJ, bound 2 fJ)" \
            [expr {$charged * 1e15}] [expr {$event * 1e15}] $excess]
    }
    format %.1f $excess
} -match glob -result *

# The plan draws a MOS plate larger than the last bin as an array of in-bin squares
# "using mult". In ngspice-45 mult= on the kit's subcircuit leaves the capacitance of
# one gate, and the instance multiplier m= gives the array.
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
