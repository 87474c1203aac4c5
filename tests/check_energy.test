source [file join [file dirname [info script]] common.tcl]

# UNSEEN POINTS
test check_energy-1.1 {unseen points lie off the grid in both axes, in the first, a middle and the last interval} -body {
    set index_1 {1 2 4 8 16}
    set index_2 {10 20 40}
    set points [check_energy::unseen_points $index_1 $index_2]
    set off 1
    foreach point $points {
        lassign $point x y
        if {$x in $index_1 || $y in $index_2} {
            set off 0
        }
    }
    list [llength $points] $off [lindex $points end] [lindex $points 0]
} -result {6 1 {10.96 32.2} {1.37 16.1}}

test check_energy-1.3 {the fixed list holds the last interval of both axes and the first load interval at the last transition} -body {
    set index_1 {1 2 4 8 16}
    set index_2 {0 20 40}
    list [check_energy::fixed_points $index_1 $index_2] [check_energy::fixed_points {1 2} {0 10}] [check_energy::fixed_slews $index_1]
} -result {{{10.96 12.2} {10.96 32.2}} {{1.37 6.1}} 10.96}

test check_energy-1.4 {the fixed list of an index of one value fails} -body {
    list [catch {check_energy::fixed_points {1} {1 2}} one] [catch {check_energy::fixed_slews {1}} two] $two
} -result {1 1 {an index needs two values or more, not '1'}}

test check_energy-1.2 {an index of one value has no interval} -body {
    check_energy::unseen_points {1} {1 2}
} -returnCodes error -match glob -result {an index needs two values*}

# WAVEFORMS
# A buffer's waveform built in Tcl: the input ramps in 0.1 ns at 10 ps and back at
# 1.01 ns, the output follows 0.2 ns later with the same ramps, VPWR gives 10 uA while
# the output rises, and the load takes 5 uA then and gives it back on the fall.
test check_energy-2.6 {delay, slew and charges of a synthetic pair of edges} -body {
    set rows {}
    for {set step 0} {$step <= 402} {incr step} {
        set time [expr {$step * 5e-12}]
        set in [expr {(min(max(($time - 1e-11) / 1e-10, 0.0), 1.0) - min(max(($time - 1.01e-9) / 1e-10, 0.0), 1.0)) * 1.8}]
        set out [expr {(min(max(($time - 2.1e-10) / 1e-10, 0.0), 1.0) - min(max(($time - 1.21e-9) / 1e-10, 0.0), 1.0)) * 1.8}]
        set rising [expr {$time > 2.1e-10 && $time < 3.1e-10}]
        set falling [expr {$time > 1.21e-9 && $time < 1.31e-9}]
        lappend rows [list $time $in $out [expr {$rising ? -1e-5 : 0.0}] 0 0 0 \
            [expr {$rising ? 5e-6 : ($falling ? -5e-6 : 0.0)}]]
    }
    set measured [check_energy::measure_waveform $rows 1.8 1e-9 1]
    set rise [dict get $measured in_rise]
    set fall [dict get $measured in_fall]
    list [format %.1f [expr {[dict get $rise delay] * 1e12}]] \
         [format %.1f [expr {[dict get $rise slew] * 1e12}]] \
         [format %.2f [expr {[dict get $rise supplied] * 1e15}]] \
         [format %.2f [expr {[dict get $rise load] * 1e15}]] \
         [format %.1f [expr {[dict get $fall delay] * 1e12}]] \
         [format %.2f [expr {[dict get $fall load] * 1e15}]] \
         [format %.3f [dict get $fall out_end]]
} -result {200.0 60.0 1.00 0.50 200.0 -0.50 0.000}

# JUDGEMENT
test check_energy-3.1 {energy just past 5 % and just past 2 fJ fails, just inside passes} -body {
    list [dict get [check_energy::judge energy 105.1e-15 100e-15] pass] \
         [dict get [check_energy::judge energy 94.9e-15 100e-15] pass] \
         [dict get [check_energy::judge energy 104.9e-15 100e-15] pass] \
         [dict get [check_energy::judge energy 12.1e-15 10e-15] pass] \
         [dict get [check_energy::judge energy 7.9e-15 10e-15] pass] \
         [dict get [check_energy::judge energy 11.9e-15 10e-15] pass]
} -result {0 0 1 0 0 1}

test check_energy-3.2 {times take 5 % or 2 ps} -body {
    list [dict get [check_energy::judge time 12.1e-12 10e-12] pass] \
         [dict get [check_energy::judge time 11.9e-12 10e-12] pass] \
         [dict get [check_energy::judge time 105.1e-12 100e-12] pass]
} -result {0 1 0}

test check_energy-3.3 {the worst is the largest share of its bound, in either order} -body {
    set small [check_energy::judge energy 101e-15 100e-15]
    set large [check_energy::judge energy 10e-15 11.5e-15]
    list [format %.3g [dict get [check_energy::worst [list $small $large]] error]] \
         [format %.3g [dict get [check_energy::worst [list $large $small]] error]]
} -result {-1.5e-15 -1.5e-15}

# LEAKAGE STATES
test check_energy-4.3 {exactly one leakage state must match} -body {
    set states [list [dict create when "!A" power 5e-12] [dict create when "A" power 3e-12]]
    list [check_energy::leakage_for $states {A 0}] [check_energy::leakage_for $states {A 1}] \
         [catch {check_energy::leakage_for [list [dict create when "A" power 1] [dict create when "A" power 2]] {A 1}}] \
         [catch {check_energy::leakage_for [list [dict create when "A" power 1]] {A 0}}]
} -result {5e-12 3e-12 1 1}

# THREE-STATE ARCS
set three_state_path [accrue::path tests cases energy_three_state.lib]
set three_state_lib [liberty::read $three_state_path]
set ebufn [liberty::cell $three_state_lib sky130_fd_sc_hd__ebufn_2]

proc edited {old new} {
    set text [string map [list $old $new] [util::read_file $::three_state_path]]
    if {$text eq [util::read_file $::three_state_path]} {
        error "the edit '$old' matches nothing"
    }
    set path [file join [tcltest::temporaryDirectory] edited.lib]
    util::write_file $path $text
    try {
        return [liberty::cell [liberty::read $path] sky130_fd_sc_hd__ebufn_2]
    } finally {
        file delete $path
    }
}

test check_energy-5.1 {a three-state cell gives its data arc with the enable set by when, and its enable arc} -body {
    lassign [check_energy::three_state_arcs $ebufn] data enable
    list [dict get $data kind] [dict get $data input] [dict get $data sides] [dict get $data positive] \
         [format %.4g [dict get $data c_z]] [dict get $enable kind] [dict get $enable input] \
         [dict get $enable start] [dict get $enable end] [dict get $enable data_pin] \
         [lsort [dict keys [dict get $enable by_level]]] \
         [lindex [dict get $enable by_level 1 rise_power values] 0 0] [lindex [dict get $enable by_level 0 fall_power values] 0 0]
} -result {data A {TE_B 0} 1 3e-15 enable TE_B 1 0 A {0 1} 4e-15 3.5e-15}

test check_energy-5.2 {the data arc's enable level follows its when string, inverted or not} -body {
    set inverted [edited {when : "!TE_B";} {when : "TE_B";}]
    dict get [lindex [check_energy::three_state_arcs $inverted] 0] sides
} -result {TE_B 1}

test check_energy-5.3 {a when string that sets no level, a repeated or missing data level, or no output capacitance fails} -body {
    list [catch {check_energy::three_state_arcs [edited {when : "!TE_B";} {when : "A";}]} one] $one \
         [catch {check_energy::three_state_arcs [edited {when : "!A";} {when : "A";}]} two] $two \
         [catch {check_energy::three_state_arcs [edited {capacitance : 0.003;} {}]} three] $three
} -result {1 {sky130_fd_sc_hd__ebufn_2 A-Z when 'A' does not set one level of TE_B} 1 {sky130_fd_sc_hd__ebufn_2: two internal_power groups from TE_B to Z hold for A at 1} 1 {sky130_fd_sc_hd__ebufn_2: the three-state output Z has no capacitance}}

test check_energy-5.4 {a table left out of the library is listed and skipped, a missing group fails} -body {
    set arcs [check_energy::three_state_arcs [edited {timing_type : "three_state_enable";
                cell_rise} {timing_type : "three_state_enable";
                cell_rise_gone}]]
    list [check_energy::absent sky130_fd_sc_hd__ebufn_2 [lindex $arcs 1]] \
         [catch {check_energy::three_state_arcs [edited {timing_type : "three_state_enable";} {timing_type : "three_state_enable_rise";}]} message] $message
} -result {sky130_fd_sc_hd__ebufn_2/TE_B-Z/cell_rise 1 {sky130_fd_sc_hd__ebufn_2: 0 three_state_enable timing groups from TE_B to Z}}

# LEAKAGE AND REFERENCE ENERGY
test check_energy-6.1 {leakage over segments: known states by their when strings, the rest omitted} -body {
    set states [dict get $ebufn leakage]
    set leakage [check_energy::leakage_energy $states [list \
        [list {A 1 TE_B 1 Z 0} 2e-9] [list {A 1 TE_B 0 Z 1} 3e-9] [list {A 0 TE_B 0 Z 0} 1e-9]]]
    list [format %.4g [dict get $leakage energy]] [format %.4g [dict get $leakage omitted]] \
         [catch {check_energy::leakage_energy [list {when A power 1} {when TE_B power 2}] {{{A 1 TE_B 1} 1e-9}}}]
} -result {4.4e-20 2e-09 1}

test check_energy-6.2 {omitted leakage up to 1 % of the bound passes, just past fails} -body {
    # the largest state is 12 pW; 2 fJ of bound allows 20 aJ, which 12 pW spends in 1.6667 us
    set states [dict get $ebufn leakage]
    list [catch {check_energy::reference_energy 1e-14 0.0 1.8 {energy 0.0 omitted 1.66e-6} $states case}] \
         [catch {check_energy::reference_energy 1e-14 0.0 1.8 {energy 0.0 omitted 1.67e-6} $states case} message] \
         [string range $message 0 46]
} -result {0 1 {case: the library gives no leakage for 1.67e-06}}

# A rising three-state output: 1.5 pF of its own and 0.5 pF of load take 3.6 pC from
# VPWR, and 10 fC more is the cell's own, so the reference is 18 fJ less leakage.
test check_energy-6.3 {the reference on a rising three-state output leaves the whole net's charge out} -body {
    set arc [dict create kind enable class three_state_enable input TE_B output Z start 1 end 0 data_pin A sides {} \
        c_z 1.5e-12 tables [dict get [lindex [check_energy::three_state_arcs $ebufn] 1] tables] \
        by_level [dict get [lindex [check_energy::three_state_arcs $ebufn] 1] by_level]]
    set result {}
    foreach {half values} {
        on {delay 1e-10 slew 2e-10 supplied 3.61e-12 load 0.9e-12 t_cross 1e-10 start 1e-11 stop 1.001e-8 out_end 1.8 tail 0.0 tail_early 0.0}
        off {supplied 2e-15 load 0.0 t_cross 1.01e-8 start 1.001e-8 stop 2.001e-8 out_end 1.8 tail 0.0 tail_early 0.0}} {
        dict for {quantity value} $values {
            dict set result p1_${half}_$quantity $value
        }
    }
    set rows [check_energy::enable_rows sky130_fd_sc_hd__ebufn_2 $ebufn $arc {{p1 0.05e-9 0.01e-12 0.5e-12 1}} $result 1.8]
    lmap row $rows {list [dict get $row edge] [dict get $row table] [format %.4f [expr {[dict get $row reference] * 1e15}]]}
} -result {{enable {rise_power (A at 1)} 17.9999} {disable {fall_power (A at 1)} 3.6000} {enable cell_rise 100000.0000} {enable rise_transition 200000.0000}}

# The enable events of 6.3 with a held state A&TE_B of 0.05 nW in the library (the mean
# of Z low and high) and the check's own leakage runs of 1 uW with Z low and 0.1 uW with
# Z high. The disable event floats Z at 1 for 9.91 ns after TE_B crosses 50 %, so it
# takes off 0.1 uW * 9.91 ns = 0.991 fJ; the enable event starts from Z at 0 for 90 ps,
# 1 uW * 90 ps = 0.09 fJ. Levels swapped, the disable takes off 9.91 fJ and the enable
# 0.009 fJ.
test check_energy-6.8 {a window where Z floats takes off the check's own leakage at the level that Z holds, not the library's mean} -body {
    set held_data [edited {cell_leakage_power : 0.01;} {cell_leakage_power : 0.01;
        leakage_power () { when : "A&TE_B"; value : 0.05; }}]
    set arc [dict create kind enable class three_state_enable input TE_B output Z start 1 end 0 data_pin A sides {} \
        c_z 1.5e-12 tables [dict get [lindex [check_energy::three_state_arcs $held_data] 1] tables] \
        by_level [dict get [lindex [check_energy::three_state_arcs $held_data] 1] by_level]]
    set result {}
    foreach {half values} {
        on {delay 1e-10 slew 2e-10 supplied 3.61e-12 load 0.9e-12 t_cross 1e-10 start 1e-11 stop 1.001e-8 out_end 1.8 tail 0.0 tail_early 0.0}
        off {supplied 2e-15 load 0.0 t_cross 1.01e-8 start 1.001e-8 stop 2.001e-8 out_end 1.8 tail 0.0 tail_early 0.0}} {
        dict for {quantity value} $values {
            dict set result p1_${half}_$quantity $value
        }
    }
    set found {}
    foreach levels [list {} {A&TE_B {0 1e-6 1 1e-7}} {A&TE_B {0 1e-7 1 1e-6}}] {
        set rows [check_energy::enable_rows sky130_fd_sc_hd__ebufn_2 $held_data $arc {{p1 0.05e-9 0.01e-12 0.5e-12 1}} $result 1.8 $levels]
        lappend found [lmap row [lrange $rows 0 1] {format %.4f [expr {[dict get $row reference] * 1e15}]}]
    }
    lappend found [catch {check_energy::enable_rows sky130_fd_sc_hd__ebufn_2 $held_data $arc {{p1 0.05e-9 0.01e-12 0.5e-12 1}} $result 1.8 {A&TE_B {0 1e-6}}} message] $message
} -result {{17.9999 3.5995} {17.9099 2.6090} {17.9909 -6.3100} 1 {sky130_fd_sc_hd__ebufn_2: no leakage run of the held state 'A&TE_B' with the output at 1}}

# LEAKAGE WINDOWS
# The leakage runs stubbed: a held point (TE_B high, Z floating) settles only on a window
# under 30 ns and a driven one only on a window over 50 ns, each current 1e-12 A times
# its Z level plus one. The library holds the held state A&TE_B at 0.05 nW.
proc with_leakage_runs {body} {
    set text [string map [list {cell_leakage_power : 0.01;} {cell_leakage_power : 0.01;
        leakage_power () { when : "A&TE_B"; value : 0.05; }}] [util::read_file $::three_state_path]]
    set path [file join [tcltest::temporaryDirectory] held_leakage.lib]
    util::write_file $path $text
    set library [liberty::read $path]
    rename check_energy::leakage_deck saved_leakage_deck
    rename run::decks saved_decks
    proc check_energy::leakage_deck {cell corner data windows} {
        lappend ::leakage_windows $windows
        return [dict create plan [lindex [check_energy::leakage_points $data] 1] windows $windows]
    }
    proc run::decks {decks} {
        lmap deck $decks {
            set result {}
            set index 0
            foreach point [dict get $deck plan] window [dict get $deck windows] {
                set current [expr {1e-12 * (1 + [expr {[dict get $point z] eq "" ? 0 : [dict get $point z]}])}]
                set settled [expr {[dict get $point held] ? $window < 30e-9 : $window > 50e-9}]
                set label l[incr index]
                dict set result ${label}_half $current
                dict set result ${label}_quarter [expr {$settled ? $current : 1.1 * $current}]
            }
            set result
        }
    }
    try {
        uplevel 1 [list set library $library]
        uplevel 1 [list set corner [config::corner tt_025C_1v80]]
        uplevel 1 $body
    } finally {
        file delete $path
        rename check_energy::leakage_deck {}
        rename run::decks {}
        rename saved_leakage_deck check_energy::leakage_deck
        rename saved_decks run::decks
    }
}

test check_energy-6.9 {an unsettled leakage point runs again, a held one on half the window and a driven one on twice, and the held levels come back by Z} -body {
    set ::leakage_windows {}
    with_leakage_runs {
        lassign [check_energy::leakage_rows $corner $library sky130_fd_sc_hd__ebufn_2] rows levels
    }
    list [lmap windows $::leakage_windows {lmap window $windows {util::fmt $window}}] $levels \
        [lmap row $rows {list [lindex [dict get $row table] 1] [dict get $row edge] [util::fmt [dict get $row reference]]}]
} -result {{{4e-08 4e-08 4e-08 4e-08} {2e-08 2e-08 8e-08 8e-08}} {sky130_fd_sc_hd__ebufn_2 {A&TE_B {0 1.8e-12 1 3.6e-12}}} {{A&TE_B held 2.7e-12} {!A&!TE_B driven 1.8e-12} {A&!TE_B driven 3.6e-12}}}

test check_energy-6.10 {the stubbed points settle with one new window each, and fail with none} -body {
    set saved $check_energy::leakage_rounds
    set found {}
    try {
        foreach rounds {1 0} {
            set check_energy::leakage_rounds $rounds
            with_leakage_runs {
                lappend found [catch {check_energy::leakage_rows $corner $library sky130_fd_sc_hd__ebufn_2} message]
            }
        }
    } finally {
        set check_energy::leakage_rounds $saved
    }
    list {*}$found $message
} -result {0 1 {sky130_fd_sc_hd__ebufn_2 leakage reference 'A&TE_B' (Z at 0): the supply current has not settled in 4e-08 s after 0 new windows (9e-13 A, then 1.1e-12 A)}}

test check_energy-6.4 {an output that has not settled, or supplies still busy, fail} -body {
    set arc [lindex [check_energy::three_state_arcs $ebufn] 1]
    set result {}
    foreach {half values} {
        on {delay 1e-10 slew 2e-10 supplied 3.61e-12 load 0.9e-12 t_cross 1e-10 start 1e-11 stop 1.001e-8 out_end 1.797 tail 0.0 tail_early 0.0}
        off {supplied 2e-15 load 0.0 t_cross 1.01e-8 start 1.001e-8 stop 2.001e-8 out_end 1.9 tail 0.06e-15 tail_early 0.0}} {
        dict for {quantity value} $values {
            dict set result p1_${half}_$quantity $value
        }
    }
    set unsettled [catch {check_energy::enable_rows cell $ebufn $arc {{p1 0.05e-9 0.01e-12 0.007e-12 1}} $result 1.8} one]
    dict set result p1_on_out_end 1.7983
    set busy [catch {check_energy::enable_rows cell $ebufn $arc {{p1 0.05e-9 0.01e-12 0.007e-12 1}} $result 1.8} two]
    dict set result p1_off_tail 0.04e-15
    list $unsettled $one $busy $two [catch {check_energy::enable_rows cell $ebufn $arc {{p1 0.05e-9 0.01e-12 0.007e-12 1}} $result 1.8}]
} -result {1 {cell p1 (A at 1) enable: the reference window ended before the output settled} 1 {cell p1 (A at 1) disable: the supplies' charge over the window's last tenth differs from the tenth before by 6e-17 C, past 5e-17 C} 0}

# A steady leakage of 0.1 uW delivers 0.111 fC in each tenth of a 20 ns window at 1.8 V,
# more than the 0.05 fC allowed, and adds the same to both tenths, so it passes; a
# supply that still delivers 0.04 fC more in the earlier tenth passes and 0.06 fC fails,
# in either direction.
test check_energy-6.6 {the supplies are quiet when the last two tenths of the window differ by 0.05 fC or less} -body {
    set leaked [expr {0.1e-6 * 2e-9 / 1.8}]
    set results {}
    foreach extra {0.0 0.04e-15 0.06e-15 -0.06e-15} {
        set value [dict create tail $leaked tail_early [expr {$leaked + $extra}] start 0.0 stop 20e-9]
        lappend results [catch {check_energy::quiet $value cell}]
    }
    set results
} -result {0 0 1 1}

# An enable pin turning the output on (falling, as TE_B does) at 10 ps with a 0.1 ns
# ramp, the output rising 0.2 ns later in 0.1 ns, VPWR giving 10 uA meanwhile; the
# enable turns off at 1.01 ns and VPWR gives 2 uA for 0.1 ns.
test check_energy-6.5 {delay, slew and charges of a synthetic enable and disable pair} -body {
    set rows {}
    for {set step 0} {$step <= 402} {incr step} {
        set time [expr {$step * 5e-12}]
        set enable [expr {(1.0 - min(max(($time - 1e-11) / 1e-10, 0.0), 1.0) + min(max(($time - 1.01e-9) / 1e-10, 0.0), 1.0)) * 1.8}]
        set out [expr {min(max(($time - 2.1e-10) / 1e-10, 0.0), 1.0) * 1.8}]
        set supply [expr {$time > 2.1e-10 && $time < 3.1e-10 ? -1e-5 : ($time > 1.01e-9 && $time < 1.11e-9 ? -2e-6 : 0.0)}]
        lappend rows [list $time $enable $out $supply 0 0 0 [expr {$time > 2.1e-10 && $time < 3.1e-10 ? 5e-6 : 0.0}]]
    }
    set measured [check_energy::measure_enable $rows 1.8 1e-9 fall 1]
    list [format %.1f [expr {[dict get $measured on delay] * 1e12}]] [format %.1f [expr {[dict get $measured on slew] * 1e12}]] \
         [format %.2f [expr {[dict get $measured on supplied] * 1e15}]] [format %.2f [expr {[dict get $measured on load] * 1e15}]] \
         [format %.2f [expr {[dict get $measured off supplied] * 1e15}]] [format %.1f [expr {[dict get $measured off t_cross] * 1e12}]]
} -result {200.0 60.0 1.00 0.50 0.20 1060.0}

# DECKS
test check_energy-7.0 {samples every 5 ps, or a whole fraction of it within a twentieth of the ramp} -body {
    lmap slew {0.6e-9 0.06e-9 1.4828722e-11 1e-11} {format %.4g [expr {[check_energy::sample_step $slew] * 1e12}]}
} -result {5 5 1 0.8333}

test check_energy-7.1 {an enable deck runs each point at both data levels from the other rail, loaded by index less C_Z} -body {
    set corner [config::corner tt_025C_1v80]
    set arc [lindex [check_energy::three_state_arcs $ebufn] 1]
    set deck [check_energy::deck sky130_fd_sc_hd__ebufn_2 $corner $arc {{0.05e-9 0.01e-12}}]
    set text [dict get $deck text]
    list [lmap item [dict get $deck plan] {list [lindex $item 0] [format %.3g [lindex $item 3]] [lindex $item 4]}] \
         [regexp -line {^\.ic v\(Z\)='z_start' v\(load\)='z_start'$} $text] \
         [regexp -line {^Vin TE_B 0 pwl\(0 'vdd' 'ta' 'vdd' 'ta\+ramp' 0 } $text] \
         [regexp -line {^alterparam side = 1.8$} $text] [regexp -line {^alterparam z_start = 1.8$} $text]
} -result {{{p1 7e-15 1} {p2 7e-15 0}} 1 1 1 1}

test check_energy-7.2 {a point below the output's own capacitance fails} -body {
    set corner [config::corner tt_025C_1v80]
    check_energy::deck sky130_fd_sc_hd__ebufn_2 $corner [lindex [check_energy::three_state_arcs $ebufn] 0] {{0.05e-9 0.002e-12}}
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_2: the point at 2e-15 F lies below the output's own 3e-15 F}

test check_energy-7.3 {points go to decks of at most two transients, an enable point counting two} -body {
    set points {{1 1} {2 2} {3 3}}
    list [check_energy::chunks $points data] [check_energy::chunks $points enable] [check_energy::chunks {} data]
} -result {{{{1 1} {2 2}} {{3 3}}} {{{1 1}} {{2 2}} {{3 3}}} {}}

# Two points of ebufn_2's A-Z arc, once in one deck and once split over two. Every
# integrated figure, and the energy and times judged from them, agree to the last digit,
# and each deck's result reads back from the cache.
test check_energy-7.4 {the split reference gives the same figures as one deck} -setup {
    set folder [file join [tcltest::temporaryDirectory] split_[pid]]
    file mkdir $folder
    set ::env(ACCRUE_CACHE) $folder
    set run::quiet 1
} -body {
    set corner [config::corner tt_025C_1v80]
    set arc [lindex [check_energy::three_state_arcs $ebufn] 0]
    set points {{0.05e-9 0.01e-12} {0.2e-9 0.02e-12}}
    set whole [check_energy::deck sky130_fd_sc_hd__ebufn_2 $corner $arc $points]
    set first [check_energy::deck sky130_fd_sc_hd__ebufn_2 $corner $arc [lrange $points 0 0] 1]
    set second [check_energy::deck sky130_fd_sc_hd__ebufn_2 $corner $arc [lrange $points 1 1] 2]
    lassign [run::decks [list $whole $first $second]] together one two
    set figures {}
    foreach half {in_rise in_fall} {
        foreach quantity {delay slew supplied load t_cross out_end} {
            lappend figures [expr {[dict get $together p1_${half}_$quantity] eq [dict get $one p1_${half}_$quantity]}] \
                [expr {[dict get $together p2_${half}_$quantity] eq [dict get $two p1_${half}_$quantity]}]
        }
    }
    set rows_whole [check_energy::data_rows cell $ebufn $arc [dict get $whole plan] $together 1.8]
    set rows_split [concat [check_energy::data_rows cell $ebufn $arc [dict get $first plan] $one 1.8] \
        [check_energy::data_rows cell $ebufn $arc [dict get $second plan] $two 1.8]]
    set stored [lmap deck [list $whole $first $second] {
        dict size [cache::lookup [cache::key [dict get $deck text]] [dict get $deck stored]]}]
    list [lsort -unique $figures] [llength $rows_whole] \
        [expr {[lmap row $rows_whole {dict get $row reference}] eq [lmap row $rows_split {dict get $row reference}]}] \
        [expr {0 ni $stored}]
} -cleanup {
    set run::quiet 0
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {1 12 1 1}

test check_energy-7.5 {a deck's work is the samples its transients write} -body {
    check_energy::samples [dict create points [list \
        [dict create vars {tend 1e-9 sample_step 1e-12}] [dict create vars {tend 2.01e-8 sample_step 5e-12}]]]
} -result 5020

# REPORT
test check_energy-8.1 {the report's worst line of an arc class is the largest share of its bound, in either order} -body {
    set small [dict merge [check_energy::judge energy 101e-15 100e-15] {cell a class three_state_enable kind energy table t1 arc EN-Z}]
    set large [dict merge [check_energy::judge energy 10e-15 11.5e-15] {cell b class three_state_enable kind energy table t2 arc EN-Z}]
    set pattern {\| three_state_enable \| energy \| 2 \| -1\.500 fJ \| 2\.000 fJ \| b t2 \| 2 of 2 \|}
    list [regexp $pattern [check_energy::report_text tt [list $small $large]]] \
         [regexp $pattern [check_energy::report_text tt [list $large $small]]]
} -result {1 1}

test check_energy-8.2 {the report names the options of a cell whose transients run under another line, and no other cell} -body {
    set row [dict merge [check_energy::judge energy 10e-15 10e-15] {cell a class hidden kind energy table t1 arc A-Z}]
    set text [check_energy::report_text tt [list $row] {} {} \
        [dict create a "$deck::options method=gear" b $deck::options]]
    list [regexp -line "^The transients of a run under `\\$deck::options method=gear`" $text] \
        [regexp {The transients of b } $text]
} -result {1 0}

test check_energy-8.3 {the cost of each reference is its decks' stored seconds over its transients} -setup {
    set folder [file join [tcltest::temporaryDirectory] cost_[pid]]
    file mkdir $folder
    set ::env(ACCRUE_CACHE) $folder
} -body {
    set arc {input A output Z kind data when {}}
    set hidden {input A output Z kind hidden when !EN}
    set decks {}
    set plans {}
    foreach {text points seconds plan_arc} [list "* one" {p1 p2} 10.0 $arc "* two" {p1} 20.0 $arc "* three" {p1} {} $hidden] {
        cache::store [cache::key $text] $text {p1_x 1} $seconds
        lappend decks [dict create text $text points $points]
        lappend plans [list cell {} $plan_arc {}]
    }
    set costs [check_energy::costs $plans $decks]
    set lines [check_energy::cost_lines $costs]
    list [dict get $costs {cell A-Z}] [lsearch -inline $lines {| cell | A-Z |*}] \
        [lsearch -inline $lines {| cell | A hidden when !EN |*}] [lsearch -inline $lines {| all |*}]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {{transients 3 decks 2 seconds 30.0 timed 1} {| cell | A-Z | 3 | 2 | 30.0 | 10.0 |} {| cell | A hidden when !EN | 1 | 1 | not kept | |} {| all | | 3 | | 30.0 | 10.0 |}}

test check_energy-9.1 {a check that hands the library to another tool fails before it when the corner has no written library} -body {
    check_energy::built_library nokit_025C_1v80
} -returnCodes error -result {no Liberty at build/lib/nokit_025C_1v80/accrue_nokit_025C_1v80.lib: run 'accrue char' and 'accrue lib' first}

cleanupTests
