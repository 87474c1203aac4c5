package require tcltest
namespace import ::tcltest::*
configure -verbose e
source -encoding utf-8 [file join [file dirname [file dirname [file normalize [info script]]]] tcl accrue.tcl]
source [file join [file dirname [info script]] common.tcl]

set run::jobs 2
set run::quiet 1
file mkdir [accrue::path build test check_path]
configure -tmpdir [accrue::path build test check_path]
set corner [config::corner tt_025C_1v80]
set liberty [accrue::path build lib tt_025C_1v80 accrue_tt_025C_1v80.lib]

proc rows {args} {
    return [lmap {label simulated timed} $args {dict create label $label simulated $simulated timed $timed}]
}

proc summary {judged} {
    return [list [dict get $judged misses] [dict get $judged worst_label] [format %+.4f [dict get $judged worst_error]]]
}

# JUDGEMENT
test check_path-1.1 {an error just past 10 % fails in both directions} -body {
    list [summary [check_path::judge [rows slow 1.0e-9 1.1001e-9] 0.10]] \
        [summary [check_path::judge [rows fast 1.0e-9 0.8999e-9] 0.10]]
} -result {{slow slow +0.1001} {fast fast -0.1001}}

test check_path-1.2 {an error just inside 10 % passes in both directions} -body {
    summary [check_path::judge [rows slow 1.0e-9 1.0999e-9 fast 1.0e-9 0.9001e-9] 0.10]
} -result {{} slow +0.0999}

test check_path-1.3 {the worst of unequal errors is picked in either order} -body {
    list [summary [check_path::judge [rows small 2.0e-10 2.06e-10 large 2.0e-10 1.86e-10] 0.10]] \
        [summary [check_path::judge [rows large 2.0e-10 1.86e-10 small 2.0e-10 2.06e-10] 0.10]]
} -result {{{} large -0.0700} {{} large -0.0700}}

test check_path-1.4 {only the paths past the bound are listed as misses} -body {
    summary [check_path::judge [rows c1_rise 1.0e-10 1.2e-10 c1_fall 1.0e-10 1.05e-10 c2_rise 1.0e-10 0.85e-10] 0.10]
} -result {{c1_rise c2_rise} c1_rise +0.2000}

test check_path-1.5 {a zero ngspice delay fails} -body {
    check_path::judge [rows c1_rise 0.0 1.0e-10] 0.10
} -returnCodes error -result {ngspice delay 0 is not positive}

test check_path-1.6 {no paths at all fail} -body {
    check_path::judge {} 0.10
} -returnCodes error -result {no paths to judge}

# OPENSTA REPORT
set expect {c1_rise rise c1_fall fall}
set good "accrue_path c1_rise A ^ Y ^ 2.500000000e-10 0.000000000e+00
accrue_path c1_fall A v Y v 2.750000000e-10 1.000000000e-11
accrue_end
"

test check_path-2.1 {a whole report gives each path's delay} -body {
    dict map {label delay} [check_path::parse_sta $good $expect sta.log] {format %.4e $delay}
} -result {c1_rise 2.5000e-10 c1_fall 2.6500e-10}

test check_path-2.2 {an empty report fails} -body {
    check_path::parse_sta "" $expect sta.log
} -returnCodes error -result {sta.log: the OpenSTA report has no end line (sta stopped early)}

test check_path-2.3 {a report cut before its end line fails} -body {
    check_path::parse_sta [string map {accrue_end {}} $good] $expect sta.log
} -returnCodes error -result {sta.log: the OpenSTA report has no end line (sta stopped early)}

test check_path-2.4 {a garbled arrival fails} -body {
    check_path::parse_sta [string map {2.750000000e-10 2.75e-1O} $good] $expect sta.log
} -returnCodes error -result {sta.log:2: arrival of c1_fall: '2.75e-1O' is not a number}

test check_path-2.5 {a warning among the lines fails} -body {
    check_path::parse_sta "Warning: accrue.lib line 12, unknown attribute\n$good" $expect sta.log
} -returnCodes error -result {sta.log:1: unparsed line: Warning: accrue.lib line 12, unknown attribute}

test check_path-2.6 {a line with a field missing fails} -body {
    check_path::parse_sta [string map {" 1.000000000e-11" ""} $good] $expect sta.log
} -returnCodes error -result {sta.log:2: unparsed line: accrue_path c1_fall A v Y v 2.750000000e-10}

test check_path-2.7 {a missing path fails} -body {
    check_path::parse_sta [join [lrange [split $good \n] 1 end] \n] $expect sta.log
} -returnCodes error -result {sta.log: OpenSTA reported no path for c1_rise}

test check_path-2.8 {a repeated path fails} -body {
    check_path::parse_sta "[lindex [split $good \n] 0]\n$good" $expect sta.log
} -returnCodes error -result {sta.log:2: path c1_rise is reported twice}

test check_path-2.9 {a path on the wrong edge fails} -body {
    check_path::parse_sta [string map {"A v Y v" "A v Y ^"} $good] $expect sta.log
} -returnCodes error -result {sta.log:2: path c1_fall runs from A v to Y ^, not A v to Y v}

test check_path-2.10 {an end at another pin fails} -body {
    check_path::parse_sta [string map {"A ^ Y ^" "A ^ u1/X ^"} $good] $expect sta.log
} -returnCodes error -result {sta.log:1: path c1_rise runs from A ^ to u1/X ^, not A ^ to Y ^}

test check_path-2.11 {an arrival before the start fails} -body {
    check_path::parse_sta [string map {2.500000000e-10 -1.0e-12} $good] $expect sta.log
} -returnCodes error -result {sta.log:1: path c1_rise has a delay of -1e-12 s}

test check_path-2.12 {a line after the end line fails} -body {
    check_path::parse_sta "${good}Error: late\n" $expect sta.log
} -returnCodes error -result {sta.log:4: line after the end line: Error: late}

# RUNNING OPENSTA
test check_path-3.1 {a missing sta fails in a process with an empty PATH} -body {
    set script [makeFile [list source [accrue::path tcl accrue.tcl]]\n[list check_path::run_sta [accrue::path build path none.tcl]]\n no_sta.tcl]
    set status [catch {exec env PATH= [info nameofexecutable] $script} output]
    list $status [string match "*sta is not on the PATH*" $output]
} -cleanup {
    removeFile no_sta.tcl
} -result {1 1}

test check_path-3.2 {an sta script error fails with sta's message} -body {
    set script [makeFile "no_such_command\nputs accrue_end\n" sta_error.tcl]
    check_path::run_sta $script
} -cleanup {
    removeFile sta_error.tcl
} -returnCodes error -match glob -result {*sta exited with status 1: Error: *no_such_command*}

test check_path-3.4 {a missing Liberty fails before sta runs} -body {
    check_path::sta_delays [accrue::path build lib none.lib] $check_path::conditions [temporaryDirectory] [check_path::chain $corner]
} -returnCodes error -match glob -result {no Liberty */build/lib/none.lib}

# DECK
test check_path-3.5 {an instance follows the pin order of its .subckt line} -body {
    check_path::instance Xu1 ".subckt cell VGND A Y VPWR w=1\n.ends" {A in Y out}
} -result {Xu1 VGND in out VPWR cell}

test check_path-3.6 {a node on a pin that the subcircuit lacks fails} -body {
    check_path::instance Xu1 ".subckt cell A VGND VPWR Y\n.ends" {A in X out}
} -returnCodes error -result {Xu1: cell has no port X}

# LIBERTY QUERIES
set sample {library (sample) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  lu_table_template (del_1_2_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (c) {
    area : 1.0;
    pin (A) { direction : input; rise_capacitance : 0.002; capacitance : 0.0021; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (del_1_2_2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.1, 0.2", "0.3, 0.4"); }
      }
    }
  }
}
}

test check_path-4.1 {a pin takes its edge's capacitance, then its plain one} -body {
    set library [liberty::read [makeFile $sample sample.lib]]
    lmap value [list [check_path::pin_capacitance $library c A rise] [check_path::pin_capacitance $library c A fall] \
        [check_path::pin_capacitance $library c Y rise 0]] {format %.4g $value}
} -cleanup {
    removeFile sample.lib
} -result {2e-15 2.1e-15 0}

test check_path-4.2 {an output without capacitance fails where no default is given} -body {
    set library [liberty::read [makeFile $sample sample.lib]]
    check_path::pin_capacitance $library c Y rise
} -cleanup {
    removeFile sample.lib
} -returnCodes error -match glob -result {*sample.lib: c pin Y has no capacitance}

test check_path-4.3 {a template indexed the other way round fails} -body {
    set swapped [string map {variable_1 variable_2 variable_2 variable_1} $sample]
    check_path::check_templates [liberty::read [makeFile $swapped swapped.lib]] c Y
} -cleanup {
    removeFile swapped.lib
} -returnCodes error -match glob -result {*swapped.lib:18: c Y cell_rise indexes 'total_output_net_capacitance' and 'input_net_transition', not *}

test check_path-4.4 {a condition on a grid point fails} -body {
    check_path::off_grid 0.0700 {0.01 0.07 1.5} "input transition (ns)"
} -returnCodes error -result {input transition (ns) 0.07 lies on the grid point 0.07}

test check_path-4.5 {a condition between grid points passes} -body {
    check_path::off_grid 0.0701 {0.01 0.07 1.5} "input transition (ns)"
} -result {}

# THE CHAIN AT TT
test check_path-5.1 {every path at tt is within 10 % of ngspice} -body {
    set report [file join [temporaryDirectory] path_tt.md]
    set judged [check_path::run $corner $report "tclsh tests/all.tcl check_path.test"]
    list [dict get $judged misses] [llength [dict get $judged rows]] \
        [regexp -all -line {^\| c\d_(rise|fall) } [util::read_file $report]]
} -result {{} 6 6}

# The path delay from the tables alone: u1 at the input transition and the
# macro's A capacitance, then u2 at u1's output transition and the external load.
proc lookup {library cell pin kind transition load} {
    set table [liberty::table $library $cell $pin $kind -related A]
    return [table::interpolate [dict get $table index_1] [dict get $table index_2] [dict get $table values] $transition $load]
}

proc table_path_delay {library transition load edge} {
    set middle_load [expr {[check_path::pin_capacitance $library accrue_bitcap_buf A $edge]
                           + [check_path::pin_capacitance $library sky130_fd_sc_hd__buf_2 X $edge 0]}]
    set out_load [expr {$load + [check_path::pin_capacitance $library accrue_bitcap_buf Y $edge 0]}]
    set stage_1 [lookup $library sky130_fd_sc_hd__buf_2 X cell_$edge $transition $middle_load]
    set slew_1 [lookup $library sky130_fd_sc_hd__buf_2 X ${edge}_transition $transition $middle_load]
    set stage_2 [lookup $library accrue_bitcap_buf Y cell_$edge $slew_1 $out_load]
    return [expr {$stage_1 + $stage_2}]
}

test check_path-5.2 {OpenSTA's path delay is the sum of the two table lookups} -body {
    set library [liberty::read $liberty]
    set timed [check_path::sta_delays $liberty $check_path::conditions [accrue::path build path tt_025C_1v80] [check_path::chain $corner]]
    set misses {}
    foreach condition $check_path::conditions {
        lassign $condition label transition load
        foreach edge {rise fall} {
            set summed [expr {[table_path_delay $library $transition $load $edge] * 1e9}]
            set sta [expr {[dict get $timed ${label}_$edge] * 1e9}]
            if {abs($sta - $summed) > 0.01 * $summed} {
                lappend misses [format "%s_%s OpenSTA %.5f ns, tables %.5f ns" $label $edge $sta $summed]
            }
        }
    }
    set misses
} -result {}

# EVERY CORNER IN ONE SESSION
# The kit's own libraries of a fast and a slow corner, named in either order.
test check_path-9.1 {one OpenSTA session over two corners reports the slow corner's paths as the slower ones} -body {
    set fast [sky130::liberty ff_n40C_1v95]
    set slow [sky130::liberty ss_100C_1v60]
    set verilog [accrue::path tests cases corners_top.v]
    set results {}
    foreach libraries [list [dict create fast $fast slow $slow] [dict create slow $slow fast $fast]] {
        set delays [check_path::corners_delays $libraries $verilog corners_top $check_path::conditions \
            [file join [tcltest::temporaryDirectory] corners_sta]]
        set slower {}
        foreach condition $check_path::conditions {
            foreach edge {rise fall} {
                set label [lindex $condition 0]_$edge
                lappend slower [expr {[dict get $delays slow/$label] > 1.5 * [dict get $delays fast/$label]}]
            }
        }
        lappend results [lsort -unique $slower] [dict size $delays]
    }
    file delete -force [file join [tcltest::temporaryDirectory] corners_sta]
    set results
} -result {1 12 1 12}

test check_path-9.2 {a corner whose library is missing fails before OpenSTA runs} -body {
    check_path::corners_delays [dict create fast [sky130::liberty ff_n40C_1v95] slow /nonexistent/slow.lib] \
        [accrue::path tests cases corners_top.v] corners_top $check_path::conditions [tcltest::temporaryDirectory]
} -returnCodes error -result {no Liberty /nonexistent/slow.lib for corner slow}

cleanupTests
