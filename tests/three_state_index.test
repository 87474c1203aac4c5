source [file join [file dirname [info script]] common.tcl]

set cases [accrue::path tests cases]
set built [accrue::path build lib tt_025C_1v80 accrue_tt_025C_1v80.lib]

# OPENSTA RUNS
proc sta_output {name liberty verilog top commands} {
    set script [file join [tcltest::temporaryDirectory] $name.tcl]
    util::write_file $script [join [list \
        [list read_liberty $liberty] \
        [list read_verilog $verilog] \
        [list link_design $top] \
        {*}$commands] \n]\n
    try {
        return [check_path::run_sta $script]
    } finally {
        file delete $script
    }
}

# REPORT READERS
# A capacitance as report_net prints it: one number, or the least and greatest of
# the rise and fall capacitances joined by a dash
proc capacitance_range {text context} {
    set parts [split $text -]
    if {[llength $parts] ni {1 2}} {
        error "$context: '$text' is not a capacitance"
    }
    set values [lmap part $parts {util::number $part $context}]
    return [list [lindex $values 0] [lindex $values end]]
}

# report_net: the net's capacitances and one {pin least greatest} entry per driver and load
proc net_report {text} {
    set result [dict create drivers {} loads {}]
    set section {}
    foreach line [split $text \n] {
        if {[regexp {^Net (\S+)$} $line -> name]} {
            dict set result net $name
            set section {}
        } elseif {[regexp {^ (Pin|Wire|Total) capacitance: (\S+)$} $line -> kind value]} {
            dict set result [string tolower $kind] [capacitance_range $value "report_net $kind capacitance"]
        } elseif {$line eq "Driver pins"} {
            set section drivers
        } elseif {$line eq "Load pins"} {
            set section loads
        } elseif {$section ne "" && [regexp {^ (\S+) \S+ \((\S+)\) (\S+)$} $line -> pin cell value]} {
            dict lappend result $section [list $pin {*}[capacitance_range $value "report_net $pin"]]
        } elseif {$section eq "loads" && [regexp {^ (\S+) output port(?: pin (\S+))?$} $line -> port value]} {
            set value [expr {$value eq "" ? 0.0 : [util::number $value "report_net port $port"]}]
            dict lappend result loads [list $port $value $value]
        } elseif {[string trim $line] eq ""} {
            set section {}
        }
    }
    foreach key {net pin wire total} {
        if {![dict exists $result $key]} {
            error "report_net: no '$key' line"
        }
    }
    if {[llength [dict get $result drivers]] == 0} {
        error "report_net: no driver pins"
    }
    return $result
}

# report_dcalc: one lookup per table, with its arc, kind (delay or slew), the value
# of each index variable, the two points of each axis that OpenSTA interpolates
# between, and the table value. A 2-D table prints its row variable after dashes
# and its column variable after a bar, a 1-D table follows "Table is indexed by",
# and a constant table gives its value alone.
proc dcalc_lookups {text} {
    set lookups {}
    set arc {}
    set block {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set where "report_dcalc line $line_number"
        if {[regexp {^(\S+ [\^v]) -> (\S+ (?:[\^v]|[01Z]{2}))$} $line -> from to]} {
            if {[dict size $block]} {
                error "$where: the table before it has no value"
            }
            set arc "$from -> $to"
        } elseif {[regexp {^------- (\S+) = (\S+)$} $line -> variable value]
                || $line eq "Table is indexed by"
                || ([regexp {^Table value constant = } $line] && ![dict size $block])} {
            if {$arc eq ""} {
                error "$where: a table outside any arc"
            }
            if {[dict size $block]} {
                error "$where: the table before it has no value"
            }
            set block [dict create arc $arc values {} brackets {} form [expr {[string match -* $line] ? "rows" : "list"}]]
            if {[string match -* $line]} {
                dict set block values $variable [util::number $value $where]
                dict set block row $variable
            }
            if {[regexp {^Table value constant = (\S+)$} $line -> value]} {
                dict set block value [util::number $value $where]
            }
        } elseif {[dict size $block] && [regexp {^(?:\||  )\s*(\S+) = (\S+)$} $line -> variable value]} {
            dict set block values $variable [util::number $value $where]
            dict set block column $variable
        } elseif {[dict exists $block column] && ![dict exists $block brackets [dict get $block column]]
                && [regexp [expr {[dict get $block form] eq "rows" ? {^\|\s+(\S+)\s+(\S+)$} : {^  \s*(\S+)\s+(\S+)$}}] $line -> low high]} {
            dict set block brackets [dict get $block column] [list [util::number $low $where] [util::number $high $where]]
        } elseif {[dict exists $block row] && [regexp {^(\S+) \| } $line -> point]} {
            dict lappend block row_points [util::number $point $where]
        } elseif {[regexp {^Table value = (\S+)$} $line -> value]} {
            if {![dict size $block]} {
                error "$where: a table value outside any table"
            }
            dict set block value [util::number $value $where]
        } elseif {[regexp {^(Delay|Slew) = (\S+)$} $line -> kind value]} {
            lappend lookups [dcalc_close $block [string tolower $kind] $where]
            set block {}
        }
    }
    if {[dict size $block]} {
        error "report_dcalc: the last table has no value (the report stops early)"
    }
    if {[llength $lookups] == 0} {
        error "report_dcalc: no table lookups"
    }
    return $lookups
}

proc dcalc_close {block kind where} {
    if {![dict size $block] || ![dict exists $block value]} {
        error "$where: the $kind table has no value"
    }
    if {[dict exists $block row]} {
        set points [expr {[dict exists $block row_points] ? [dict get $block row_points] : {}}]
        if {[llength $points] != 2} {
            error "$where: the $kind table has [llength $points] rows of [dict get $block row], not 2"
        }
        dict set block brackets [dict get $block row] $points
    }
    if {[dict get $block form] eq "rows" && ![dict exists $block column]} {
        error "$where: the $kind table has no column variable"
    }
    foreach variable [dict keys [dict get $block values]] {
        if {![dict exists $block brackets $variable]} {
            error "$where: the $kind table gives no interval of $variable"
        }
    }
    set load total_output_net_capacitance
    set lookup [dict create arc [dict get $block arc] kind $kind value [dict get $block value] \
        values [dict get $block values] load {} bracket {}]
    if {[dict exists $block values $load]} {
        dict set lookup load [dict get $block values $load]
        dict set lookup bracket [dict get $block brackets $load]
    }
    return $lookup
}

# GRID JUDGEMENT
# OpenSTA holds capacitances in single precision, so sums and indexes printed at
# 9 digits differ from exact decimals by up to about 1e-7 of their value. Two
# figures that agree within 1e-6 of their size are taken as equal.
set resolution 1e-6

# A lookup is on the grid when its net capacitance lies between the two index_2
# points that OpenSTA interpolates between. Past either end of the axis OpenSTA
# takes the end interval and extrapolates, so the load falls outside that pair.
proc off_grid {lookups} {
    set misses {}
    foreach lookup $lookups {
        set load [dict get $lookup load]
        if {$load eq ""} {
            continue
        }
        lassign [dict get $lookup bracket] low high
        if {$load < $low - $::resolution * abs($low)} {
            lappend misses [list [dict get $lookup arc] $load [expr {$load - $low}]]
        } elseif {$load > $high + $::resolution * abs($high)} {
            lappend misses [list [dict get $lookup arc] $load [expr {$load - $high}]]
        }
    }
    return $misses
}

proc farthest {misses} {
    set worst {}
    foreach miss $misses {
        if {$worst eq "" || abs([lindex $miss 2]) > abs([lindex $worst 2])} {
            set worst $miss
        }
    }
    return $worst
}

# Each bracket must be two neighbours of the index_2 of one of the cell's tables on
# the pin, so the reader cannot take another axis for the load axis.
proc brackets_in_liberty {lookups library cell pin} {
    set axes {}
    foreach entry [dict get [liberty::cell $library $cell] timing] {
        if {[dict get $entry pin] ne $pin} {
            continue
        }
        dict for {kind table} $entry {
            if {[dict exists $table index_2]} {
                lappend axes [lmap value [dict get $table index_2] {expr {$value * 1e12}}]
            }
        }
    }
    set unknown {}
    foreach lookup $lookups {
        if {[dict get $lookup load] eq ""} {
            continue
        }
        lassign [dict get $lookup bracket] low high
        set found 0
        foreach axis $axes {
            foreach first [lrange $axis 0 end-1] second [lrange $axis 1 end] {
                if {abs($first - $low) <= $::resolution * $low && abs($second - $high) <= $::resolution * $high} {
                    set found 1
                }
            }
        }
        if {!$found} {
            lappend unknown [dict get $lookup bracket]
        }
    }
    return $unknown
}

proc lookup_summary {lookups} {
    return [lsort -unique [lmap lookup $lookups {
        list [dict get $lookup arc] [dict get $lookup kind] [format %.6f [dict get $lookup load]] \
            [lmap value [dict get $lookup bracket] {format %.6f $value}]
    }]]
}

# READERS
set net_text {Net hold
 Pin capacitance: 1.505000
 Wire capacitance: 0.000000
 Total capacitance: 1.505000
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 u1/Z tristate (hold_switch) 1.500000

Load pins
 u2/A input (small_load) 0.005000
}

set dcalc_text {Library: three_state_total
Cell: hold_switch
Arc sense: positive_unate
Arc type: combinational
A ^ -> Z ^
------- input_net_transition = 0.100000
|       total_output_net_capacitance = 1.505000
|        1.500500     1.550000
v      --------------------
0.010000 | 1.071000     1.102000
1.500000 | 1.168000     1.201000
Table value = 1.079688
Delay = 1.079688

------- input_net_transition = 0.100000
|       total_output_net_capacitance = 1.505000
|        1.500500     1.550000
v      --------------------
0.010000 | 1.952000     2.001000
1.500000 | 2.034000     2.077000
Table value = 1.961375
Slew = 1.961375
Driver waveform slew = 1.961375
}

test three_state_index-1.1 {a whole net report gives its capacitances, drivers and loads} -body {
    set net [net_report $net_text]
    list [dict get $net net] [dict get $net total] [dict get $net drivers] [dict get $net loads]
} -result {hold {1.505 1.505} {{u1/Z 1.5 1.5}} {{u2/A 0.005 0.005}}}

test three_state_index-1.2 {a net report without its total fails} -body {
    net_report [string map {" Total capacitance: 1.505000\n" ""} $net_text]
} -returnCodes error -result {report_net: no 'total' line}

test three_state_index-1.3 {a net report without its driver pins fails} -body {
    net_report [string map {"Driver pins\n u1/Z tristate (hold_switch) 1.500000\n" ""} $net_text]
} -returnCodes error -result {report_net: no driver pins}

test three_state_index-1.4 {a garbled capacitance in a net report fails} -body {
    net_report [string map {"Total capacitance: 1.505000" "Total capacitance: 1.50.5"} $net_text]
} -returnCodes error -result {report_net Total capacitance: '1.50.5' is not a number}

test three_state_index-1.5 {a dcalc report gives each table's transition, load, bracket and value} -body {
    lmap lookup [dcalc_lookups $dcalc_text] {
        dict with lookup {
            list $arc $kind $values $load $bracket $value
        }
    }
} -result {{{A ^ -> Z ^} delay {input_net_transition 0.1 total_output_net_capacitance 1.505} 1.505 {1.5005 1.55} 1.079688} {{A ^ -> Z ^} slew {input_net_transition 0.1 total_output_net_capacitance 1.505} 1.505 {1.5005 1.55} 1.961375}}

test three_state_index-1.6 {an empty dcalc report fails} -body {
    dcalc_lookups "Library: three_state_total\n"
} -returnCodes error -result {report_dcalc: no table lookups}

test three_state_index-1.7 {a dcalc report cut short inside a table fails} -body {
    dcalc_lookups [lindex [split [string map {"Table value = 1.961375" "\x01"} $dcalc_text] \x01] 0]
} -returnCodes error -result {report_dcalc: the last table has no value (the report stops early)}

test three_state_index-1.8 {a dcalc table without its load line fails} -body {
    dcalc_lookups [string map {"|       total_output_net_capacitance = 1.505000\n|        1.500500     1.550000\n" ""} $dcalc_text]
} -returnCodes error -result {report_dcalc line 11: the delay table has no column variable}

set disable_text {Library: accrue_tt_025C_1v80
Cell: accrue_sample_mim
Arc sense: negative_unate
Arc type: tristate disable
EN v -> Z 0Z
P = 1.000000000 V = 1.799999952 T = 25.000000000
Table is indexed by
  input_net_transition = 0.099999994
  0.087803453      0.122474007
    --------------------
| 0.014544900     0.016863000
Table value = 0.015360369
PVT scale factor = 1.000000000
Delay = 0.015360369

Table value constant = 0.000000000
PVT scale factor = 1.000000000
Slew = 0.000000000
Driver waveform slew = 0.000000000
}

test three_state_index-1.9 {a disable arc's 1-D delay table and constant slew carry no load} -body {
    lmap lookup [dcalc_lookups $disable_text] {
        dict with lookup {
            list $arc $kind $values $load $value
        }
    }
} -result {{{EN v -> Z 0Z} delay {input_net_transition 0.099999994} {} 0.015360369} {{EN v -> Z 0Z} slew {} {} 0.0}}

test three_state_index-1.10 {a 1-D table without its interval fails} -body {
    dcalc_lookups [string map {"  0.087803453      0.122474007\n" ""} $disable_text]
} -returnCodes error -result {report_dcalc line 13: the delay table gives no interval of input_net_transition}

# JUDGEMENT
proc lookup {load low high} {
    return [dict create arc {A ^ -> Z ^} load $load bracket [list $low $high]]
}

test three_state_index-2.1 {a lookup within the resolution of either end of its interval is on the grid} -body {
    off_grid [list [lookup 1.5005 1.5005 1.55] [lookup 2.0 1.55 2.0] \
        [lookup [expr {1.5005 * (1 - 0.9e-6)}] 1.5005 1.55] [lookup [expr {2.0 * (1 + 0.9e-6)}] 1.55 2.0]]
} -result {}

test three_state_index-2.2 {a lookup just past the resolution at either end is off the grid} -body {
    lmap miss [off_grid [list [lookup [expr {1.5005 * (1 - 1.1e-6)}] 1.5005 1.55] [lookup [expr {2.0 * (1 + 1.1e-6)}] 1.55 2.0]]] {
        format "%.9f %+.3e" [lindex $miss 1] [lindex $miss 2]
    }
} -result {{1.500498349 -1.651e-06} {2.000002200 +2.200e-06}}

test three_state_index-2.3 {the farthest of unequal misses is picked in either order} -body {
    set near [lookup 0.6 0.05 0.5]
    set far [lookup 1.505 0.05 0.5]
    list [lindex [farthest [off_grid [list $near $far]]] 1] [lindex [farthest [off_grid [list $far $near]]] 1]
} -result {1.505 1.505}

test three_state_index-2.4 {a miss below the grid outweighs a smaller one above it} -body {
    lindex [farthest [off_grid [list [lookup 2.1 1.55 2.0] [lookup 1.3 1.5005 1.55]]]] 1
} -result 1.3

test three_state_index-2.5 {a bracket that is no pair of neighbours on index_2 is flagged} -body {
    set library [liberty::read [accrue::path tests cases three_state_total.lib]]
    brackets_in_liberty [list [lookup 1.505 1.5005 1.55] [lookup 1.505 0.01 1.5] [lookup 1.505 1.5005 2.0]] \
        $library hold_switch Z
} -result {{0.01 1.5} {1.5005 2.0}}

# HAND-WRITTEN LIBRARIES
# hold_switch's Z has a pin capacitance of 1.5 pF and drives small_load's A (5 fF).
set commands {
    {set_input_transition 0.1 [get_ports {a en}]}
    {report_net -digits 6 hold}
    {report_dcalc -from u1/A -to u1/Z -digits 6}
}

# OpenSTA's table value at each lookup against our own bilinear interpolation of
# the Liberty table at the same point, which shows where on the table it lands.
# OpenSTA prints 6 decimals, so a difference over 1e-6 ns is a disagreement.
proc table_disagreements {library lookups} {
    set disagreements {}
    foreach lookup $lookups {
        set arc [dict get $lookup arc]
        set edge [expr {[string match {*Z ^} $arc] ? "rise" : "fall"}]
        set kind [expr {[dict get $lookup kind] eq "delay" ? "cell_$edge" : "${edge}_transition"}]
        set table [liberty::table $library hold_switch Z $kind -related A]
        set ours [expr {1e9 * [table::interpolate [dict get $table index_1] [dict get $table index_2] [dict get $table values] \
            [expr {[dict get $lookup values input_net_transition] * 1e-9}] [expr {[dict get $lookup load] * 1e-12}]]}]
        if {abs($ours - [dict get $lookup value]) > 1e-6} {
            lappend disagreements [format "%s %s: OpenSTA %.6f, ours %.6f" $arc $kind [dict get $lookup value] $ours]
        }
    }
    return $disagreements
}

test three_state_index-3.1 {OpenSTA puts the driver's own 1.5 pF on its net} -body {
    set text [sta_output external $cases/three_state_external.lib $cases/three_state_top.v three_state_top $commands]
    set net [net_report $text]
    set hand [expr {[lindex [dict get $net drivers] 0 1] + [lindex [dict get $net loads] 0 1]}]
    list [dict get $net total] [dict get $net wire] [dict get $net drivers] [format %.6f $hand]
} -result {{1.505 1.505} {0.0 0.0} {{u1/Z 1.5 1.5}} 1.505000}

test three_state_index-3.2 {tables on the external load alone are looked up 1.005 pF past their grid} -body {
    set library [liberty::read $cases/three_state_external.lib]
    set text [sta_output external $cases/three_state_external.lib $cases/three_state_top.v three_state_top $commands]
    set lookups [dcalc_lookups $text]
    set misses [off_grid $lookups]
    list [llength $lookups] [llength $misses] [format %.6f [lindex [farthest $misses] 2]] \
        [brackets_in_liberty $lookups $library hold_switch Z] [lookup_summary $lookups]
} -result {4 4 1.005000 {} {{{A ^ -> Z ^} delay 1.505000 {0.050000 0.500000}} {{A ^ -> Z ^} slew 1.505000 {0.050000 0.500000}} {{A v -> Z v} delay 1.505000 {0.050000 0.500000}} {{A v -> Z v} slew 1.505000 {0.050000 0.500000}}}}

test three_state_index-3.3 {OpenSTA extrapolates the external-load tables, which our interpolation repeats} -body {
    set library [liberty::read $cases/three_state_external.lib]
    table_disagreements $library [dcalc_lookups [sta_output external $cases/three_state_external.lib $cases/three_state_top.v three_state_top $commands]]
} -result {}

test three_state_index-3.4 {tables on the total net capacitance from C_Z + 0.5 fF are looked up on their grid} -body {
    set library [liberty::read $cases/three_state_total.lib]
    set text [sta_output total $cases/three_state_total.lib $cases/three_state_top.v three_state_top $commands]
    set lookups [dcalc_lookups $text]
    list [dict get [net_report $text] total] [llength $lookups] [off_grid $lookups] \
        [brackets_in_liberty $lookups $library hold_switch Z] [lookup_summary $lookups]
} -result {{1.505 1.505} 4 {} {} {{{A ^ -> Z ^} delay 1.505000 {1.500500 1.550000}} {{A ^ -> Z ^} slew 1.505000 {1.500500 1.550000}} {{A v -> Z v} delay 1.505000 {1.500500 1.550000}} {{A v -> Z v} slew 1.505000 {1.500500 1.550000}}}}

test three_state_index-3.5 {the total-capacitance tables give OpenSTA's value by our interpolation} -body {
    set library [liberty::read $cases/three_state_total.lib]
    table_disagreements $library [dcalc_lookups [sta_output total $cases/three_state_total.lib $cases/three_state_top.v three_state_top $commands]]
} -result {}

# hold_switch alone on an output port with no load: its net is Z's own 1.5 pF.
set bare_commands {
    {set_input_transition 0.1 [get_ports {a en}]}
    {set_load -pin_load 0 [get_ports z]}
    {report_net -digits 6 z}
    {report_dcalc -from u1/A -to u1/Z -digits 6}
}

test three_state_index-3.6 {with no external load a table from C_Z is looked up on its grid, and one from C_Z + 0.5 fF is not} -body {
    set found {}
    foreach name {three_state_bare three_state_total} {
        set library [liberty::read $cases/$name.lib]
        set text [sta_output $name $cases/$name.lib $cases/three_state_bare_top.v three_state_bare_top $bare_commands]
        set lookups [dcalc_lookups $text]
        lappend found [dict get [net_report $text] total] [llength $lookups] \
            [lmap miss [off_grid $lookups] {format %+.6f [lindex $miss 2]}] [table_disagreements $library $lookups]
    }
    set found
} -result {{1.5 1.5} 4 {} {} {1.5 1.5} 4 {-0.000500 -0.000500 -0.000500 -0.000500} {}}

# BUILT LIBRARY
# A three-state output on an output port, from no external load to the cell's drive
# limit. Each group of reports follows a line "external LOAD" (pF).
set three_state_cells {
    accrue_sample_mim {top sample_top enable EN}
    accrue_sample_pmos {top sample_pmos_top enable EN}
    sky130_fd_sc_hd__ebufn_2 {top ebufn_top enable TE_B}
}

proc sweep_loads {cell} {
    set limit [expr {[dict get [config::cell $cell] max_capacitance] * 1e12}]
    return [list 0.0 0.0005 0.005 0.05 [expr {$limit / 2}] $limit]
}

proc sweep_groups {liberty cell loads} {
    set top [dict get $::three_state_cells $cell top]
    set enable [dict get $::three_state_cells $cell enable]
    set commands [list "set_input_transition 0.1 \[get_ports {a [string tolower $enable]}\]"]
    foreach load $loads {
        lappend commands "set_load -pin_load $load \[get_ports z\]" "puts {external $load}" \
            {report_net -digits 9 z} {report_dcalc -from u1/A -to u1/Z -digits 9} \
            "report_dcalc -from u1/$enable -to u1/Z -digits 9"
    }
    set text [sta_output $top $liberty [accrue::path tests cases $top.v] $top $commands]
    set groups [dict create]
    set load {}
    foreach line [split $text \n] {
        if {[regexp {^external (\S+)$} $line -> load]} {
            dict set groups $load {}
        } elseif {$load ne ""} {
            dict append groups $load $line\n
        }
    }
    if {[dict keys $groups] ne $loads} {
        error "the sweep reports loads '[dict keys $groups]', not '$loads'"
    }
    return $groups
}

# OpenSTA takes a pin's rise_capacitance for a rising edge and its fall_capacitance
# for a falling one, so the net's total is a range between the two sums.
proc net_totals {liberty cell} {
    set library [liberty::read $liberty $cell]
    set pin [dict get [liberty::cell $library $cell] pins Z]
    set own {}
    foreach key {rise_capacitance fall_capacitance} {
        lappend own [expr {[dict get $pin [expr {[dict exists $pin $key] ? $key : "capacitance"}]] * 1e12}]
    }
    set loads [sweep_loads $cell]
    set wrong {}
    dict for {load text} [sweep_groups $liberty $cell $loads] {
        set total [dict get [net_report $text] total]
        set expected [list [expr {[tcl::mathfunc::min {*}$own] + $load}] [expr {[tcl::mathfunc::max {*}$own] + $load}]]
        foreach printed $total sum $expected {
            if {abs($printed - $sum) > $::resolution * $sum} {
                lappend wrong [format "external %.6f pF: total %s pF, C_Z + load %s pF" $load $total $expected]
                break
            }
        }
    }
    return $wrong
}

proc sweep_misses {liberty cell} {
    set library [liberty::read $liberty $cell]
    set loads [sweep_loads $cell]
    set misses {}
    set unknown {}
    dict for {load text} [sweep_groups $liberty $cell $loads] {
        set lookups [dcalc_lookups $text]
        foreach pin [list A [dict get $::three_state_cells $cell enable]] {
            if {[llength [lsearch -all -glob [lmap lookup $lookups {dict get $lookup arc}] "$pin *"]] == 0} {
                error "external $load pF: report_dcalc gives no lookup from $pin to Z"
            }
        }
        foreach miss [off_grid $lookups] {
            lappend misses [format "external %.6f pF, %s: net %.9f pF, %+.9f pF off the grid" $load {*}$miss]
        }
        lappend unknown {*}[brackets_in_liberty $lookups $library $cell Z]
    }
    return [list $misses $unknown]
}

test three_state_index-4.1 {OpenSTA's net holds accrue_sample_mim's own Z capacitance and the external load} -body {
    net_totals $built accrue_sample_mim
} -result {}

test three_state_index-4.2 {every lookup of accrue_sample_mim's Z tables stays within index_2 from no load to the drive limit} -body {
    sweep_misses $built accrue_sample_mim
} -result {{} {}}

test three_state_index-4.3 {OpenSTA's net holds ebufn_2's own Z capacitance and the external load} -body {
    net_totals $built sky130_fd_sc_hd__ebufn_2
} -result {}

test three_state_index-4.4 {every lookup of ebufn_2's Z tables stays within index_2 from no load to the drive limit} -body {
    sweep_misses $built sky130_fd_sc_hd__ebufn_2
} -result {{} {}}

test three_state_index-4.5 {OpenSTA's net holds accrue_sample_pmos's own Z capacitance and the external load} -body {
    net_totals $built accrue_sample_pmos
} -result {}

test three_state_index-4.6 {every lookup of accrue_sample_pmos's Z tables stays within index_2 from no load to the drive limit} -body {
    sweep_misses $built accrue_sample_pmos
} -result {{} {}}

cleanupTests
