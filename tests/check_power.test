source [file join [file dirname [file normalize [info script]]] common.tcl]

# HAND-WORKED CASE
# bufh: input 2 fF, tables on 0.1 and 0.3 ns by 1 and 11 fF, all corners different.
set table_index {index_1 {0.1e-9 0.3e-9} index_2 {1e-15 11e-15}}
set bufh [dict create name bufh area 1.0 cell_leakage_power 2e-9 pg_pins {} hidden {} \
    pins {A {direction input capacitance 2e-15} Y {direction output function A}} \
    leakage {{when !A power 1e-9} {when A power 3e-9}} \
    timing [list [dict create pin Y related A sense positive_unate type combinational \
        rise_transition [dict merge $table_index {values {{0.1e-9 0.3e-9} {0.2e-9 0.5e-9}}}] \
        fall_transition [dict merge $table_index {values {{0.1e-9 0.2e-9} {0.3e-9 0.4e-9}}}]]] \
    power [list [dict create pin Y related A when {} \
        rise_power [dict merge $table_index {values {{1e-15 3e-15} {2e-15 6e-15}}}] \
        fall_power [dict merge $table_index {values {{0.5e-15 1.5e-15} {1e-15 4e-15}}}]]]]

proc two_instance_sum {} {
    global bufh
    set netlist [check_power::read_netlist [accrue::path tests cases power_two.v] power_two]
    set stimulus [check_power::read_stimulus [accrue::path tests cases power_two_stimulus.txt]]
    return [dict get [check_power::hand_sum $netlist [dict create bufh $bufh] $stimulus once 1.8] instances]
}

# a = 0110 in 10 ns slots: one rise and one fall in 40 ns.
# u1 sees 0.2 ns and drives u2's 2 fF: rise 1.8 fJ, fall 0.95 fJ, switching
# 2 x 0.5 x 2 fF x 1.8^2 = 6.48 fJ, leakage 20 ns at 3 nW and 20 ns at 1 nW = 0.08 fJ,
# so 9.31 fJ in 40 ns is 232.75 nW, of which 68.75 nW is internal.
test check_power-1.1 {the hand sum of the driving buffer matches the hand calculation} -body {
    set u1 [dict get [two_instance_sum] u1]
    list [format %.6g [dict get $u1 total]] [format %.6g [dict get $u1 internal]] \
        [format %.6g [dict get $u1 switching]] [format %.6g [dict get $u1 leakage]]
} -result {2.3275e-07 6.875e-08 1.62e-07 2e-09}

# u2 sees u1's transitions at 0.2 ns and 2 fF (0.175 ns rising, 0.21 ns falling)
# and drives 5 fF: rise 2.475 fJ, fall 1.615 fJ, switching 16.2 fJ, leakage 0.08 fJ,
# so 20.37 fJ in 40 ns is 509.25 nW.
test check_power-1.2 {the hand sum of the loaded buffer uses the driver's transitions} -body {
    set u2 [dict get [two_instance_sum] u2]
    list [format %.6g [dict get $u2 total]] [format %.6g [dict get $u2 internal]]
} -result {5.0925e-07 1.0225e-07}

test check_power-1.3 {the event counts follow the pattern, wrap edge included} -body {
    dict get [two_instance_sum] u2 counts
} -result {{A-Y rise} 1 {A-Y fall} 1}

# LIMIT AND WORST
test check_power-2.1 {an error just inside the limit passes and one just past it misses} -body {
    set judged [check_power::judge {
        {label inside hand 1.0 sta 1.00499}
        {label past hand 1.0 sta 0.99499}
    } 0.005]
    list [dict get $judged misses] [lmap row [dict get $judged rows] {dict get $row pass}]
} -result {past {1 0}}

test check_power-2.2 {the worst row is picked in either order} -body {
    set small {label small hand 1.0 sta 1.001}
    set large {label large hand 1.0 sta 0.98}
    list [dict get [check_power::judge [list $small $large] 0.005] worst_label] \
        [dict get [check_power::judge [list $large $small] 0.005] worst_label]
} -result {large large}

test check_power-2.3 {a hand sum of zero fails} -body {
    check_power::judge {{label nil hand 0 sta 1e-6}} 0.005
} -returnCodes error -result {hand sum of nil is 0 W}

# REPORT SECTIONS
set good_report {
 1.0e-06 2.0e-06 1.0e-12 3.000001e-06 u1
 1.0e-06 1.0e-06 1.0e-12 2.000001e-06 u2
Total                1.0e-06 3.0e-06 2.0e-12 5.000002e-06 100.0%
accrue_end
}

test check_power-3.1 {a full report is read} -body {
    set parsed [check_power::parse_report $good_report {u1 u2} sta.log]
    list [dict get $parsed instances u2 total] [dict get $parsed total total]
} -result {2.000001e-06 5.000002e-06}

test check_power-3.2 {a report without its Total line fails} -body {
    check_power::parse_report [regsub -line {^Total.*$} $good_report {}] {u1 u2} sta.log
} -returnCodes error -result {sta.log: report_power printed no Total line}

test check_power-3.3 {a report without an instance fails} -body {
    check_power::parse_report [regsub -line {^.* u2$} $good_report {}] {u1 u2} sta.log
} -returnCodes error -result {sta.log: report_power printed no line for u2}

test check_power-3.4 {a report cut short fails} -body {
    check_power::parse_report [string map {accrue_end {}} $good_report] {u1 u2} sta.log
} -returnCodes error -result {sta.log: the OpenSTA report has no end line (sta stopped early)}

test check_power-3.5 {an OpenSTA warning fails} -body {
    check_power::parse_report "Warning: power_top.v line 3, module bufh not found.\n$good_report" {u1 u2} sta.log
} -returnCodes error -result {sta.log:1: Warning: power_top.v line 3, module bufh not found.}

# STIMULUS
test check_power-4.1 {a garbled waveform fails with its line} -body {
    check_power::read_stimulus [accrue::path tests cases power_garbled_stimulus.txt]
} -returnCodes error -match glob -result {*power_garbled_stimulus.txt:5: expected PORT OFFSET LEVELS, got 'a 0.0 01x0'}

test check_power-4.2 {a stimulus with no waveform for an input fails} -body {
    set netlist [check_power::read_netlist [accrue::path tests cases power_top.v] power_top]
    set stimulus [check_power::read_stimulus [accrue::path tests cases power_two_stimulus.txt]]
    set cells [dict create]
    foreach cell {accrue_sample_mim sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_2 accrue_bitcap_buf} {
        dict set cells $cell [liberty::cell [liberty::read [accrue::path lib accrue_tt_025C_1v80.lib]] $cell]
    }
    check_power::hand_sum $netlist $cells $stimulus once 1.8
} -returnCodes error -result {the stimulus gives no waveform for the input en}

# THREE-STATE EVENTS
# A rises with EN high and drives Z, falls with EN low and leaves Z held high,
# and EN rising then drives Z low.
test check_power-5.1 {a held three-state output moves only on an enable onto the other level} -body {
    set netlist [dict create inputs {a en} outputs z instances {{u1 accrue_sample_mim {A a EN en Z z}}}]
    set cells [dict create accrue_sample_mim [liberty::cell [liberty::read [accrue::path lib accrue_tt_025C_1v80.lib]] accrue_sample_mim]]
    set run [check_power::simulate $netlist $cells {a {0.0 {0 1 1 0}} en {0.5 {1 0 0 1}}} 1e-9]
    lmap event [dict get $run events] {
        expr {[dict get $event cause] eq "" ? [continue] : "[dict get $event cause]-[dict get $event pin] [dict get $event edge]"}
    }
} -result {{A-Z rise} {EN-Z fall}}

cleanupTests
