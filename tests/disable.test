source [file join [file dirname [info script]] common.tcl]

set corner [config::corner tt_025C_1v80]
set cases [accrue::path tests cases]

set switch [dict create name accrue_sample_mim kit sky130hd ports {A EN VGND VNB VPB VPWR Z} inputs {A EN} \
    outputs {Z} function {Z A} three_state {Z !EN}]
set buffer [dict create name sky130_fd_sc_hd__ebufn_2 kit sky130hd ports {A TE_B VGND VNB VPB VPWR Z} inputs {A TE_B} \
    outputs {Z} function {Z A} three_state {Z TE_B}]

# Z is held by an ideal source, so the plate's size leaves the switch-current delay
# alone. The side is the one that bin/accrue caps finds for 1.5 pF on cap_mim_m3_1.
proc switch_netlist {} {
    return [string map {{{plate_side}} 27.236} [util::read_file [accrue::path cells accrue_sample_mim.spice]]]
}

proc near {expected actual} {
    set expected [concat {*}$expected]
    set actual [concat {*}$actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want]} {
            if {![string is double -strict $got] || abs($got - $want) > 1e-9 * max(1e-12, abs($want))} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch near near

# PINS
test disable-1.1 {the disabling edge and sense follow the three_state string} -body {
    set one [disable::pins $switch]
    set two [disable::pins $buffer]
    list [dict get $one data] [dict get $one enable] [dict get $one edge] [dict get $one sense] \
         [dict get $two enable] [dict get $two edge] [dict get $two sense]
} -result {A EN fall negative_unate TE_B rise positive_unate}

test disable-1.2 {a missing, self-referring or undecided three_state string fails} -body {
    list [catch {disable::pins [dict remove $switch three_state]} one] $one \
         [catch {disable::pins [dict replace $switch three_state {Z !A}]} two] $two \
         [catch {disable::pins [dict replace $switch three_state {Z {EN | !EN}}]} three] $three
} -result {1 {accrue_sample_mim: the cell description gives no three_state string for Z} 1 {accrue_sample_mim: needs one data pin and one other enable pin, not 'A' and 'A'} 1 {accrue_sample_mim: the three_state string 'EN | !EN' does not pick one level of EN}}

test disable-1.3 {instance nodes follow the port order, and an unknown port fails} -body {
    list [disable::instance $buffer [disable::pins $buffer] Xhigh z_high data_high] \
         [catch {disable::instance [dict replace $buffer ports {A TE_B VGND VNB VPB VPWR Z SLEEP}] \
             [disable::pins $buffer] Xhigh z_high data_high} message] $message
} -result {{Xhigh data_high TE_B VGND VNB VPB VPWR z_high sky130_fd_sc_hd__ebufn_2} 1 {sky130_fd_sc_hd__ebufn_2: no node for the port SLEEP}}

# STATES
proc states {low high} {
    return [dict create s0 [dict create levels [list $low 0.9]] s1 [dict create levels [list $high 0.9]]]
}

test disable-2.1 {Z must sit within 1 % of VDD of its rail in both states, just inside passes} -body {
    list [catch {disable::check_states [states 0.0179 1.7821] 1.8 cell}] \
         [catch {disable::check_states [states 0.0181 1.8] 1.8 cell} one] $one \
         [catch {disable::check_states [states 0.0 1.7819] 1.8 cell} two] $two
} -result {0 1 {cell: Z is driven to 0.0181 V in s0, not to its rail of 0 V} 1 {cell: Z is driven to 1.7819 V in s1, not to its rail of 1.8 V}}

test disable-2.2 {missing or garbled states fail} -body {
    list [catch {disable::check_states [dict create s0 {levels 0}] 1.8 cell} one] $one \
         [catch {disable::check_states [states x 1.8] 1.8 cell} two] $two
} -result {1 {cell: the states give no levels for s1} 1 {cell s0 level of the output: 'x' is not a number}}

# POINT VALUES
proc printed {args} {
    set result [dict create p1_t_half 1.8e-10 p1_i_on_high 5e-5 p1_i_on_low -1.5e-4 \
        p1_delay_high 1.05e-10 p1_delay_low 1.5e-11 p1_i_end_high 1e-9 p1_i_end_low -1e-9]
    return [dict merge $result $args]
}

test disable-3.1 {Z driven high ends in 1 to Z, driven low in 0 to Z} -body {
    set delays [disable::point_delays [printed] p1 test]
    list [dict get $delays one_to_z] [dict get $delays zero_to_z]
} -result {1.05e-10 1.5e-11}

test disable-3.2 {an on current flowing the wrong way fails, in either level} -body {
    list [catch {disable::point_delays [printed p1_i_on_high -5e-5] p1 test} one] $one \
         [catch {disable::point_delays [printed p1_i_on_low 1.5e-4] p1 test}]
} -result {1 {test: the on current with Z driven high is -5e-05 A, which flows the wrong way} 1}

test disable-3.3 {a current still above 1 % of the on current at the end fails, just inside passes} -body {
    list [catch {disable::point_delays [printed p1_i_end_high 4.9e-7] p1 test}] \
         [catch {disable::point_delays [printed p1_i_end_high 5.1e-7] p1 test}] \
         [catch {disable::point_delays [printed p1_i_end_low -1.51e-6] p1 test}]
} -result {0 1 1}

test disable-3.4 {a garbled printed value fails} -body {
    disable::point_delays [printed p1_delay_low nan] p1 test
} -returnCodes error -result {test delay_low: 'nan' is not a number}

# REFINEMENT
# A synthetic measurement: 0 to Z grows as 10 ps + 0.1*slew, and 1 to Z as
# 20 ps + bend*(slew/1 ns)^2.
proc synthetic {bend slews} {
    incr ::calls
    set values {}
    foreach slew $slews {
        dict set values [disable::key $slew] [dict create zero_to_z [expr {1e-11 + 0.1 * $slew}] \
            one_to_z [expr {2e-11 + $bend * ($slew / 1e-9) ** 2}]]
    }
    return $values
}

test disable-4.1 {a straight table keeps its slews and runs base and midpoints in one call} -body {
    set ::calls 0
    set refined [disable::refine {synthetic 0.0} {1e-11 1e-10 1e-9}]
    list [dict get $refined index_1] $::calls [dict get $refined misses]
} -result {{1e-11 1e-10 1e-9} 1 {}}

test disable-4.2 {a midpoint just past 1 ps splits its interval, just inside does not} -body {
    # on 0.01 to 0.03 ns the midpoint sits 1e-4*bend below the chord, where 2.5 % is under 1 ps
    list [dict get [disable::refine {synthetic 0.99e-8} {1e-11 3e-11}] index_1] \
         [dict get [disable::refine {synthetic 1.01e-8} {1e-11 3e-11}] index_1]
} -result {{1e-11 3e-11} {1e-11 2e-11 3e-11}}

test disable-4.3 {a table that still misses when the axis is full is left out with its transition} -body {
    set saved $grid::axis_limit
    set grid::axis_limit 3
    try {
        set refined [disable::refine {synthetic 1e-6} {1e-11 1e-10 1e-9}]
    } finally {
        set grid::axis_limit $saved
    }
    set arc [dict create related EN pin Z cell_rise {1 2 3} cell_fall {1 2 3} rise_transition 0.0 \
        fall_transition 0.0 misses [dict get $refined misses]]
    set arc [disable::leave_out cell $arc]
    list [llength [dict get $refined index_1]] [lsort [dict keys $arc]] [dict keys [dict get $arc left_out]]
} -output {*cell_fall left out*} -match glob -result {3 {cell_rise left_out misses pin related rise_transition} cell_fall}

# EXTRAPOLATION
test disable-5.1 {a line through known points gives its intercept} -body {
    set fit [check_disable::extrapolate {1 2 3 4} {1.2e-10 1.4e-10 1.6e-10 1.8e-10}]
    list [dict get $fit kind] [dict get $fit d0] [dict get $fit slope]
} -match near -result {line 1e-10 2e-11}

test disable-5.2 {a bend just past 0.05 ps takes a quadratic with its own intercept, just inside stays a line} -body {
    # c*R^2 on 1..4 lies c off its best line at R = 1, 2, 3 and 4
    set past [lmap r {1 2 3 4} {expr {1e-10 + 2e-12 * $r + 0.0501e-12 * $r * $r}}]
    set inside [lmap r {1 2 3 4} {expr {1e-10 + 2e-12 * $r + 0.0499e-12 * $r * $r}}]
    set quadratic [check_disable::extrapolate {1 2 3 4} $past]
    set line [check_disable::extrapolate {1 2 3 4} $inside]
    list [dict get $quadratic kind] [format %.4e [dict get $quadratic d0]] [dict get $line kind] \
         [format %.3e [dict get $line d0]]
} -result {quadratic 1.0000e-10 line 9.975e-11}

test disable-5.3 {points more than 0.5 ps off their quadratic fail, just inside pass} -body {
    # the zigzag -1, 3, -3, 1 is orthogonal to every quadratic on 1..4, so it is all residual
    set zigzag {-1 3 -3 1}
    set inside [lmap r {1 2 3 4} z $zigzag {expr {1e-10 + 1e-12 * $r * $r + $z * 0.499e-12 / 3.0}}]
    set past [lmap r {1 2 3 4} z $zigzag {expr {1e-10 + 1e-12 * $r * $r + $z * 0.501e-12 / 3.0}}]
    list [dict get [check_disable::extrapolate {1 2 3 4} $inside] kind] \
         [catch {check_disable::extrapolate {1 2 3 4} $past} message] [string range $message 0 32]
} -result {quadratic 1 {the points lie up to 5.01e-13 s o}}

test disable-5.4 {garbled, short, uneven or repeated input fails} -body {
    list [catch {check_disable::extrapolate {1 2 3} {1e-10 x 2e-10}} one] $one \
         [catch {check_disable::extrapolate {1 2} {1e-10 2e-10}} two] $two \
         [catch {check_disable::extrapolate {1 2 3} {1e-10 2e-10}}] \
         [catch {check_disable::extrapolate {1 2 2 3} {1e-10 2e-10 2e-10 3e-10}} three] $three \
         [catch {check_disable::extrapolate {1 2 3} {1e-10 1.2e-10 1.5e-10}} four] [string range $four 0 17]
} -result {1 {pull delay: 'x' is not a number} 1 {an extrapolation needs three points or more, not 2} 1 1 {the pull resistances 1 2 2 3 repeat} 1 {the points bend by}}

# RESISTORS
test disable-6.1 {one unit sets R*C to 0.5 ps within 1 and 25 ohms} -body {
    list [check_disable::resistors 1.5e-12] [check_disable::resistors 0.128e-12] [check_disable::resistors 3e-15] \
         [check_disable::resistors 0.49e-12] [check_disable::resistors 0.021e-12] [catch {check_disable::resistors 0.0}]
} -match near -result {{1 2 3 4} {3.90625 7.8125 11.71875 15.625} {25 50 75 100} {1.0204081632653061 2.0408163265306123 3.061224489795918 4.081632653061225} {23.80952380952381 47.61904761904762 71.42857142857143 95.23809523809524} 1}

# LIBRARY
set library [liberty::read [file join $cases disable_library.lib]]

test disable-7.1 {disable arcs are read back with their kinds, capacitance and limit} -body {
    lmap entry [check_disable::library_arcs $library] {
        list [dict get $entry cell] [dict get $entry related] [dict get $entry sense] [dict get $entry kinds] \
            [format %.4g [dict get $entry capacitance]] [format %.4g [dict get $entry max_capacitance]]
    }
} -result {{switch_case EN negative_unate {cell_rise cell_fall} 1.5e-12 2e-12} {buffer_case TE_B positive_unate cell_rise 3e-15 1.28e-13}}

test disable-7.2 {lookups off the grid, in the first and the last interval, on a table whose points all differ} -body {
    set entry [lindex [check_disable::library_arcs $library] 0]
    set timing [dict get $entry timing]
    set slews [check_energy::unseen_slews [dict get $timing cell_fall index_1] $check_disable::fraction]
    # 0.37 of 0.01-0.1, 0.1-0.5 and 0.5-1.5 ns; the chords give 79.8, 153.47 and 304.08 ps
    list [lmap slew $slews {format %.5f [expr {$slew * 1e9}]}] \
         [lmap slew $slews {format %.2f [expr {[check_energy::lookup_1d $timing cell_fall $slew] * 1e12}]}] \
         [format %.3f [expr {[check_energy::lookup_1d $timing cell_rise 1.2e-9] * 1e12}]]
} -result {{0.04330 0.24800 0.87000} {79.80 153.47 304.08} 107.500}

test disable-7.3 {the fixed list checks the last interval alone} -body {
    set entry [lindex [check_disable::library_arcs $library] 0]
    set check_energy::fixed 1
    try {
        set slews [check_energy::unseen_slews [dict get $entry timing cell_fall index_1] $check_disable::fraction]
    } finally {
        set check_energy::fixed 0
    }
    lmap slew $slews {format %.5f [expr {$slew * 1e9}]}
} -result 0.87000

proc library_with {old new} {
    set text [string map [list $old $new] [util::read_file [file join $::cases disable_library.lib]]]
    set path [file join [tcltest::temporaryDirectory] disable_case.lib]
    util::write_file $path $text
    try {
        return [liberty::read $path]
    } finally {
        file delete $path
    }
}

test disable-7.3 {a three-state pin without a disable arc fails} -body {
    check_disable::library_arcs [library_with {timing_type : "three_state_disable";
                cell_rise ("del_1_3")} {timing_type : "combinational";
                cell_rise ("del_1_3")}]
} -returnCodes error -match glob -result {*disable_case.lib: buffer_case pin Z has three_state and 0 three_state_disable arcs}

test disable-7.4 {a disable arc with neither delay table fails} -body {
    check_disable::library_arcs [library_with {cell_rise ("del_1_3") {
                    index_1 ("0.01, 0.2, 1.5");
                    values ("0.032, 0.075, 0.061");
                }} {}]
} -returnCodes error -match glob -result {*buffer_case pin Z: the three_state_disable arc has no cell_rise or cell_fall}

# JUDGEMENT
# A plan of one point whose pull delays for one table lie on a line to d0; the other
# table's delays sit on its own values. The switch case gives 8 ps (cell_rise) and
# 65 ps (cell_fall) at 0.01 ns, and 420 ps (cell_fall) at 1.5 ns.
proc judged {kind d0 {slew 1e-11}} {
    set entry [lindex [check_disable::library_arcs $::library] 0]
    set result {}
    foreach level {high low} table {cell_fall cell_rise} {
        set start [expr {$table eq $kind ? $d0 : [check_energy::lookup_1d [dict get $entry timing] $table $slew]}]
        dict set result p1_held_$level $start
        foreach r {1 2 3 4} {
            dict set result p1_pull_${level}_$r [expr {$start + 1e-12 * $r}]
        }
    }
    foreach row [check_disable::judge_cell $entry [list [list $slew 0.0 {1 2 3 4}]] $result] {
        if {[dict get $row kind] eq $kind} {
            return $row
        }
    }
}

test disable-8.1 {the pull delay at zero resistance is judged against the table, 2 ps either side} -body {
    lmap d0 {10.01e-12 9.99e-12 5.99e-12 6.01e-12} {dict get [judged cell_rise $d0] pass}
} -result {0 1 0 1}

test disable-8.2 {and 5 % either side} -body {
    lmap factor {1.0505 1.0495 0.9495 0.9505} {dict get [judged cell_fall [expr {420e-12 / $factor}] 1.5e-9] pass}
} -result {0 1 0 1}

test disable-8.3 {the tables are judged at their own level, by a line where the points lie on one} -body {
    set row [judged cell_fall 65e-12]
    list [dict get $row kind] [dict get $row fit] [format %.3f [expr {[dict get $row error] * 1e12}]]
} -result {cell_fall line 0.000}

test disable-8.4 {the worst row of a group is the largest share of its bound, in either order} -body {
    set small [dict merge [judged cell_fall 66e-12] {cell c}]
    set large [dict merge [judged cell_fall 63.5e-12] {cell c}]
    set one [check_disable::report_text tt x.lib [list $small $large]]
    set two [check_disable::report_text tt x.lib [list $large $small]]
    set pattern {\| c \| cell_fall \| \+1\.500 \| 3\.175 \| 2 of 2 \|}
    list [regexp $pattern $one] [regexp $pattern $two]
} -result {1 1}

test disable-8.5 {a pull delay that is not a number fails with its point} -body {
    set entry [lindex [check_disable::library_arcs $library] 0]
    check_disable::judge_cell $entry {{1e-11 0.0 {1 2 3 4}}} {p1_pull_high_1 x}
} -returnCodes error -result {p1 pull delay: 'x' is not a number}

# SIMULATIONS
# The pass pfet is the last device of the switch to turn off when Z is driven high
# (1 to Z), and enable_b, from the inv_1 transistors, turns it off. A bare inv_1
# drives a capacitor equal to the pfet's gate charge over the swing, and the
# prediction is the time its output takes from EN at 50 % to the gate level at which
# the pfet alone carries 10 % of the switch's on current. Like the switch current
# less its rail copy's, the prediction leaves out what the pfet's gate overlap
# couples into Z, and at 0.65 ns the two agree within 0.5 % (229.6 against 230.7 ps).
# Within 5 % it still fails a factor of 2 or the 0 to Z delay.
test disable-9.1 {1 to Z of accrue_sample_mim against a bare inv_1 at the pass pfet's gate load} -body {
    set slew 0.650743e-9
    set measured [dict get [disable::measure $switch [switch_netlist] $corner [list $slew]] [disable::key $slew]]
    set current_off [expr {0.1 * [dict get $measured i_on_high]}]
    set gate [deck::make [dict create template tests/cases/disable_gate.sp corner $corner label "pass pfet alone" \
        points [list [dict create label p1 params {} vars [list current_off $current_off]]]]]
    set gate_result [lindex [run::decks [list $gate]] 0]
    set inverter [deck::make [dict create template tests/cases/disable_inverter.sp corner $corner \
        label "bare inv_1" netlist [sky130::subckt sky130_fd_sc_hd__inv_1] fields [dict create half [expr {0.5 * [dict get $corner vdd]}]] \
        points [list [dict create label p1 params [list slew $slew cload [dict get $gate_result p1_gate_c]] \
            vars [list tstop [expr {1e-10 + 2.0 * $slew / 0.6 + 1e-9}] level [dict get $gate_result p1_gate_off]]]]]]
    set predicted [dict get [lindex [run::decks [list $inverter]] 0] p1_reach]
    set one [dict get $measured one_to_z]
    set zero [dict get $measured zero_to_z]
    puts [format "1 to Z %.1f ps, 0 to Z %.1f ps, predicted %.1f ps (gate load %.2f fF, level %.3f V)" \
        [expr {$one * 1e12}] [expr {$zero * 1e12}] [expr {$predicted * 1e12}] \
        [expr {[dict get $gate_result p1_gate_c] * 1e15}] [dict get $gate_result p1_gate_off]]
    list [expr {abs($one / $predicted - 1.0) <= 0.05}] [expr {abs($zero / $predicted - 1.0) <= 0.05}] \
         [expr {abs(2.0 * $one / $predicted - 1.0) <= 0.05}] [expr {abs(0.5 * $one / $predicted - 1.0) <= 0.05}]
} -result {1 0 0 0}

test disable-9.2 {the held delay does not move with the load on Z} -body {
    set slew 0.2e-9
    set decks [list [disable::deck $switch [switch_netlist] $corner [list $slew] 0.0] \
        [disable::deck $switch [switch_netlist] $corner [list $slew] 0.5e-12]]
    lassign [run::decks $decks] bare loaded
    set bare [disable::point_delays $bare p1 bare]
    set loaded [disable::point_delays $loaded p1 loaded]
    list [expr {abs([dict get $bare one_to_z] - [dict get $loaded one_to_z]) < 0.05e-12}] \
         [expr {abs([dict get $bare zero_to_z] - [dict get $loaded zero_to_z]) < 0.05e-12}]
} -result {1 1}

# The second method on the switch at one slew, both levels, with the 1.5 pF plate.
# Less their rail copies, the pull delays of both levels lie on a line in R.
test disable-9.3 {the pull delays at zero resistance meet the switch current within 2 ps} -body {
    set slew 0.2e-9
    set deck [check_disable::pull_deck $switch [switch_netlist] $corner [list $slew] {0.0} 1.5e-12]
    set result [lindex [run::decks [list $deck]] 0]
    set found {}
    foreach level {high low} {
        set delays [lmap number {1 2 3 4} {dict get $result p1_pull_${level}_$number}]
        set fit [check_disable::extrapolate [check_disable::resistors 1.5e-12] $delays]
        lappend found [expr {abs([dict get $fit d0] - [dict get $result p1_held_$level]) < 2e-12}] [dict get $fit kind]
    }
    set found
} -result {1 line 1 line}

# A line from the offset at 150 ps to the hold level at 250 ps crosses 10 % of the
# offset at 240 ps, 130 ps after the enable pin's 50 % at 110 ps. Measured on Z
# itself, the offset reads 54 uV and the crossing 0.69 ps late.
test disable-9.4 {offsets of tens of microvolts keep their digits, at both hold levels} -body {
    set measures [concat [check_disable::pull_measures high_1 high z_high 1.62 z_high_rail 1.8 9e-11] \
        [check_disable::pull_measures low_1 low z_low 0.18 z_low_rail 0 9e-11]]
    set deck [deck::make [dict create template tests/cases/pull_offset.sp corner $corner label "pull offsets" \
        fields [dict create half 0.9 measures [join $measures \n]] points [list [dict create label p1 params {} vars {}]] \
        point_names {pull_high_1 offset_high_1 pull_low_1 offset_low_1}]]
    set result [lindex [run::decks [list $deck]] 0]
    list [expr {abs([dict get $result p1_offset_high_1] - 53.6892e-6) < 1e-11}] \
        [expr {abs([dict get $result p1_offset_low_1] + 157.9713e-6) < 1e-11}] \
        [expr {abs([dict get $result p1_pull_high_1] - 130e-12) < 0.01e-12}] \
        [expr {abs([dict get $result p1_pull_low_1] - 130e-12) < 0.01e-12}]
} -result {1 1 1 1}

# A switch with a known turn-off and 1 fF of coupling from EN to Z. EN falls from VDD
# to 0 over slew/0.6, so it passes 0.66 V, where the switch carries 10 % of its on
# current, 0.2222*slew after its 50 % point. While EN falls, the coupling draws
# 10.8 uA from Z at 0.1 ns and 21.6 uA at 0.05 ns, against an on current of 100 uA.
# The sense current alone crosses early on Z driven high and at the end of the ramp
# on Z driven low, while the switch current less the rail copy's keeps the known time.
set coupled [dict create name coupled_switch kit sky130hd ports {A EN VGND VNB VPB VPWR Z} inputs {A EN} \
    outputs {Z} function {Z A} three_state {Z !EN}]

test disable-9.5 {a coupling pulse moves the sense current's crossing past the bound, and not the switch current's} -body {
    set slews {0.05e-9 0.1e-9}
    set netlist [util::read_file $cases/coupled_switch.spice]
    set found {}
    foreach template [list disable tests/cases/disable_sense.sp] {
        set measured [disable::measure $coupled $netlist $corner $slews $template]
        foreach slew $slews {
            set known [expr {0.4 / 1.8 * $slew}]
            foreach quantity {one_to_z zero_to_z} {
                set delay [dict get $measured [disable::key $slew] $quantity]
                set judgement [check_energy::judge time $delay $known]
                puts [format "%s %s at %.2f ns: %.3f ps, known %.3f ps" $template $quantity \
                    [expr {$slew * 1e9}] [expr {$delay * 1e12}] [expr {$known * 1e12}]]
                lappend found [expr {abs($delay - $known) < 0.05e-12}] [dict get $judgement pass]
            }
        }
    }
    set found
} -output {*} -match glob -result {1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0}

cleanupTests
