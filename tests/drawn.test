source [file join [file dirname [info script]] common.tcl]

# A point of a random draw from the tt library (seed 20261221) that lay below the first
# load index and missed: inv_1, A to Y, at 0.284 ns and 0.1 fF. The reference is our own
# direct run of the kit's netlist (tests/cases/drawn_inv_1.sp, a straight ramp whose
# 20 to 80 % time is 0.284 ns, 50 % delays, a 0.1 ps step); the library's figures are
# OpenSTA's report_dcalc on the built library.
set corner [config::corner tt_025C_1v80]
set cell sky130_fd_sc_hd__inv_1
set slew 0.284e-9
set load 0.1e-15

proc drawn_reference {corner cell} {
    set vdd [dict get $corner vdd]
    set netlist [measure::netlist $cell]
    set deck [deck::make [dict create template tests/cases/drawn_inv_1.sp corner $corner \
        label "$cell [dict get $corner name] drawn point" netlist $netlist \
        fields [dict create instance [check_path::instance Xu1 $netlist {A A Y Y}] \
            half [util::fmt [expr {0.5 * $vdd}]] low [util::fmt [expr {0.2 * $vdd}]] high [util::fmt [expr {0.8 * $vdd}]]] \
        points [list [dict create label p1 params {}]]]]
    set result [lindex [run::decks [list $deck]] 0]
    set figures {}
    foreach name {delay_rise delay_fall slew_rise slew_fall} {
        dict set figures $name [dict get $result p1_$name]
    }
    return $figures
}

# The delay and slew of each output edge from report_dcalc's sections, whose headers
# read "A ^ -> Y v". A section without both lines, or a report without both, fails.
proc parse_dcalc {text source} {
    set figures {}
    set edge ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {^A ([\^v]) -> Y ([\^v])$} $line -> in out]} {
            set edge [expr {$out eq "^" ? "rise" : "fall"}]
            continue
        }
        if {[regexp {^(Delay|Slew) = (\S+)$} $line -> kind value]} {
            if {$edge eq ""} {
                error "$source:$line_number: $kind before any arc"
            }
            set name [string tolower $kind]_$edge
            if {[dict exists $figures $name]} {
                error "$source:$line_number: $name given twice"
            }
            dict set figures $name [expr {[util::number $value "$source:$line_number: $kind"] * 1e-9}]
        }
    }
    foreach name {delay_rise delay_fall slew_rise slew_fall} {
        if {![dict exists $figures $name]} {
            error "$source: report_dcalc gave no $name"
        }
    }
    return $figures
}

proc drawn_library {cell slew load} {
    set folder [file join [tcltest::temporaryDirectory] drawn_[pid]]
    file mkdir $folder
    set script [file join $folder dcalc.tcl]
    util::write_file $script [join [list \
        [list read_liberty [check_energy::built_library tt_025C_1v80]] \
        [list read_verilog [accrue::path tests cases drawn_top.v]] \
        "link_design drawn_top" \
        "set_input_transition [util::fmt [expr {$slew * 1e9}]] \[get_ports A\]" \
        "set_load [util::fmt [expr {$load * 1e12}]] \[get_ports Y\]" \
        "report_dcalc -from u1/A -to u1/Y -digits 6"] \n]\n
    set text [check_path::run_sta $script]
    file delete -force $folder
    return [parse_dcalc $text "report_dcalc of $cell"]
}

set reference [drawn_reference $corner $cell]
set library [drawn_library $cell $slew $load]

proc drawn_judge {name} {
    global reference library
    set ours [dict get $library $name]
    set direct [dict get $reference $name]
    set bound [expr {max(0.05 * abs($direct), 2e-12)}]
    set error [expr {$ours - $direct}]
    puts [format "drawn %s: library %.3f ps, direct run %.3f ps, error %+.3f ps (%+.2f %%), bound %.3f ps" \
        $name [expr {$ours * 1e12}] [expr {$direct * 1e12}] [expr {$error * 1e12}] \
        [expr {100 * $error / $direct}] [expr {$bound * 1e12}]]
    return [expr {abs($error) <= $bound}]
}

foreach {case name} {1 delay_rise 2 delay_fall 3 slew_rise 4 slew_fall} {
    test drawn-1.$case "inv_1 at 0.284 ns and 0.1 fF: $name within 5 % or 2 ps of the direct run" -body {
        drawn_judge $name
    } -result 1
}

test drawn-2.1 {a report_dcalc section without its slew, or a garbled value, fails} -body {
    set good "A ^ -> Y v\nDelay = 0.011385\nSlew = 0.030631\nA v -> Y ^\nDelay = 0.074491\nSlew = 0.040862\n"
    set figures [parse_dcalc $good test]
    list [format %.6g [dict get $figures delay_fall]] [format %.6g [dict get $figures slew_rise]] \
        [catch {parse_dcalc [string map {"Slew = 0.040862" ""} $good] test} one] $one \
        [catch {parse_dcalc [string map {0.074491 fast} $good] test} two] $two
} -result {1.1385e-11 4.0862e-11 1 {test: report_dcalc gave no slew_rise} 1 {test:5: Delay: 'fast' is not a number}}

test drawn-3.1 {every load index of the built library starts at the bare output: 0 pF on a two-state output, C_Z on a three-state one} -body {
    set library [liberty::read [check_energy::built_library tt_025C_1v80]]
    set tables 0
    set wrong {}
    foreach cell [liberty::cells $library] {
        set data [liberty::cell $library $cell]
        foreach group [concat [dict get $data timing] [dict get $data power]] {
            set attributes [dict get $data pins [dict get $group pin]]
            set bare [expr {[dict exists $attributes three_state] ? [dict get $attributes capacitance] : 0.0}]
            foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                if {![dict exists $group $kind index_2]} {
                    continue
                }
                incr tables
                set first [lindex [dict get $group $kind index_2] 0]
                if {abs($first - $bare) > 1e-21} {
                    lappend wrong "$cell [dict get $group related]-[dict get $group pin] $kind from [util::fmt $first] F"
                }
            }
        }
    }
    list [expr {$tables > 40}] $wrong
} -result {1 {}}

cleanupTests
