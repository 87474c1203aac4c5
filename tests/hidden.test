source [file join [file dirname [info script]] common.tcl]

set corner [config::corner tt_025C_1v80]

# SELECTION FROM WHEN STRINGS
set hidden_path [accrue::path tests cases hidden_three_state.lib]
set hidden_cell [liberty::cell [liberty::read $hidden_path] sky130_fd_sc_hd__ebufn_2]

proc edited {old new} {
    set text [string map [list $old $new] [util::read_file $::hidden_path]]
    if {$text eq [util::read_file $::hidden_path]} {
        error "the edit '$old' matches nothing"
    }
    set path [file join [tcltest::temporaryDirectory] hidden_edited.lib]
    util::write_file $path $text
    try {
        return [liberty::cell [liberty::read $path] sky130_fd_sc_hd__ebufn_2]
    } finally {
        file delete $path
    }
}

proc selection {data} {
    lmap arc [check_energy::hidden_arcs $data] {
        list [dict get $arc input] [dict get $arc when] [dict get $arc sides] [dict get $arc z_levels]
    }
}

test hidden-1.1 {each group sets the other input from its when string and holds Z where the state leaves it} -body {
    selection $hidden_cell
} -result {{A TE_B {TE_B 1} {0 1}} {TE_B A {A 1} 1} {TE_B !A {A 0} 0}}

test hidden-1.2 {an inverted condition, which drives Z from the toggling pin, is no hidden-power state} -body {
    check_energy::hidden_arcs [edited {when : "TE_B";} {when : "!TE_B";}]
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_2 hidden power on A when "!TE_B": the state drives Z from A, so Z moves on every edge and it is no hidden-power state}

test hidden-1.3 {a when string that sets no level, names the toggling pin, repeats a state, is empty or garbled fails} -body {
    set cases {
        {{when : "A";} {when : "A|TE_B";}}
        {{when : "TE_B";} {when : "TE_B&A";}}
        {{when : "!A";} {when : "A";}}
        {{when : "TE_B";} {when : "";}}
        {{when : "TE_B";} {when : "TE_B&&";}}
    }
    lmap edit $cases {
        lassign $edit old new
        catch {check_energy::hidden_arcs [edited $old $new]} message
        regsub {^.*?(does not set one level|a second hidden-power group|has no when string|cannot read|cannot evaluate).*$} $message {\1}
    }
} -result {{does not set one level} {does not set one level} {a second hidden-power group} {has no when string} {cannot evaluate}}

test hidden-1.4 {the enable pin's hidden tables go by the data level of their when strings, in either order} -body {
    set reversed [dict replace $hidden_cell hidden [lreverse [dict get $hidden_cell hidden]]]
    lmap data [list $hidden_cell $reversed] {
        set by_level [check_energy::enable_hidden $data TE_B A]
        format "%.3g %.3g" [lindex [dict get $by_level 1 fall_power values] 0] [lindex [dict get $by_level 0 fall_power values] 0]
    }
} -result {{1.31e-14 1.47e-14} {1.31e-14 1.47e-14}}

# 1-D LOOKUPS
test hidden-2.1 {unseen slews of a 1-D table lie inside the first, a middle and the last interval} -body {
    # 0.37 of the way into 1-2, 4-8 and 8-16
    lmap slew [check_energy::unseen_slews {1 2 4 8 16}] {format %.4g $slew}
} -result {1.37 5.48 10.96}

test hidden-2.3 {a fraction given moves every unseen slew, and the fixed list's} -setup {
    set saved $check_energy::fixed
} -body {
    set free [lmap slew [check_energy::unseen_slews {1 2 4 8 16} 0.5] {format %.4g $slew}]
    set check_energy::fixed 1
    list $free [check_energy::unseen_slews {1 2 4 8 16} 0.5]
} -cleanup {
    set check_energy::fixed $saved
} -result {{1.5 6 12} 12.0}

test hidden-2.2 {a 1-D lookup off the grid in the last interval of a table whose values all differ} -body {
    set table [dict create rise_power [dict create index_1 {1 2 4} values {10.0 12.0 20.0}]]
    # 3.5 lies three quarters of the way from 2 to 4: 12 + 0.75 * 8
    list [check_energy::lookup_1d $table rise_power 3.5] [check_energy::lookup_1d $table rise_power 1.25]
} -result {18.0 10.5}

# POINTS
proc hidden_result {values} {
    set result {}
    foreach name {q_vpwr_first q_vpwr_second q_vpb_first q_vpb_second q_vgnd_first q_vgnd_second
                  q_vnb_first q_vnb_second q_in_first q_in_second q_side_first q_side_second q_z_first q_z_second} {
        dict set result p1_$name 0.0
    }
    dict set result p1_tw 1e-9
    dict set result p1_settled 1
    return [dict merge $result $values]
}

set hidden_states {off00 {i_supply 1e-9} off10 {i_supply 3e-9}}

test hidden-3.1 {energy per edge is supply energy less the leakage before and after, by the pin's edge} -body {
    # 6 fC and 4 fC from VPWR, returned through VGND; slew 0.06 ns, so the ramp is 0.1 ns.
    # first edge: 1.8 * 6e-15 - 1.8 * (1e-9 * 0.05e-9 + 3e-9 * 0.95e-9) = 10.79478 fJ
    # second edge: 1.8 * 4e-15 - 1.8 * (3e-9 * 0.05e-9 + 1e-9 * 0.95e-9) = 7.19802 fJ
    set result [hidden_result {p1_q_vpwr_first -6e-15 p1_q_vgnd_first 6e-15 p1_q_vpwr_second -4e-15 p1_q_vgnd_second 4e-15}]
    set rising [measure::hidden_point $result p1 $corner $hidden_states \
        {pin A from 0 side_pin EN side 0 z 0 first off10 second off00} 0.06e-9]
    set falling [measure::hidden_point $result p1 $corner [dict create off00 {i_supply 3e-9} off10 {i_supply 1e-9}] \
        {pin A from 1 side_pin EN side 0 z 0 first off00 second off10} 0.06e-9]
    lmap value [list [dict get $rising energy_rise] [dict get $rising energy_fall] \
                     [dict get $falling energy_rise] [dict get $falling energy_fall]] {format %.5f [expr {$value * 1e15}]}
} -result {10.79478 7.19802 7.19802 10.79478}

test hidden-3.2 {a point that did not settle, or whose charges do not close, fails} -body {
    set case {pin A from 0 side_pin EN side 0 z 0 first off10 second off00}
    list [catch {measure::hidden_point [hidden_result {p1_settled 2}] p1 $corner $hidden_states $case 0.06e-9} one] \
         [string match {*did not settle*} $one] \
         [catch {measure::hidden_point [hidden_result {p1_q_vpwr_first -6e-15}] p1 $corner $hidden_states $case 0.06e-9} two] \
         [string match {*charges over the pair close to*} $two]
} -result {1 1 1 1}

test hidden-3.3 {an enable table gives up the hidden energy of its own slew, row by row} -body {
    measure::less_hidden {{10.0 11.0} {20.0 21.0} {30.0 32.0}} {1.0 2.5 4.0}
} -result {{9.0 10.0} {17.5 18.5} {26.0 28.0}}

test hidden-3.4 {the charge balance of a pair passes just inside its bound and fails just past it} -body {
    # energies of 10.79 fJ and 7.20 fJ give a bound of 2 fJ / 4 / 1.8 V = 0.2778 fC
    set case {pin A from 0 side_pin EN side 0 z 0 first off10 second off00}
    set charges {p1_q_vpwr_first -6e-15 p1_q_vgnd_first 6e-15 p1_q_vpwr_second -4e-15 p1_q_vgnd_second 4e-15}
    lmap extra {2.75e-16 2.81e-16 -2.81e-16} {
        catch {measure::hidden_point [hidden_result [dict merge $charges [list p1_q_side_first $extra]]] p1 $corner \
            $hidden_states $case 0.06e-9}
    }
} -result {0 1 1}

# An enable table of two slews and two loads, each entry its slew plus ten times its load.
proc enable_table {} {
    set points {}
    foreach slew {1.0 2.0} {
        foreach load {0.1 0.2} {
            set value [expr {$slew + 10.0 * $load}]
            set point {}
            foreach quantity $measure::enable_quantities {
                dict set point $quantity $value
            }
            dict set points [grid::key $slew $load] $point
        }
    }
    return [dict create index_1 {1.0 2.0} index_2 {0.1 0.2} points $points misses {} rounds 1]
}

test hidden-3.5 {each enable and disable table gives up the hidden energy of its own edge, for either enable level} -body {
    set hidden {0 {rise {0.1 0.2} fall {0.3 0.4}} 1 {rise {0.5 0.6} fall {0.7 0.8}}}
    set results {}
    foreach level {1 0} pin {EN TE_B} {
        set enable [dict create pin $pin level $level input A enable_sense x disable_sense y]
        lassign [measure::enable_arcs cell tt_025C_1v80 $enable Z [enable_table] $hidden] timing high low
        lappend results [list $pin \
            [lmap row [dict get $high rise_power] {lmap value $row {format %.1f $value}}] \
            [lmap row [dict get $high fall_power] {lmap value $row {format %.1f $value}}] \
            [lmap row [dict get $low fall_power] {lmap value $row {format %.1f $value}}] \
            [lmap row [dict get $low rise_power] {lmap value $row {format %.1f $value}}]]
    }
    set results
} -result {{EN {{1.5 2.5} {2.4 3.4}} {{1.3 2.3} {2.2 3.2}} {{1.9 2.9} {2.8 3.8}} {{1.7 2.7} {2.6 3.6}}} {TE_B {{1.3 2.3} {2.2 3.2}} {{1.5 2.5} {2.4 3.4}} {{1.7 2.7} {2.6 3.6}} {{1.9 2.9} {2.8 3.8}}}}

test hidden-3.6 {hidden energy on another count of slews than the enable table fails} -body {
    set enable [dict create pin EN level 1 input A enable_sense x disable_sense y]
    measure::enable_arcs cell tt_025C_1v80 $enable Z [enable_table] {0 {rise {0.1} fall {0.3}} 1 {rise {0.5} fall {0.7}}}
} -returnCodes error -result {cell: the enable pin's hidden power has 1 slews, where the enable table has 2}

# THE WRITTEN LIBRARY
set library_path [liberty::library_path [dict get $corner name]]
set library [liberty::read $library_path]

test hidden-4.1 {when strings of the hidden power read back from the written library} -body {
    lmap cell {accrue_sample_mim sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__buf_2} {
        set data [liberty::cell $library $cell]
        list $cell [lmap entry [dict get $data hidden] {list [dict get $entry pin] [dict get $entry when]}]
    }
} -result {{accrue_sample_mim {{A !EN} {EN !A} {EN A}}} {sky130_fd_sc_hd__ebufn_2 {{A TE_B} {TE_B !A} {TE_B A}}} {sky130_fd_sc_hd__buf_2 {}}}

test hidden-4.2 {the hidden tables lie on the input transitions of their pin's arcs} -body {
    set data [liberty::cell $library accrue_sample_mim]
    set data_slews [dict get [liberty::table $library accrue_sample_mim Z cell_rise -related A] index_1]
    set enable_slews [dict get [liberty::table $library accrue_sample_mim Z cell_rise -related EN -type three_state_enable] index_1]
    lmap entry [dict get $data hidden] {
        set want [expr {[dict get $entry pin] eq "A" ? $data_slews : $enable_slews}]
        expr {[dict get $entry rise_power index_1] eq $want && [dict get $entry fall_power index_1] eq $want}
    }
} -result {1 1 1}

# A second simulation of A's hidden power on accrue_sample_mim with EN low: the kit's
# buf_2 drives the two pass devices of the switch, held off, with Z on a source. The
# whole buffer switches, because the switch follows it, so this is the figure that the
# library must carry. Leakage over the 4 ns is under 0.1 aJ and is not taken off.
test hidden-4.3 {A's hidden power on accrue_sample_mim against buf_2 driving the switch, at an unseen slew} -body {
    set slew 0.0788e-9
    set deck [deck::make [dict create template tests/cases/hidden_buffer.sp corner $corner \
        label "buf_2 into the switch" netlist [sky130::subckt sky130_fd_sc_hd__buf_2] \
        points [list [dict create label low params [list slew $slew z_level 0]] \
                     [dict create label high params [list slew $slew z_level 1.8]]]]]
    set result [lindex [run::decks [list $deck]] 0]
    set figures {}
    foreach edge {rise fall} {
        set table [liberty::table $library accrue_sample_mim A ${edge}_power -when !EN]
        set written [table::interpolate_1d [dict get $table index_1] [dict get $table values] $slew]
        set simulated [expr {([dict get $result low_e_$edge] + [dict get $result high_e_$edge]) / 2.0}]
        set error [expr {($written - $simulated) / $simulated}]
        if {abs($error) > 0.05} {
            error [format "%s: the library gives %.3f fJ, buf_2 into the switch %.3f fJ (%+.1f %%)" $edge \
                [expr {$written * 1e15}] [expr {$simulated * 1e15}] [expr {100 * $error}]]
        }
        lappend figures [format "%s %+.2f%%" $edge [expr {100 * $error}]]
    }
    join $figures {, }
} -match glob -result {rise *, fall *}

cleanupTests
