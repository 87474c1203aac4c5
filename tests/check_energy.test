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

test check_energy-1.2 {an index of one value has no interval} -body {
    check_energy::unseen_points {1} {1 2}
} -returnCodes error -match glob -result {an index needs two values*}

# WAVEFORMS
test check_energy-2.1 {the trapezoid rule over a ramp, cut inside a sample step} -body {
    set rows {{0 0} {1 1} {2 2} {3 3}}
    list [check_energy::integrate $rows 1 0 3] [check_energy::integrate $rows 1 0.5 2.5]
} -result {4.5 3.0}

test check_energy-2.2 {crossings in each direction, after a given time} -body {
    set rows {{0 0} {1 2} {2 0} {3 2}}
    list [check_energy::crossing $rows 1 1 rise 0] [check_energy::crossing $rows 1 1 fall 0] \
         [check_energy::crossing $rows 1 1 rise 1.5]
} -result {0.5 1.5 2.5}

test check_energy-2.3 {a crossing that never comes fails} -body {
    check_energy::crossing {{0 0} {1 0.2}} 1 1 rise 0
} -returnCodes error -match glob -result {no rise crossing*}

test check_energy-2.4 {a garbled waveform line fails with its line} -body {
    set path [file join [tcltest::temporaryDirectory] garbled.dat]
    set channel [open $path w]
    puts $channel "time v(a)\n0 0\n1 x1\n"
    close $channel
    check_energy::read_waveform $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*garbled.dat:3: 'x1' is not a number}

test check_energy-2.5 {a missing waveform fails} -body {
    check_energy::read_waveform [file join [tcltest::temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {cannot read*absent.dat}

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

# WHEN STRINGS
test check_energy-4.1 {when strings select the state} -body {
    list [check_energy::when_true "!A" {A 0}] [check_energy::when_true "!A" {A 1}] \
         [check_energy::when_true "A & !EN" {A 1 EN 0}] [check_energy::when_true "(A | B) & !C" {A 0 B 1 C 1}]
} -result {1 0 1 0}

test check_energy-4.2 {a when string naming an unknown pin or garbled fails} -body {
    list [catch {check_energy::when_true "!Q" {A 0}}] [catch {check_energy::when_true "A && B" {A 1 B 1}}] \
         [catch {check_energy::when_true "" {A 1}}]
} -result {1 1 1}

test check_energy-4.3 {exactly one leakage state must match} -body {
    set states [list [dict create when "!A" power 5e-12] [dict create when "A" power 3e-12]]
    list [check_energy::leakage_for $states {A 0}] [check_energy::leakage_for $states {A 1}] \
         [catch {check_energy::leakage_for [list [dict create when "A" power 1] [dict create when "A" power 2]] {A 1}}] \
         [catch {check_energy::leakage_for [list [dict create when "A" power 1]] {A 0}}]
} -result {5e-12 3e-12 1 1}

cleanupTests
