source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner [dict create name tt_025C_1v80 vdd 1.8 temp 25]

# A waveform of time, Z, i(vpwr) and i(vpb), with the supply current given per span.
proc synthetic {window spans {z_start 0.0} {z_end 0.0}} {
    set rows {}
    set steps 400
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$window * $step / double($steps)}]
        set current 0.0
        foreach {from to value} $spans {
            if {$time >= $from * $window && $time <= $to * $window} {
                set current $value
            }
        }
        set z [expr {$z_start + ($z_end - $z_start) * $step / double($steps)}]
        lappend rows [list $time $z [expr {-0.75 * $current}] [expr {-0.25 * $current}]]
    }
    return $rows
}

# SETTLING
test held-1.1 {quarters 1 % apart settle, in both orders} -body {
    list [held::settled 100e-12 101e-12] [held::settled 101e-12 100e-12]
} -result {1 1}

test held-1.2 {quarters just past 1 % apart do not settle, in both orders} -body {
    list [held::settled 100e-12 101.2e-12] [held::settled 101.2e-12 100e-12]
} -result {0 0}

test held-1.3 {a nil current settles within the 1 fA floor and not past it} -body {
    list [held::settled 0.0 0.9e-15] [held::settled 0.0 1.1e-15]
} -result {1 0}

# AVERAGES
test held-2.1 {the leakage is the mean over the last half, whatever the first half draws} -body {
    set rows [synthetic 10e-9 {0 0.5 50e-12 0.5 1 4e-12}]
    set measured [held::measure $rows 10e-9]
    lmap name {first second current} {format %.4f [expr {[dict get $measured $name] * 1e12}]}
} -result {4.0000 4.0000 4.0000}

test held-2.2 {a current that halves in the last quarter averages to three quarters, less the trapezoid across the step} -body {
    set rows [synthetic 8e-9 {0 0.75 8e-12 0.75 1 4e-12}]
    set measured [held::measure $rows 8e-9]
    list [format %.3f [expr {[dict get $measured current] * 1e12}]] \
         [held::settled [dict get $measured first] [dict get $measured second]]
} -result {5.990 0}

test held-2.3 {a waveform that ends short of the window fails} -body {
    held::measure [synthetic 5e-9 {0 1 1e-12}] 10e-9
} -returnCodes error -result {the waveform spans 0 to 5e-09 s, not 5e-09 to 7.5e-09 s}

test held-2.4 {a garbled waveform fails with its line} -setup {
    set folder [file join [tcltest::temporaryDirectory] held_garbled]
    file mkdir $folder
    set channel [open [file join $folder off10.dat] w]
    puts $channel "time v(z) i(vpwr) i(vpb)\n0 0 -1e-12 0\n5e-9 0 -1e-12\n1e-8 0 -1e-12 0"
    close $channel
} -body {
    held::post off10 1e-8 $folder {}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*off10.dat:3: 3 values where 4 were expected}

# DRIFT
test held-1.4 {an unsettled held state runs again on a doubled window, counted} -body {
    list [held::doubled {window 2e-8 doublings 0}] [held::doubled [held::doubled {window 1e-8 doublings 0}]]
} -result {{window 4e-8 doublings 1} {window 4e-8 doublings 2}}

test held-1.5 {a settled state whose output drifts runs again on a halved window, counted} -body {
    list [held::halved {window 1e-8 doublings 0 halvings 0}] [held::drifts {z_start 0.0 z_end 0.00196} 1.95] \
        [held::drifts {z_start 0.0 z_end -0.00194} 1.95]
} -result {{window 5e-9 doublings 0 halvings 1} 1 0}

test held-3.1 {a drift just under 0.1 % of VDD passes and just over fails} -body {
    set under [held::check_drift {z_start 0.0 z_end 1.79e-3} 1.8 under]
    list [format %.2e $under] [catch {held::check_drift {z_start 1.8 z_end 1.7981} 1.8 over} message] $message
} -result {1.79e-03 1 {over: the output drifts -0.0019 V over the window, past 0.0018 V}}

# THE WHEN RULE
proc figures {low0 high0 low1 high1} {
    set figures {}
    foreach label {off00 off01 off10 off11} current [list $low0 $high0 $low1 $high1] {
        dict set figures $label [dict create current $current window 1e-8 drift 0.0]
    }
    return $figures
}

test held-4.1 {each enable-off state is the mean of Z low and Z high, when over A and EN only} -body {
    set written [held::written accrue_sample_mim $corner [config::cell accrue_sample_mim] \
        [figures 1e-12 3e-12 477e-12 2e-12]]
    lmap state $written {list [dict get $state when] [format %.4f [expr {[dict get $state power] * 1e12}]]}
} -result {{!A&!EN 3.6000} {A&!EN 431.1000}}

test held-4.2 {the rule does not depend on which level leaks more} -body {
    set description [config::cell sky130_fd_sc_hd__ebufn_2]
    set one [held::written sky130_fd_sc_hd__ebufn_2 $corner $description [figures 5e-12 1e-12 2e-12 9e-12]]
    set other [held::written sky130_fd_sc_hd__ebufn_2 $corner $description [figures 1e-12 5e-12 9e-12 2e-12]]
    list [lmap state $one {dict get $state when}] \
         [expr {[lindex $one 0 3] == [lindex $other 0 3] && [lindex $one 1 3] == [lindex $other 1 3]}] \
         [format %.2f [expr {[lindex $one 1 3] * 1e12}]]
} -result {{!A&TE_B A&TE_B} 1 9.90}

test held-4.3 {a missing held state stops the run before any deck} -body {
    held::leakage accrue_sample_mim $corner [config::cell accrue_sample_mim] {off00 {} off01 {} off10 {}}
} -returnCodes error -result {accrue_sample_mim: no held state off11 to start the held leakage from}

# HISTOGRAMS
test held-5.1 {values at bin edges fall in the bin above, and the bound itself is within} -body {
    lmap value {-1.0 -0.8 0.0 0.2 0.9999 1.0 1.0001 -1.0001} {histogram::bin $value}
} -result {0 1 5 6 9 9 over under}

test held-5.2 {counts keep every bin, in order, with the overflows at the ends} -body {
    dict values [histogram::counts {-3 -1 0.2 0.2 1 2.5}]
} -result {1 1 0 0 0 0 0 2 0 0 1 1}

test held-5.3 {a garbled ratio fails} -body {
    histogram::bin nan
} -returnCodes error -result {cannot bin 'nan'}

test held-5.4 {rows go to their classes, and delay rows to none} -body {
    lmap row {
        {cell c kind energy class combinational table rise_power}
        {cell c kind energy class {combinational, three-state output} table fall_power}
        {cell c kind energy class three_state_enable table {fall_power (A at 0)}}
        {cell c kind energy class hidden table rise_power}
        {cell c kind leakage class leakage table {leakage_power A&!EN}}
        {cell c kind time class combinational table cell_rise}
    } {histogram::class_of $row}
} -result {{output rise} {output fall} enable hidden leakage {}}

test held-5.5 {an energy row of an unknown table fails} -body {
    histogram::class_of {cell c kind energy class combinational table switching_power}
} -returnCodes error -result {c: cannot place the energy row of table 'switching_power' in a class}

test held-5.6 {the plot says that it is generated, and by what} -body {
    set text [histogram::svg "leakage & more" [histogram::counts {0.1}] "bin/accrue check energy --corner tt_025C_1v80" "commit abc"]
    list [lindex [split $text \n] 1] [string match {*leakage &amp; more*} $text]
} -result {{<!-- generated by bin/accrue check energy - -corner tt_025C_1v80 on commit abc -->} 1}

# LEAKAGE IN THE ENERGY CHECK
test held-6.1 {the leakage bound is 5 % or 0.05 pW, whichever is worse} -body {
    list [format %.4g [check_energy::leakage_bound 10e-12]] [format %.4g [check_energy::leakage_bound 0.5e-12]] \
         [format %.4g [check_energy::leakage_bound -10e-12]]
} -result {5e-13 5e-14 5e-13}

test held-6.2 {a when string selects one setting of the inputs} -body {
    set data {name x pins {A {direction input} EN {direction input} Z {direction output three_state !EN function A}}}
    list [check_energy::state_levels $data A&!EN] [check_energy::state_levels $data !EN&!A]
} -result {{A 1 EN 0} {A 0 EN 0}}

test held-6.3 {a when string that leaves a pin open fails} -body {
    check_energy::state_levels {name x pins {A {direction input} EN {direction input}}} !EN
} -returnCodes error -result {x: the leakage state '!EN' selects 2 settings of A EN}

test held-6.4 {a disabled state runs Z low and high, a driven one Z at its function} -body {
    set data {name x pins {A {direction input} EN {direction input} Z {direction output three_state !EN function A}}
              leakage {{when A&EN power 1} {when A&!EN power 2}}}
    lassign [check_energy::leakage_points $data] output points
    list $output [lmap point $points {list [dict get $point when] [dict get $point z] [dict get $point held]}]
} -result {Z {{A&EN 1 0} {A&!EN 0 1} {A&!EN 1 1}}}

cleanupTests
