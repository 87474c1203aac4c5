source [file join [file dirname [info script]] common.tcl]

# The checks below judge their own cases, not the project's listed misses.
set config::pending_file [file join [tcltest::temporaryDirectory] pending_empty_[pid]]
close [open $config::pending_file w]

set run::jobs 2
set run::quiet 1
set corner [config::corner tt_025C_1v80]
set grid [caps::steps 0 1.8]
set showmod [util::read_file [accrue::path tests cases showmod_nfet.txt]]

# 2 + 3x - x^2 + x^3/2 rises over 0 to 1.8 V, so every table value differs.
proc cubic {x} {
    return [expr {2 + 3 * $x - $x ** 2 + 0.5 * $x ** 3}]
}

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc hold_levels {{changes {}} {base 1500.0}} {
    set levels [dict create]
    foreach level [caps::steps 0.3 1.5] {
        dict set levels $level $base
    }
    return [dict merge $levels $changes]
}

proc playback_rows {{changes {}}} {
    set rows {}
    foreach bias [dict get [caps::class pfet_gate] cv_unseen] {
        set ideal 500.0
        if {[dict exists $changes $bias]} {
            set ideal [dict get $changes $bias]
        }
        lappend rows [dict create bias $bias table $ideal device 500.0 ideal $ideal re_im 1e-5]
    }
    return $rows
}

proc sample_curve {device factor} {
    return [dict create device $device side 10 biases $::grid c [lmap bias $::grid {expr {$factor * [cubic $bias]}}] \
        re_im [lrepeat 19 1e-5] thickness [expr {$factor == 100.0 ? 4.148e-9 : 4.23e-9}] permittivity 3.9 \
        thickness_name toxe permittivity_name epsrox]
}

proc sample_result {args} {
    set options [dict merge {levels {} base 1500.0 nfet {} pfet {}} $args]
    set plate [dict create class cap_mim_m3_1 device sky130_fd_pr__cap_mim_m3_1 side 27.23612788 judged 1 \
        levels [hold_levels [dict get $options levels] [dict get $options base]] re_im [hold_levels]]
    set example [dict create class pfet_gate device sky130_fd_pr__pfet_01v8 side 13.8 judged 0 \
        levels [hold_levels {0.3 1300.0 1.5 1600.0}] re_im [hold_levels]]
    return [dict create corner tt_025C_1v80 temp 25 vdd 1.8 simulator ngspice-45 \
        command "tclsh tests/cv.test" commit "commit 0000000" \
        curves [dict create nfet_gate [sample_curve sky130_fd_pr__nfet_01v8 100.0] \
            pfet_gate [sample_curve sky130_fd_pr__pfet_01v8 110.0]] \
        rows [dict remove $sky130::hold plates] \
        titles [dict map {name entry} [dict get $sky130::hold plates] {dict get $entry title}] \
        sizing [dict create \
            cap_mim_m3_1 [dict create class cap_mim_m3_1 bias 0 sides {1 2 5 10 20 30} values {2.645 9.245 53.045 206.045 812.045 1818.045} \
                area 2.0 edge 0.6 const 0.045 residuals {0 0 0 0 0 0} side 27.23612788] \
            pfet_gate [dict create class pfet_gate bias 0.9 sides {1 2 5 10 15 20} values {8 32 200 797 1792 3185} \
                area 7.95 edge 0.17 const -0.26 residuals {0.1 -0.3 0.2 0.0 -0.1 0.0} side 13.72]] \
        hold [dict create mim $plate pfet [dict replace $example side 13.72] example $example] \
        playback [dict create nfet_gate [playback_rows [dict get $options nfet]] \
            pfet_gate [playback_rows [dict get $options pfet]]]]
}

# The raw output of a C-V deck and of a hold-plate deck, as ngspice's runs give them
proc raw_curve {curve} {
    set raw [dict create thickness [dict get $curve thickness] permittivity [dict get $curve permittivity]]
    set index 0
    foreach value [dict get $curve c] {
        incr index
        dict set raw p${index}_c [expr {$value * 1e-15}]
        dict set raw p${index}_re_im 1e-5
    }
    return $raw
}

proc raw_levels {levels} {
    set raw [dict create]
    set index 0
    dict for {level value} $levels {
        incr index
        dict set raw p${index}_c [expr {$value * 1e-15}]
        dict set raw p${index}_re_im 1e-5
    }
    return $raw
}

proc write_results {result} {
    set channel [file tempfile path]
    puts $channel $result
    close $channel
    return $path
}

# OXIDE
test cv-1.1 {Cox*A of a 10 um gate from toxe 4.148 nm matches eps0*3.9/toxe*A} -body {
    set by_hand [expr {8.8541878128e-12 * 3.9 / 4.148e-9 * 100e-12 * 1e15}]
    set cox [cv::oxide_capacitance 4.148e-9 3.9]
    list [close_to [expr {$cox * 100}] $by_hand 1e-9] [format %.2f $by_hand] [format %.4f $cox]
} -result {1 832.48 8.3248}

test cv-1.2 {the plateau share is C at 1.8 V over Cox*A} -body {
    set curve [dict create thickness 4.148e-9 permittivity 3.9 side 10 c {220.419 787.797}]
    set oxide [cv::oxide $curve]
    format %.4f [expr {100 * [dict get $oxide share]}]
} -result 94.6324

test cv-1.3 {epsrox enters the numerator and toxe the denominator} -body {
    list [format %.4f [cv::oxide_capacitance 4.148e-9 7.8]] [format %.4f [cv::oxide_capacitance 8.296e-9 3.9]]
} -result {16.6496 4.1624}

# SHOWMOD
test cv-2.1 {the captured showmod text gives the bound model, toxe and epsrox} -body {
    cv::parse_showmod $showmod showmod_nfet.txt {toxe epsrox}
} -result {model xcap:nshort_model.1 toxe 4.148e-9 epsrox 3.9}

test cv-2.2 {a garbled toxe fails} -body {
    cv::parse_showmod [string map {4.148e-09 4.148e-0g} $showmod] showmod_nfet.txt {toxe epsrox}
} -returnCodes error -result {showmod_nfet.txt: showmod toxe '4.148e-0g' is not a positive number}

test cv-2.3 {a showmod block without toxe fails} -body {
    cv::parse_showmod [regsub -line {^\s*toxe.*$} $showmod {}] showmod_nfet.txt {toxe epsrox}
} -returnCodes error -result {showmod_nfet.txt: showmod printed 0 lines for toxe, not one}

test cv-2.4 {a log without a showmod block fails} -body {
    cv::parse_showmod "p19_c = 7.877969633545e-13\n" out.log {toxe epsrox}
} -returnCodes error -result {out.log: expected one showmod model block, found 0}

# GATE SIDES
test cv-3.1 {the C-V gate and the hold plates are checked against the kit's bins} -body {
    set corner [config::corner tt_025C_1v80]
    lmap gate_side {10 13.8 20.5} {
        expr {[catch {caps::check_sides pfet_gate [list $gate_side] $corner} message] ? "refused" : "ok"}
    }
} -result {ok ok refused}

# HOLD PLATE ARITHMETIC
test cv-4.1 {variation picks the largest and smallest in both orders} -body {
    set rising [cv::variation {0.3 1000.0 0.9 1005.0 1.5 1010.0} 0.9]
    set falling [cv::variation {0.3 1010.0 0.9 1005.0 1.5 1000.0} 0.9]
    list [dict get $rising largest] [dict get $rising smallest] [format %.6f [dict get $rising variation]] \
        [dict get $falling largest] [dict get $falling smallest] [format %.6f [dict get $falling variation]]
} -result {1010.0 1000.0 0.009950 1010.0 1000.0 0.009950}

test cv-4.2 {variation holds at 0.99 % and misses at 1.01 %} -body {
    lmap top {1009.9 1010.1} {
        cv::variation_passes [dict get [cv::variation [list 0.3 1000.0 0.9 1000.0 1.5 $top] 0.9] variation] 0.01
    }
} -result {1 0}

test cv-4.3 {the hold value holds at 2.99 % and misses at 3.01 %, both ways} -body {
    lmap percent {2.99 -2.99 3.01 -3.01} {
        cv::hold_passes [cv::hold_error [expr {1500.0 * (1 + $percent / 100)}] 1500.0] 0.03
    }
} -result {1 1 0 0}

test cv-4.4 {a hand variation: (1560 - 700) / 1497 fF} -body {
    set figures [cv::variation {0.3 700.0 0.9 1497.0 1.5 1560.0} 0.9]
    format %.2f [expr {100 * [dict get $figures variation]}]
} -result 57.45

test cv-4.5 {a table without the reference bias fails} -body {
    cv::variation {0.3 1000.0 1.5 1010.0} 0.9
} -returnCodes error -result {no C at the reference bias 0.9 V}

test cv-4.6 {a garbled hold value fails} -body {
    cv::variation {0.3 1000.0 0.9 1o05.0 1.5 1010.0} 0.9
} -returnCodes error -result {C at 0.9 V: '1o05.0' is not a number}

test cv-4.7 {the playback error holds at 0.099 % and misses at 0.101 %, both ways} -body {
    lmap percent {0.099 -0.099 0.101 -0.101} {
        cv::playback_passes [cv::playback_error [expr {500.0 * (1 + $percent / 100)}] 500.0]
    }
} -result {1 1 0 0}

test cv-4.8 {the playback error is the ideal element less the device, over the device} -body {
    format %.4f [expr {100 * [cv::playback_error 1001.0 1000.0]}]
} -result 0.1000

# INTERPOLATION
test cv-5.1 {the spline returns a cubic table exactly off the grid and in the last interval} -body {
    set table [cv::spline $grid [lmap bias $grid {cubic $bias}]]
    lmap bias {0.45 1.75 0.05 1.3} {
        close_to [cv::spline_value $table $bias] [cubic $bias] 1e-12
    }
} -result {1 1 1 1}

test cv-5.2 {the off-grid values are the hand values of the cubic, not the chords} -body {
    set table [cv::spline $grid [lmap bias $grid {cubic $bias}]]
    list [format %.7f [cv::spline_value $table 0.45]] [format %.7f [cv::spline_value $table 1.75]]
} -result {3.1930625 6.8671875}

test cv-5.3 {uneven steps keep the cubic exact} -body {
    set biases {0 0.1 0.25 0.3 0.7 1.1 1.8}
    set table [cv::spline $biases [lmap bias $biases {cubic $bias}]]
    close_to [cv::spline_value $table 1.6] [cubic 1.6] 1e-12
} -result 1

test cv-5.4 {grid points return their table values} -body {
    set values {220.4 228.9 266.0 346.1 460.0 571.5}
    set table [cv::spline {0 0.1 0.2 0.3 0.4 0.5} $values]
    lmap bias {0 0.3 0.5} {format %.4f [cv::spline_value $table $bias]}
} -result {220.4000 346.1000 571.5000}

test cv-5.5 {a garbled table value fails} -body {
    cv::spline {0 0.1 0.2 0.3} {220.4 22B.9 266.0 346.1}
} -returnCodes error -result {C-V table value: '22B.9' is not a number}

test cv-5.6 {biases out of order fail} -body {
    cv::spline {0 0.2 0.1 0.3} {220.4 228.9 266.0 346.1}
} -returnCodes error -result {C-V table: bias 0.1 does not follow 0.2}

test cv-5.7 {a short or uneven table fails} -body {
    list [catch {cv::spline {0 0.1 0.2} {1 2 3}} first] $first [catch {cv::spline {0 0.1 0.2 0.3} {1 2 3}} second] $second
} -result {1 {C-V table: a cubic needs at least four points, got 3} 1 {C-V table: 4 biases against 3 values}}

test cv-5.8 {the spline is never extrapolated} -body {
    set table [cv::spline $grid [lmap bias $grid {cubic $bias}]]
    cv::spline_value $table 1.85
} -returnCodes error -result {C-V table: bias 1.85 V lies outside 0 to 1.8 V}

# DECKS
test cv-6.1 {the C-V deck sweeps 19 biases on the gate with the showmod line} -body {
    set text [dict get [cv::cv_deck pfet_gate $corner] text]
    list [regexp -all -line {^alterparam bias = } $text] [regexp -line {^alterparam bias = 1\.8$} $text] \
        [regexp -line {^Xcap 0 gate 0 0 sky130_fd_pr__pfet_01v8 } $text] \
        [regexp -line {^showmod m\.xcap\.msky130_fd_pr__pfet_01v8 : toxe epsrox$} $text]
} -result {19 1 1 1}

test cv-6.2 {hold plates have the top port on the driven node} -body {
    list [caps::instance cap_mim_m3_1 Xplate top] [caps::instance pfet_gate Xplate top]
} -result {{Xplate top 0 sky130_fd_pr__cap_mim_m3_1 w='side' l='side'} {Xplate 0 top 0 0 sky130_fd_pr__pfet_01v8 w='side' l='side'}}

# CHECK
test cv-7.1 {the check passes a plate and tables inside every limit} -setup {
    set path [write_results [sample_result]]
} -body {
    cv::check $corner $path
} -cleanup {
    file delete $path
} -match glob -output {hold plate mim at 0.9 V*pass*playback pfet_gate at 1.75 V*pass*} -result 18

test cv-7.2 {the check names every miss: plate value, variation and one playback bias} -setup {
    set path [write_results [sample_result base 1454.85 levels {1.5 1469.5} pfet {0.35 500.51}]]
} -body {
    cv::check $corner $path
} -cleanup {
    file delete $path
} -match glob -output {*MISS*} -returnCodes error \
    -result {C-V check at tt_025C_1v80: hold plate mim 1454.8500 fF is -3.010 % from 1500.0 fF (limit 3 %); hold plate mim varies 1.0070 % over 0.3 to 1.5 V (limit 1 %); pfet_gate playback at 0.35 V misses by +0.1020 % (limit 0.1 %)}

test cv-7.2b {a playback miss with a pending row is listed, and the plate misses still fail} -setup {
    set path [write_results [sample_result base 1454.85 pfet {0.35 500.51}]]
    set saved $config::pending_file
    set config::pending_file [file join [tcltest::temporaryDirectory] pending_cv_[pid]]
    util::write_file $config::pending_file "miss:caps:cv_playback:pfet_gate/0.35V  misses by +0.10 %\n"
} -body {
    cv::check $corner $path
} -cleanup {
    file delete $path $config::pending_file
    set config::pending_file $saved
} -match glob -output {*listed miss: pfet_gate playback at 0.35 V misses by +0.1020 % (limit 0.1 %) (listed as miss:caps:cv_playback:pfet_gate/0.35V)*} \
    -returnCodes error -result {C-V check at tt_025C_1v80: hold plate mim 1454.8500 fF is -3.010 % from 1500.0 fF (limit 3 %)}

test cv-7.3 {a variation just past 1 % fails, with the largest level first or last} -setup {
    set first [write_results [sample_result levels {0.3 1515.2 1.5 1500.0}]]
    set last [write_results [sample_result levels {0.3 1500.0 1.5 1515.2}]]
} -body {
    lmap path [list $first $last] {
        catch {cv::check $corner $path} message
        set message
    }
} -cleanup {
    file delete $first $last
} -match glob -output {*MISS*} -result {{*varies 1.0133 %*} {*varies 1.0133 %*}}

test cv-7.4 {a missing results file fails} -body {
    cv::check $corner [file join [tcltest::temporaryDirectory] nosuch.cv.txt]
} -returnCodes error -match glob -result {no C-V results */nosuch.cv.txt: run 'accrue caps' first}

test cv-7.5 {garbled results fail} -setup {
    set plain [write_results "corner tt_025C_1v80 hold \{mim"]
    set result [sample_result]
    dict set result hold mim levels 0.7 15oo.0
    set value [write_results $result]
    set result [sample_result]
    dict set result playback nfet_gate [lrange [dict get $result playback nfet_gate] 0 end-1]
    set short [write_results $result]
} -body {
    lmap path [list $plain $value $short] {
        catch {cv::check $corner $path} message
        string range $message [string length $path] end
    }
} -cleanup {
    file delete $plain $value $short
} -result {{: garbled C-V results} {: garbled C-V results (no number for the hold plate mim at 0.7 V)} {: garbled C-V results (no nfet_gate playback at 1.75 V)}}

# REPORT AND PLOT
test cv-8.1 {the report holds its three sections and the plot link, and the adapter's section the Example 3 comparison} -body {
    set result [sample_result]
    set lines [cv::report_lines $result]
    set extra [dict create warm_cv [raw_curve [sample_curve sky130_fd_pr__nfet_01v8 100.0]] \
        warm_example [raw_levels [hold_levels {0.3 1311.8 1.5 1592.5} 1516.0]]]
    set own [sky130::mos_lines [dict create corner tt_025C_1v80 extra $extra] $result]
    list [lsearch -all -inline -glob $lines {## *}] \
        [llength [lsearch -all -glob $lines {!\[C-V curves at tt_025C_1v80\](cv_tt_025C_1v80.svg)}]] \
        [lsearch -all -inline -glob $own {| C at 0.9 V | *}] \
        [llength [lsearch -all -glob $own {At 27 °C both Example 3 figures agree*}]] \
        [llength [lsearch -all -glob $own {The documents' capacitances do not reproduce*}]]
} -result {{{## MOS C-V} {## Hold plates} {## C-V playback}} 1 {{| C at 0.9 V | 1500.00 fF | 1516.00 fF | 1516 fF | -1.055 % | +0.000 % |}} 1 1}

test cv-8.2 {a documents' figure holds within one unit of its last printed digit, both ways} -body {
    list [sky130::within_last_digit 220.71815 220.7182] [sky130::within_last_digit 220.71831 220.7182] \
        [sky130::within_last_digit 220.71809 220.7182] [sky130::within_last_digit 18.53 18.52] \
        [sky130::within_last_digit 18.5301 18.52] [sky130::within_last_digit 1514.9 1516]
} -result {1 0 0 1 0 0}

test cv-8.3 {the plot is SVG with its generator in a comment, two curves and two Cox*A lines} -setup {
    set path [file join [tcltest::temporaryDirectory] cv_test.svg]
} -body {
    set text [util::read_file [cv::write_svg [sample_result] $path]]
    list [regexp {^<\?xml[^\n]*\n<!-- Generated by tclsh tests/cv.test through cv::build} $text] \
        [regexp -all {<polyline } $text] [regexp -all {stroke-dasharray} $text] [regexp -all {<circle } $text] \
        [string match *</svg>\n $text]
} -cleanup {
    file delete $path
} -result {1 2 4 38 1}

# NGSPICE
# A private cache makes the decks run in ngspice. The MIM plate is 2*(s + 0.15)^2 fF
# in the combined models, and the ideal capacitor's value is set by the table.
test cv-9.1 {real runs: the nfet C-V with its toxe, the MIM hold plate and an ideal element} -setup {
    set cache [file join [accrue::path build] test-cv-cache-[pid]]
    set ::env(ACCRUE_CACHE) $cache
} -body {
    set table_curve [dict create biases $grid c [lmap bias $grid {expr {100.0 * [cubic $bias]}}]]
    set decks [list [cv::cv_deck nfet_gate $corner] \
        [cv::hold_deck mim cap_mim_m3_1 10 $corner] \
        [cv::playback_deck nfet_gate $corner $table_curve]]
    lassign [run::decks $decks] cv_result hold_result playback_result
    set curve [cv::curve nfet_gate $cv_result]
    set plate [cv::hold_plate mim cap_mim_m3_1 10 1 $corner $hold_result]
    set rows [cv::playback_rows nfet_gate $table_curve $playback_result]
    set ideal_errors [lmap row $rows {expr {abs([dict get $row ideal] / (100.0 * [cubic [dict get $row bias]]) - 1)}}]
    list [dict get $curve thickness] [dict get $curve permittivity] \
        [format %.2f [expr {[lindex [dict get $curve c] end] / [lindex [dict get $curve c] 0]}]] \
        [format %.1f [expr {100 * [dict get [cv::oxide $curve] share]}]] \
        [format %.3f [dict get $plate levels 0.9]] [format %.3f [dict get [cv::variation [dict get $plate levels] 0.9] variation]] \
        [expr {[tcl::mathfunc::max {*}$ideal_errors] < 1e-8}]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $cache
} -result {4.148e-9 3.9 3.57 94.6 206.045 0.000 1}

cleanupTests
