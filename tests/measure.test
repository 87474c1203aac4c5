source [file join [file dirname [info script]] common.tcl]

# A point's printed values, built from charges in fC as the cell would see them:
# supplied is the charge that VPWR gives, load the signed charge through the probe.
proc point_result {supplied_rise supplied_fall load_rise load_fall {extra {}}} {
    set result [dict create p1_delay_in_rise 1e-10 p1_delay_in_fall 1e-10 \
        p1_slew_in_rise 5e-11 p1_slew_in_fall 5e-11 p1_tw 1e-9 p1_settled 1]
    foreach half {rise fall} supplied [list $supplied_rise $supplied_fall] load [list $load_rise $load_fall] {
        dict set result p1_q_vpwr_$half [expr {-$supplied * 1e-15}]
        dict set result p1_q_vpb_$half 0.0
        dict set result p1_q_load_$half [expr {$load * 1e-15}]
        dict set result p1_q_vgnd_$half [expr {($supplied - $load) * 1e-15}]
        dict set result p1_q_vnb_$half 0.0
        dict set result p1_q_in_$half 0.0
    }
    return [dict merge $result $extra]
}

proc quiet_states {{low 0.0} {high 0.0}} {
    return [dict create s0 [dict create i_supply $low] s1 [dict create i_supply $high]]
}

set corner [dict create name tt_025C_1v80 vdd 1.8 temp 25]

# FINDING 2: LOAD CHARGE
test measure-2.1 {the 10 fF rise and fall give 74.3 fJ and 13.5 fJ} -body {
    set point [measure::arc_point [point_result 59.28 7.5 18.0 -18.0] p1 $corner [quiet_states] 1e-10 10e-15]
    list [format %.1f [expr {[dict get $point energy_in_rise] * 1e15}]] \
         [format %.1f [expr {[dict get $point energy_in_fall] * 1e15}]]
} -result {74.3 13.5}

test measure-2.2 {the load-charge fault gives 120.2 fJ over the pair} -setup {
    set folder [file join [tcltest::temporaryDirectory] fault_copy]
    file delete -force $folder
    file mkdir [file join $folder tcl]
    file copy [accrue::path tcl measure.tcl] [file join $folder tcl measure.tcl]
    exec patch -s -p1 -d $folder -i [accrue::path tests faults load_charge_left_in.patch]
    set child [interp create]
    $child eval [list source [accrue::path tcl accrue.tcl]]
    $child eval [list source [file join $folder tcl measure.tcl]]
} -body {
    set point [$child eval [list measure::arc_point [point_result 59.28 7.5 18.0 -18.0] p1 $corner [quiet_states] 1e-10 10e-15]]
    format %.1f [expr {([dict get $point energy_in_rise] + [dict get $point energy_in_fall]) * 1e15}]
} -cleanup {
    interp delete $child
    file delete -force $folder
} -result 120.2

test measure-2.3 {a load charge on the wrong edge fails} -body {
    measure::arc_point [point_result 59.28 7.5 -18.0 18.0] p1 $corner [quiet_states] 1e-10 10e-15
} -returnCodes error -match glob -result {*load charge 0 C on the input rise*}

test measure-2.4 {a load charge 0.11 % short fails and 0.09 % short passes} -body {
    set short [expr {18.0 * (1 - 0.0011)}]
    set close [expr {18.0 * (1 - 0.0009)}]
    list [catch {measure::arc_point [point_result 59.28 7.5 $short -$short] p1 $corner [quiet_states] 1e-10 10e-15}] \
         [catch {measure::arc_point [point_result 59.28 7.5 $close -$close] p1 $corner [quiet_states] 1e-10 10e-15}]
} -result {1 0}

# A bare point (0 F) has its probe held to the decks' chgtol of 1e-20 C: its integral of
# a zero current came out at 3.1e-30 C in a run of inv_1 at 0.01 ns.
test measure-2.6 {a bare point's probe passes with 0.9e-20 C and fails with 1.1e-20 C, on either edge} -body {
    set results {}
    foreach charge {3.1e-15 0.9e-5 1.1e-5} {
        foreach edge {rise fall} {
            set loads [expr {$edge eq "rise" ? [list $charge 0.0] : [list 0.0 $charge]}]
            lappend results [catch {measure::arc_point [point_result 9.0 1.0 {*}$loads] p1 $corner [quiet_states] 1e-10 0.0}]
        }
    }
    set results
} -result {0 0 0 0 1 1}

test measure-2.5 {a negative unate cell charges its load on the input fall} -body {
    set point [measure::arc_point [point_result 7.5 59.28 -18.0 18.0] p1 $corner [quiet_states] 1e-10 10e-15 0]
    format %.1f [expr {[dict get $point energy_in_fall] * 1e15}]
} -result 74.3

# FINDING 1: LEAKAGE OF EACH STATE
# 8.5 pA before the input crosses 50 % and 7.1 pA after it, over a 1 ns window
# whose ramp lasts 0.1 ns / 0.6; the internal charge is 5 fC on either edge.
test measure-1.1 {leakage is taken from the state before and the state after the crossing} -body {
    set ramp [expr {1e-10 / 0.6}]
    set before [expr {8.5e-12 * $ramp / 2 * 1e15}]
    set after [expr {7.1e-12 * (1e-9 - $ramp / 2) * 1e15}]
    set rise [expr {5.0 + 18.0 + $before + $after}]
    set fall [expr {5.0 + 7.1e-12 * $ramp / 2 * 1e15 + 8.5e-12 * (1e-9 - $ramp / 2) * 1e15}]
    set point [measure::arc_point [point_result $rise $fall 18.0 -18.0] p1 $corner [quiet_states 8.5e-12 7.1e-12] 1e-10 10e-15]
    list [format %.6f [expr {[dict get $point energy_in_rise] * 1e15}]] \
         [format %.6f [expr {[dict get $point energy_in_fall] * 1e15}]]
} -result {9.000000 9.000000}

# At pA the states differ by far less than a fJ, so this case scales them to uA to show the order.
test measure-1.2 {swapping the two states moves the energy} -body {
    set ramp [expr {1e-10 / 0.6}]
    set rise [expr {5.0 + 18.0 + 8.5e-6 * $ramp / 2 * 1e15 + 7.1e-6 * (1e-9 - $ramp / 2) * 1e15}]
    set right [measure::arc_point [point_result $rise 5.0 18.0 -18.0] p1 $corner [quiet_states 8.5e-6 7.1e-6] 1e-10 10e-15]
    set swapped [measure::arc_point [point_result $rise 5.0 18.0 -18.0] p1 $corner [quiet_states 7.1e-6 8.5e-6] 1e-10 10e-15]
    list [format %.4f [expr {[dict get $right energy_in_rise] * 1e15}]] \
         [format %.4f [expr {[dict get $swapped energy_in_rise] * 1e15}]]
} -result {9.0000 6.9000}

# FINDING 3: CHARGE BALANCE
test measure-3.1 {a balance of 0.28 fC fails where the bound is 2 fJ, and 0.27 fC passes} -body {
    set codes {}
    foreach residual {0.28 0.27 -0.28 -0.27} {
        set result [point_result 9.0 3.0 0.9 -0.9 [dict create p1_q_in_rise [expr {$residual * 1e-15}]]]
        lappend codes [catch {measure::arc_point $result p1 $corner [quiet_states] 1e-10 0.5e-15}]
    }
    set codes
} -result {1 0 1 0}

test measure-3.2 {the balance bound is a quarter of the energy bound over VDD} -body {
    list [format %.4g [measure::balance_bound 10e-15 40e-15 1.8]] \
         [format %.4g [measure::balance_bound 400e-15 100e-15 1.8]] \
         [format %.4g [measure::balance_bound 100e-15 400e-15 1.8]]
} -result {2.778e-16 6.944e-16 6.944e-16}

test measure-3.3 {a point that did not settle fails} -body {
    measure::arc_point [point_result 9.0 3.0 0.9 -0.9 {p1_settled 2}] p1 $corner [quiet_states] 1e-10 0.5e-15
} -returnCodes error -match glob -result {*did not settle*}

test measure-3.4 {a missing printed value fails} -body {
    measure::arc_point [dict remove [point_result 9.0 3.0 0.9 -0.9] p1_q_vnb_fall] p1 $corner [quiet_states] 1e-10 0.5e-15
} -returnCodes error -match glob -result {*p1_q_vnb_fall*}

# LEAKAGE AND GMIN
proc levels_result {low_gmin_factor} {
    set result {}
    foreach state {s0 s1} current {3e-12 1.7e-12} {
        dict set result ${state}_i_vpwr [expr {-0.1 * $current}]
        dict set result ${state}_i_vpb [expr {-0.9 * $current}]
        dict set result ${state}_i_vpwr_low_gmin [expr {-0.1 * $current * $low_gmin_factor}]
        dict set result ${state}_i_vpb_low_gmin [expr {-0.9 * $current * $low_gmin_factor}]
        dict set result ${state}_i_in 0.0
        dict set result ${state}_level_1 0.0
        dict set result ${state}_level_2 1.8
    }
    return $result
}

test measure-4.1 {leakage must hold within 1 % with gmin cut tenfold} -body {
    set description [dict create name test nodes {n1} outputs {Y}]
    list [catch {measure::levels [levels_result 1.011] $corner $description}] \
         [catch {measure::levels [levels_result 1.009] $corner $description}] \
         [catch {measure::levels [levels_result 0.989] $corner $description}] \
         [catch {measure::levels [levels_result 0.991] $corner $description}]
} -result {1 0 1 0}

test measure-4.2 {leakage power is VDD times the current from VPWR and VPB} -body {
    set description [dict create name test nodes {n1} outputs {Y}]
    set states [measure::levels [levels_result 1.0] $corner $description]
    format %.4g [dict get $states s0 power]
} -result 5.4e-12

# FINDING 21: SETTLING AT THE LEAKIEST CORNER
# buf_2 leaks most at ff_100C_1v95 (0.40 nA with A low in our levels deck). The charge
# test of the window takes the end state's leakage off the supply charge of the last
# half, so a slow point at the drive limit settles on its charge and not on its leakage.
test measure-1.5 {at ff_100C_1v95 a slow point of buf_2 at the drive limit settles, with the end state's leakage in its charge test} -setup {
    set folder [file join [tcltest::temporaryDirectory] leaky_[pid]]
    file mkdir $folder
    set ::env(ACCRUE_CACHE) $folder
    set run::quiet 1
} -body {
    set hot [config::corner ff_100C_1v95]
    set cell sky130_fd_sc_hd__buf_2
    set description [config::cell $cell]
    set states [measure::levels [lindex [run::decks [list [measure::levels_deck $cell $hot]]] 0] $hot $description]
    set points [measure::arc_points $description {{1.5e-9 0.32e-12}}]
    set deck [measure::arc_deck $cell $hot $states $points leaky]
    set result [lindex [run::decks [list $deck]] 0]
    set point [measure::arc_point $result p1 $hot $states 1.5e-9 0.32e-12]
    set leak [dict get $states s0 i_supply]
    puts [format "buf_2 at ff_100C_1v95: %.4g A with A low, %.4g A with A high; window %.3g s after %d doublings" \
        $leak [dict get $states s1 i_supply] [dict get $result p1_tw] [expr {round([dict get $result p1_doublings])}]]
    list [expr {$leak > 1e-10}] [expr {[dict get $result p1_settled] == 1}] \
        [regexp -- "- [util::fmt $leak]\\*tw/2" [dict get $deck text]] [dict exists $point energy_in_rise]
} -cleanup {
    set run::quiet 0
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {1 1 1 1}

# GRID
test measure-5.1 {the first load is the bare output, and the others run by ratio from the second of seven to the drive limit} -body {
    set loads [grid::loads 0.32e-12]
    list [llength $loads] [lindex $loads 0] [format %.5g [lindex $loads 1]] [lindex $loads end] \
         [format %.4f [expr {[lindex $loads 2] / [lindex $loads 1]}]] \
         [format %.4f [expr {[lindex $loads end] / [lindex $loads end-1]}]]
} -result {7 0.0 1.4678e-15 3.2e-13 2.9356 2.9356}

test measure-5.2 {a drive limit below the first load fails} -body {
    grid::loads 0.4e-15
} -returnCodes error -match glob -result {*not above the first load*}

test measure-5.3 {a midpoint 2.6 % off its line splits and 2.4 % does not} -body {
    list [expr {[grid::miss delay_in_rise 100e-12 200e-12 [expr {150e-12 * 1.026}]] > 0}] \
         [expr {[grid::miss delay_in_rise 100e-12 200e-12 [expr {150e-12 * 1.024}]] > 0}] \
         [expr {[grid::miss delay_in_rise 200e-12 100e-12 [expr {150e-12 * 0.974}]] > 0}] \
         [expr {[grid::miss delay_in_rise 200e-12 100e-12 [expr {150e-12 * 0.976}]] > 0}]
} -result {1 0 1 0}

test measure-5.4 {small values fall back to 1 ps and 1 fJ} -body {
    list [expr {[grid::miss slew_in_rise 10e-12 12e-12 12.05e-12] > 0}] \
         [expr {[grid::miss slew_in_rise 10e-12 12e-12 11.9e-12] > 0}] \
         [expr {[grid::miss energy_in_rise 10e-15 12e-15 12.05e-15] > 0}] \
         [expr {[grid::miss energy_in_rise 10e-15 12e-15 11.9e-15] > 0}]
} -result {1 0 1 0}

test measure-5.5 {refinement splits only the interval that misses} -body {
    # delay bends sharply between 0.1 and 0.2 ns of input transition
    proc fake_points {pairs} {
        set points {}
        foreach pair $pairs {
            lassign $pair slew load
            set bend [expr {$slew > 0.15e-9 ? ($slew - 0.15e-9) * 4 : 0.0}]
            set value [expr {1e-10 + 2000.0 * $load + $bend}]
            set point {}
            foreach quantity $grid::quantities {
                dict set point $quantity [expr {[string match energy* $quantity] ? 1e-15 * (10 + $load * 1e12) : $value}]
            }
            dict set points [grid::key $slew $load] $point
        }
        return $points
    }
    set result [grid::refine fake_points {0.05e-9 0.1e-9 0.2e-9 0.3e-9} {1e-15 10e-15}]
    list [dict get $result index_2] [llength [dict get $result index_1]] [dict get $result misses]
} -result {{1e-15 10e-15} 5 {}}

test measure-5.6 {a table that still misses is left out, with its edge's partner} -body {
    set arc [dict create related A pin X cell_rise r rise_transition t cell_fall f fall_transition u \
        rise_power e fall_power g misses {{slew_in_rise 1e-10 1e-14 2e-12} {slew_in_rise 2e-10 1e-14 3e-12}}]
    set arc [measure::leave_out cell tt_025C_1v80 $arc {slew_in_rise {cell_rise rise_transition} delay_in_fall {cell_fall fall_transition}}]
    list [lsort [dict keys $arc]] [lindex [dict get $arc left_out cell_rise] 2]
} -result {{cell_fall fall_power fall_transition left_out misses pin related rise_power} 3e-12}

test measure-5.7 {a table left out with no pending row stops the library} -body {
    set path [file join [tcltest::temporaryDirectory] pending]
    set channel [open $path w]
    puts $channel "arc:cell/tt_025C_1v80/A-X/cell_rise  misses by 3 ps"
    close $channel
    set data [dict create name cell corner tt_025C_1v80 arcs [list [dict create related A pin X \
        left_out {cell_rise {1e-10 1e-14 3e-12 slew_in_rise} rise_transition {1e-10 1e-14 3e-12 slew_in_rise}}]]]
    measure::check_left_out $data $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no row in*: arc:cell/tt_025C_1v80/A-X/rise_transition}

test measure-5.8 {with room for fewer splits than misses, the worst intervals are split first} -body {
    list [grid::first_splits {1.0 2.5 3.0 1.2 5.0 4.0} 2] [grid::first_splits {5.0 4.0 1.0 2.5 3.0 1.2} 2] \
        [grid::first_splits {1.0 2.5} 0] [grid::first_splits {1.0 2.5} 5]
} -result {{5.0 1.0} {5.0 1.0} {} 1.0}

test measure-5.9 {a midpoint keeps the larger of unequal scores in either order} -body {
    list [grid::worse [grid::worse {} 1.5 2.0] 1.5 3.0] [grid::worse [grid::worse {} 1.5 3.0] 1.5 2.0]
} -result {{1.5 3.0} {1.5 3.0}}

test measure-5.10 {a full axis takes the worst splits and then stops with the table's misses} -body {
    # delay bends in every load interval, and most sharply between 4 and 8 fF
    proc bent_points {pairs} {
        set points {}
        foreach pair $pairs {
            lassign $pair slew load
            set x [expr {$load * 1e15}]
            set value [expr {1e-12 * (10.0 * $x * $x + 20.0 * max($x - 4.0, 0.0) ** 2)}]
            set point {}
            foreach quantity $grid::quantities {
                dict set point $quantity [expr {[string match energy* $quantity] ? 1e-15 : $value}]
            }
            dict set points [grid::key $slew $load] $point
        }
        return $points
    }
    set saved $grid::axis_limit
    set grid::axis_limit 6
    try {
        set result [grid::refine bent_points {1e-11 1e-10} {1e-15 2e-15 4e-15 8e-15 16e-15}]
    } finally {
        set grid::axis_limit $saved
    }
    list [lmap load [dict get $result index_2] {format %.3g [expr {$load * 1e15}]}] [expr {[llength [dict get $result misses]] > 0}]
} -result {{1 2 4 6 8 16} 1}

# In each 1 fF load interval the delay is an arch of height bend/4 ps, zero at both
# ends, so a piece h fF wide misses its chord by bend*h*h/4 ps against the 1 ps floor.
# An interval gains no point up to a bend of 4, one up to 16 and three up to 64.
proc arched_points {bends pairs} {
    set points {}
    foreach pair $pairs {
        lassign $pair slew load
        set x [expr {$load * 1e15}]
        set interval [expr {min(int(floor($x)) - 1, [llength $bends] - 1)}]
        set left [expr {$interval + 1.0}]
        set value [expr {1e-12 * (5.0 + [lindex $bends $interval] * ($x - $left) * ($left + 1.0 - $x))}]
        set point {}
        foreach quantity $grid::quantities {
            dict set point $quantity [expr {[string match energy* $quantity] ? 1e-15 : $value}]
        }
        dict set points [grid::key $slew $load] $point
    }
    return $points
}

test measure-5.13 {a table that needs exactly the point limit meets it, and one more point is past it} -body {
    set loads {1e-15 2e-15 3e-15 4e-15 5e-15 6e-15 7e-15}
    set fits [grid::refine {arched_points {40 40 40 2 2 2}} {1e-11 1e-10} $loads]
    set past [grid::refine {arched_points {40 40 40 10 2 2}} {1e-11 1e-10} $loads]
    list $grid::axis_limit [llength [dict get $fits index_2]] [llength [dict get $fits misses]] \
        [llength [dict get $past index_2]] [lsort -unique [lmap miss [dict get $past misses] {lindex $miss 0}]] \
        [llength [dict get $fits index_1]]
} -result {16 16 0 16 {delay_in_fall delay_in_rise slew_in_fall slew_in_rise} 2}

# COMMITTED GRIDS
# CI writes the library on the grids of the committed one, with one round of midpoints.
proc committed {script} {
    set saved $grid::committed
    set grid::committed tests/cases/committed.lib
    try {
        return [uplevel 1 $script]
    } finally {
        set grid::committed $saved
    }
}

test measure-5.14 {on a committed grid that needs no split, one round of midpoints runs and the grid stands} -body {
    set result [committed {grid::refine fake_points {0.05e-9 0.1e-9 0.15e-9 0.2e-9 0.3e-9} {1e-15 10e-15} {} "cell A-X"}]
    list [llength [dict get $result index_1]] [dict get $result rounds] [dict get $result misses]
} -result {5 1 {}}

# The planted grid lacks the split at 0.15 ns that the bend between 0.1 and 0.2 ns needs:
# the midpoint lies 100 ps off the chord at every load, and 1 fF, whose delay is the
# smallest (102 ps, so 2.55 ps allowed), is the worst against its allowance.
test measure-5.15 {a committed grid with one interval too wide fails, naming the table and the interval} -body {
    committed {grid::refine fake_points {0.05e-9 0.1e-9 0.2e-9 0.3e-9} {1e-15 10e-15} {} "cell A-X"}
} -returnCodes error -result {cell A-X: the committed grid needs a split (8 midpoints miss): delay_in_rise misses its midpoint between the input transitions 0.1 and 0.2 ns at 0.001 pF by 100 ps, past half the bound; 'make lib' grows the grid}

test measure-5.16 {a committed grid along the load axis fails with the loads of its interval} -body {
    committed {grid::refine bent_points {1e-11 1e-10} {1e-15 2e-15 4e-15 16e-15} {} "cell A-X"}
} -returnCodes error -match glob -result {cell A-X: the committed grid needs a split (* midpoints miss): delay_in_* misses its midpoint between the loads 0.004 and 0.016 pF at * ns by * ps, past half the bound; 'make lib' grows the grid}

test measure-5.17 {the grid of an arc is read from the committed library, at ten digits} -body {
    committed {list [grid::start buf A X combinational {1 2} {3 4}] [grid::start sw EN Z three_state_disable {1 2}]}
} -result {{{1e-11 8.6305725e-10 1.5e-9} {0.0 1.88941125e-15 1.8e-13}} {{1e-11 1.5e-9} {}}}

test measure-5.18 {without a committed library the grid given stands, and an arc the library lacks fails} -body {
    list [grid::start buf A X combinational {1 2} {3 4}] \
        [catch {committed {grid::start buf A X three_state_enable {1 2} {3 4}}} message] $message
} -result {{{1 2} {3 4}} 1 {tests/cases/committed.lib: buf has no three_state_enable table from A to X to take its grid from}}

test measure-5.11 {pending keys name the corner, the timing type of a three-state arc and the when of a power table} -body {
    list [measure::table_key buf tt_025C_1v80 {related A pin X} cell_rise] \
        [measure::table_key buf ss_100C_1v60 {related A pin X type combinational when EN} rise_power] \
        [measure::table_key sw tt_025C_1v80 {related EN pin Z type three_state_enable when !A} fall_power] \
        [measure::table_key sw tt_025C_1v80 {related EN pin Z type three_state_enable when A} cell_rise]
} -result {arc:buf/tt_025C_1v80/A-X/cell_rise arc:buf/ss_100C_1v60/A-X/rise_power:EN arc:sw/tt_025C_1v80/EN-Z/three_state_enable/fall_power:!A arc:sw/tt_025C_1v80/EN-Z/three_state_enable/cell_rise}

test measure-5.12 {misses of a quantity that feeds none of the arc's tables leave it whole} -body {
    set arc [dict create related EN pin Z rise_power e fall_power g misses {{energy_on_fall 1e-10 1e-12 3e-15}}]
    set arc [measure::leave_out cell tt_025C_1v80 $arc {energy_on_rise rise_power energy_off_high fall_power}]
    list [lsort [dict keys $arc]] [dict get $arc left_out]
} -result {{fall_power left_out misses pin related rise_power} {}}

# STATES
test measure-7.1 {a states deck declares a parameter for every pin that it drives} -body {
    set deck [measure::states_deck sky130_fd_sc_hd__ebufn_2 [config::corner tt_025C_1v80] {off00 {A 0 TE_B 1 Z 0} off11 {A 1 TE_B 1 Z 1}}]
    set text [dict get $deck text]
    list [regexp -line {^\.param vdd=1\.8 v_a=0 v_te_b=0 v_z=0$} $text] \
        [regexp -all -line {^alterparam v_te_b = 1\.8$} $text] [regexp -all -line {^Vz Z 0 'v_z'$} $text] \
        [regexp -all -line {^option gmin=1e-17$} $text] [regexp -all -line {^option gmin=1e-18$} $text]
} -result {1 2 1 2 2}

test measure-7.2 {a state that drives other pins than the first state fails} -body {
    measure::states_deck sky130_fd_sc_hd__ebufn_2 $corner {off00 {A 0 TE_B 1 Z 0} s0 {A 0 TE_B 0}}
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_2: state s0 sets A TE_B, where the deck drives A TE_B Z}

test measure-7.3 {the plate side is read whole from the sized netlist} -setup {
    set folder [file join [tcltest::temporaryDirectory] plate_root]
    file mkdir [file join $folder build cells]
    util::write_file [file join $folder build cells tplate.spice] \
        ".subckt tplate A VGND VNB VPB VPWR Y\nXn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nXplate Y VGND sky130_fd_pr__cap_mim_m3_1 w=27.23612788 l=27.23612788\n.ends\n"
    set saved $accrue::root
    set accrue::root $folder
} -body {
    measure::plate_side tplate cap_mim_m3_1
} -cleanup {
    set accrue::root $saved
    file delete -force $folder
} -result 27.23612788

# NETLIST CHECK
set bit_description [config::cell accrue_bitcap_buf]

test measure-6.1 {a .subckt line continued with + is read whole} -body {
    string length [measure::check_netlist $bit_description \
        ".subckt accrue_bitcap_buf A VGND VNB\n+ VPB VPWR Y\nR1 a b 1\n.ends\n" case.spice]
} -result 65

test measure-6.2 {a subcircuit cut short before .ends fails at its .subckt line} -body {
    measure::check_netlist $bit_description ".subckt accrue_bitcap_buf A VGND VNB VPB VPWR Y\nR1 a b 1\n" case.spice
} -returnCodes error -result {case.spice:1: subcircuit accrue_bitcap_buf has no .ends}

test measure-6.3 {a second .subckt before .ends fails at its line} -body {
    measure::check_netlist $bit_description \
        ".subckt accrue_bitcap_buf A VGND VNB VPB VPWR Y\nR1 a b 1\n.subckt other a\n.ends\n" case.spice
} -returnCodes error -result {case.spice:3: a .subckt line inside accrue_bitcap_buf, whose .ends is missing}

test measure-6.4 {a kit cell whose description lists other ports fails at the kit file's line} -body {
    set description [config::cell sky130_fd_sc_hd__buf_2]
    dict set description ports {A VGND VNB VPB VPWR Y}
    measure::check_netlist $description [sky130::subckt sky130_fd_sc_hd__buf_2] [sky130::cell_spice] \
        [sky130::subckt_line sky130_fd_sc_hd__buf_2]
} -returnCodes error -match regexp -result {sky130_fd_sc_hd\.spice:[0-9]+: ports 'A VGND VNB VPB VPWR X' differ from the description's 'A VGND VNB VPB VPWR Y'}

test measure-6.5 {the kit cell's line number is the line of its .subckt in the kit file} -body {
    set line [sky130::subckt_line sky130_fd_sc_hd__buf_2]
    set channel [open [sky130::cell_spice]]
    set text [read $channel]
    close $channel
    lindex [split $text \n] $line-1
} -result {.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X}

test measure-6.6 {a kit cell that the kit lacks fails} -body {
    sky130::subckt_line sky130_fd_sc_hd__nokit_1
} -returnCodes error -match glob -result {*sky130_fd_sc_hd.spice has no subcircuit sky130_fd_sc_hd__nokit_1}

cleanupTests
