namespace eval check_power {
    variable limit 0.005
    variable verilog tests/cases/power_top.v
    variable stimulus tests/cases/power_stimulus.txt
    variable top power_top
    variable prefix miss:power:
    variable parts {internal switching leakage total}
}

# STIMULUS
# Returns slot (s), transition (s), loads {port F} and cases {name {port {offset levels}}}.
proc check_power::read_stimulus {path} {
    set result [dict create loads {} cases {}]
    set case {}
    set number 0
    foreach line [split [util::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$number"
        if {[catch {llength $line} count]} {
            error "$where: cannot read '$line'"
        }
        set words $line
        switch -- [lindex $words 0] {
            slot - transition {
                if {$count != 2} {
                    error "$where: [lindex $words 0] takes one value in ns"
                }
                set value [util::number [lindex $words 1] "$where: [lindex $words 0]"]
                if {$value <= 0} {
                    error "$where: [lindex $words 0] must be positive"
                }
                dict set result [lindex $words 0] [expr {$value * 1e-9}]
            }
            load {
                if {$count != 3} {
                    error "$where: load takes a port and a value in pF"
                }
                dict set result loads [lindex $words 1] \
                    [expr {[util::number [lindex $words 2] "$where: load of [lindex $words 1]"] * 1e-12}]
            }
            case {
                if {$count != 2} {
                    error "$where: case takes one name"
                }
                set case [lindex $words 1]
                if {[dict exists $result cases $case]} {
                    error "$where: case $case is given twice"
                }
                dict set result cases $case {}
            }
            default {
                if {$case eq ""} {
                    error "$where: waveform before the first case line"
                }
                lassign $words port offset levels
                if {$count != 3 || ![regexp {^[01]+$} $levels]} {
                    error "$where: expected PORT OFFSET LEVELS, got '$line'"
                }
                set offset [util::number $offset "$where: offset of $port"]
                if {$offset < 0 || $offset >= 1} {
                    error "$where: offset of $port must lie in \[0, 1)"
                }
                dict set result cases $case $port [list $offset [split $levels ""]]
            }
        }
    }
    foreach key {slot transition} {
        if {![dict exists $result $key]} {
            error "$path: no $key line"
        }
    }
    if {![dict size [dict get $result cases]]} {
        error "$path: no case"
    }
    dict for {name waveforms} [dict get $result cases] {
        set lengths [lsort -unique [lmap {port waveform} $waveforms {llength [lindex $waveform 1]}]]
        if {[llength $lengths] != 1} {
            error "$path: the waveforms of case $name differ in length"
        }
    }
    return $result
}

# NETLIST
# A flat structural module: ports, and instances as {name cell {pin net ...}}.
proc check_power::read_netlist {path top} {
    set text [regsub -all {//[^\n]*} [util::read_file $path] ""]
    if {![regexp "module\\s+$top\\s*\\(\[^)\]*\\)\\s*;(.*?)endmodule" $text -> body]} {
        error "$path: no module $top"
    }
    set inputs {}
    set outputs {}
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^(input|output|wire)\s+(.*)$} $statement -> kind names]} {
            set names [split [string map {" " ""} $names] ,]
            switch $kind {
                input { lappend inputs {*}$names }
                output { lappend outputs {*}$names }
            }
        } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name connections]} {
            set pins {}
            foreach connection [split $connections ,] {
                if {![regexp {^\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*$} $connection -> pin net]} {
                    error "$path: instance $name: cannot read the connection '$connection'"
                }
                dict set pins $pin $net
            }
            lappend instances [list $name $cell $pins]
        } else {
            error "$path: cannot read '$statement'"
        }
    }
    return [dict create inputs $inputs outputs $outputs instances $instances]
}

# NETS
# Per net: its driver {instance pin} (empty for a port) and its loads.
proc check_power::nets {netlist cells} {
    set nets [dict create]
    foreach port [dict get $netlist inputs] {
        dict set nets $port [dict create driver {} loads {}]
    }
    foreach port [dict get $netlist outputs] {
        dict set nets $port [dict create driver {} loads {}]
    }
    foreach instance [dict get $netlist instances] {
        lassign $instance name cell pins
        dict for {pin net} $pins {
            set attributes [dict get $cells $cell pins $pin]
            if {![dict exists $nets $net]} {
                dict set nets $net [dict create driver {} loads {}]
            }
            if {[dict get $attributes direction] eq "output"} {
                if {[llength [dict get $nets $net driver]]} {
                    error "net $net has two drivers"
                }
                dict set nets $net driver [list $name $pin]
            } else {
                dict with nets $net {
                    lappend loads [list $name $pin]
                }
            }
        }
    }
    return $nets
}

# Total capacitance of a net as OpenSTA sums it: every pin's capacitance, the
# three-state driver's own included, and the port's set load.
proc check_power::net_capacitance {net nets instances cells loads} {
    set total [expr {[dict exists $loads $net] ? [dict get $loads $net] : 0.0}]
    set pins [dict get $nets $net loads]
    if {[llength [dict get $nets $net driver]]} {
        lappend pins [dict get $nets $net driver]
    }
    foreach pin $pins {
        lassign $pin name port
        set attributes [dict get $cells [dict get $instances $name cell] pins $port]
        if {[dict exists $attributes capacitance]} {
            set total [expr {$total + [dict get $attributes capacitance]}]
        }
    }
    return $total
}

# SIMULATION
# The output of a cell for its pin levels, or the held level where the three-state condition holds.
proc check_power::output_level {attributes levels held} {
    if {[dict exists $attributes three_state]
        && [liberty::when_true [dict get $attributes three_state] $levels]} {
        return $held
    }
    if {![dict exists $attributes function]} {
        error "output has no function"
    }
    return [liberty::when_true [dict get $attributes function] $levels]
}

# Levels of every pin of an instance, from the net levels.
proc check_power::pin_levels {instance levels} {
    set result [dict create]
    dict for {pin net} [dict get $instance pins] {
        dict set result $pin [dict get $levels $net]
    }
    return $result
}

# Runs the pattern twice and keeps the second pass, so held levels come from
# the pattern itself. Returns events {time instance pin edge cause levels} and
# segments {seconds levels}, where cause is the input pin of an output edge
# and levels are the net levels before the edge.
proc check_power::simulate {netlist cells waveforms slot} {
    set instances [dict create]
    foreach instance [dict get $netlist instances] {
        lassign $instance name cell pins
        dict set instances $name [dict create cell $cell pins $pins]
    }
    set nets [check_power::nets $netlist $cells]
    foreach port [dict get $netlist inputs] {
        if {![dict exists $waveforms $port]} {
            error "the stimulus gives no waveform for the input $port"
        }
    }
    set count [llength [lindex [dict values $waveforms] 0 1]]
    set period [expr {$count * $slot}]

    # port edges over two passes
    set changes {}
    dict for {port waveform} $waveforms {
        lassign $waveform offset pattern
        set previous [lindex $pattern end]
        for {set pass 0} {$pass < 2} {incr pass} {
            for {set index 0} {$index < $count} {incr index} {
                set level [lindex $pattern $index]
                if {$level != $previous} {
                    lappend changes [list [expr {($pass * $count + $index + $offset) * $slot}] $port $level]
                }
                set previous $level
            }
        }
    }
    set changes [lsort -real -index 0 [lsort -index 1 $changes]]

    # initial levels, with every three-state output low
    set levels [dict create]
    dict for {port waveform} $waveforms {
        dict set levels $port [lindex $waveform 1 end]
    }
    dict for {net record} $nets {
        if {![dict exists $levels $net]} {
            dict set levels $net 0
        }
    }
    set levels [check_power::initial $instances $cells $levels]

    set events {}
    set segments {}
    set now $period
    foreach change $changes {
        lassign $change time port level
        if {$time >= $period} {
            if {$time > $now} {
                lappend segments [list [expr {$time - $now}] $levels]
                set now $time
            }
        }
        dict set levels $port $level
        set levels [check_power::propagate $instances $cells $nets $levels $port $time events [expr {$time >= $period}]]
    }
    lappend segments [list [expr {2 * $period - $now}] $levels]
    return [dict create events $events segments $segments period $period instances $instances nets $nets]
}

# Every output evaluated from the pin levels, a few passes deep.
proc check_power::initial {instances cells levels} {
    foreach pass {1 2 3 4} {
        dict for {name instance} $instances {
            set cell [dict get $instance cell]
            dict for {pin net} [dict get $instance pins] {
                set attributes [dict get $cells $cell pins $pin]
                if {[dict get $attributes direction] eq "output"} {
                    dict set levels $net [check_power::output_level $attributes \
                        [check_power::pin_levels $instance $levels] [dict get $levels $net]]
                }
            }
        }
    }
    return $levels
}

# Propagates one port edge through the instances until nothing moves. Each
# edge at an input pin, and each output edge with its cause, is appended to
# events when record is set, with the instance's pin levels before the edge.
proc check_power::propagate {instances cells nets levels port time events_name record} {
    upvar 1 $events_name events
    set queue [list $port]
    set steps 0
    while {[llength $queue]} {
        if {[incr steps] > 1000} {
            error "the netlist does not settle at [util::fmt $time] s"
        }
        set queue [lassign $queue net]
        set level [dict get $levels $net]
        set edge [expr {$level ? "rise" : "fall"}]
        foreach load [dict get $nets $net loads] {
            lassign $load name pin
            set instance [dict get $instances $name]
            set cell [dict get $instance cell]
            set old [dict replace [check_power::pin_levels $instance $levels] $pin [expr {!$level}]]
            if {$record} {
                lappend events [dict create time $time instance $name pin $pin edge $edge cause {} levels $old]
            }
            dict for {output output_net} [dict get $instance pins] {
                set attributes [dict get $cells $cell pins $output]
                if {[dict get $attributes direction] ne "output"} {
                    continue
                }
                set held [dict get $levels $output_net]
                set new [check_power::output_level $attributes [check_power::pin_levels $instance $levels] $held]
                if {$new != $held} {
                    dict set levels $output_net $new
                    if {$record} {
                        lappend events [dict create time $time instance $name pin $output \
                            edge [expr {$new ? "rise" : "fall"}] cause $pin levels $old]
                    }
                    lappend queue $output_net
                }
            }
        }
    }
    return $levels
}

# SLEWS
# Transition of each driven net per edge, the worst over the driver's arcs as
# OpenSTA keeps it, in the order of the netlist's instances.
proc check_power::slews {run cells transition capacitances} {
    set slews [dict create]
    foreach net [dict keys [dict get $run nets]] {
        if {![llength [dict get $run nets $net driver]]} {
            dict set slews $net [dict create rise $transition fall $transition]
        }
    }
    set remaining [dict keys [dict get $run nets]]
    while {[llength $remaining]} {
        set next {}
        foreach net $remaining {
            if {[dict exists $slews $net]} {
                continue
            }
            lassign [dict get $run nets $net driver] name output
            set instance [dict get $run instances $name]
            set cell [dict get $instance cell]
            set ready 1
            dict for {pin input_net} [dict get $instance pins] {
                if {$pin ne $output && ![dict exists $slews $input_net]} {
                    set ready 0
                }
            }
            if {!$ready} {
                lappend next $net
                continue
            }
            set worst [dict create rise 0.0 fall 0.0]
            foreach arc [dict get $cells $cell timing] {
                if {[dict get $arc pin] ne $output} {
                    continue
                }
                set input_net [dict get $instance pins [dict get $arc related]]
                foreach edge {rise fall} {
                    if {![dict exists $arc ${edge}_transition]
                        || ![dict exists $arc ${edge}_transition index_2]} {
                        continue
                    }
                    set table [dict get $arc ${edge}_transition]
                    foreach input_edge [check_power::input_edges [dict get $arc sense] $edge] {
                        set value [table::interpolate [dict get $table index_1] [dict get $table index_2] \
                            [dict get $table values] [dict get $slews $input_net $input_edge] [dict get $capacitances $net]]
                        if {$value > [dict get $worst $edge]} {
                            dict set worst $edge $value
                        }
                    }
                }
            }
            dict set slews $net $worst
        }
        if {[llength $next] == [llength $remaining]} {
            error "the nets [join $next {, }] form a loop"
        }
        set remaining $next
    }
    return $slews
}

proc check_power::input_edges {sense output_edge} {
    switch -- $sense {
        positive_unate { return [list $output_edge] }
        negative_unate { return [list [dict get {rise fall fall rise} $output_edge]] }
        default { return {rise fall} }
    }
}

# HAND SUM
proc check_power::lookup {table slew load} {
    if {[dict exists $table index_2]} {
        return [table::interpolate [dict get $table index_1] [dict get $table index_2] [dict get $table values] $slew $load]
    }
    if {[dict exists $table index_1]} {
        return [table::interpolate_1d [dict get $table index_1] [dict get $table values] $slew]
    }
    return [dict get $table values]
}

# Groups whose when string holds for the levels; a group without one always holds.
proc check_power::matching {groups levels} {
    set found {}
    foreach group $groups {
        set when [dict get $group when]
        if {$when eq "" || [liberty::when_true $when $levels]} {
            lappend found $group
        }
    }
    return $found
}

# Each event's energy from the tables, plus leakage per state and switching per
# net edge. Returns per instance internal, switching, leakage and total in W,
# and the event counts by class.
proc check_power::hand_sum {netlist cells stimulus case vdd} {
    set waveforms [dict get $stimulus cases $case]
    set run [check_power::simulate $netlist $cells $waveforms [dict get $stimulus slot]]
    set period [dict get $run period]
    set capacitances [dict create]
    dict for {net record} [dict get $run nets] {
        dict set capacitances $net [check_power::net_capacitance $net [dict get $run nets] \
            [dict get $run instances] $cells [dict get $stimulus loads]]
    }
    set slews [check_power::slews $run $cells [dict get $stimulus transition] $capacitances]

    set result [dict create]
    dict for {name instance} [dict get $run instances] {
        dict set result $name [dict create internal 0.0 switching 0.0 leakage 0.0 counts {}]
    }

    # arcs and hidden power
    foreach event [dict get $run events] {
        set name [dict get $event instance]
        set instance [dict get $run instances $name]
        set cell [dict get $cells [dict get $instance cell]]
        set pin [dict get $event pin]
        set edge [dict get $event edge]
        set net [dict get $instance pins $pin]
        set levels [dict get $event levels]
        set cause [dict get $event cause]
        if {$cause eq ""} {
            set groups [lmap group [dict get $cell hidden] {
                expr {[dict get $group pin] eq $pin ? $group : [continue]}
            }]
            set groups [check_power::matching $groups $levels]
            set slew [dict get $slews $net $edge]
            set load 0.0
            set class "$pin $edge hidden"
        } else {
            set groups [lmap group [dict get $cell power] {
                expr {[dict get $group pin] eq $pin && [dict get $group related] eq $cause ? $group : [continue]}
            }]
            set groups [check_power::matching $groups $levels]
            set cause_net [dict get $instance pins $cause]
            set cause_edge [expr {[dict get $levels $cause] ? "fall" : "rise"}]
            set slew [dict get $slews $cause_net $cause_edge]
            set load [dict get $capacitances $net]
            set class "$cause-$pin $edge"
            if {![llength $groups]} {
                error "$name ([dict get $cell name]): no internal_power group of $cause to $pin holds for [dict get $event levels]"
            }
            dict with result $name {
                set switching [expr {$switching + 0.5 * $load * $vdd * $vdd}]
            }
        }
        if {[llength $groups] > 1} {
            error "$name ([dict get $cell name]): [llength $groups] internal_power groups on $pin hold for $levels"
        }
        if {![llength $groups]} {
            continue
        }
        dict with result $name {
            dict incr counts $class
        }
        set energy [check_power::lookup [dict get [lindex $groups 0] ${edge}_power] $slew $load]
        dict with result $name {
            set internal [expr {$internal + $energy}]
        }
    }

    # leakage per state, the cell's figure where no state is written
    foreach segment [dict get $run segments] {
        lassign $segment seconds levels
        dict for {name instance} [dict get $run instances] {
            set cell [dict get $cells [dict get $instance cell]]
            set states [check_power::matching [dict get $cell leakage] [check_power::pin_levels $instance $levels]]
            switch [llength $states] {
                0 {
                    if {![dict exists $cell cell_leakage_power]} {
                        error "$name: no leakage state holds and the cell has no cell_leakage_power"
                    }
                    set power [dict get $cell cell_leakage_power]
                }
                1 { set power [dict get [lindex $states 0] power] }
                default { error "$name: [llength $states] leakage states hold" }
            }
            dict with result $name {
                set leakage [expr {$leakage + $power * $seconds}]
            }
        }
    }

    dict for {name record} $result {
        foreach part {internal switching leakage} {
            dict set result $name $part [expr {[dict get $record $part] / $period}]
        }
        dict set result $name total [expr {[dict get $result $name internal] + [dict get $result $name switching] \
            + [dict get $result $name leakage]}]
    }
    return [dict create instances $result run $run capacitances $capacitances slews $slews]
}

# OPENSTA
proc check_power::sta_script {liberty verilog top stimulus case run cells} {
    set slot [dict get $stimulus slot]
    set waveforms [dict get $stimulus cases $case]
    set period [dict get $run period]
    set lines [list [list read_liberty $liberty] [list read_verilog $verilog] [list link_design $top] \
        "set_input_transition [util::fmt [expr {[dict get $stimulus transition] * 1e9}]] \[all_inputs\]"]
    dict for {port load} [dict get $stimulus loads] {
        lappend lines "set_load [util::fmt [expr {$load * 1e12}]] \[get_ports $port\]"
    }

    # port activities from the pattern, wrap edge included
    dict for {port waveform} $waveforms {
        set pattern [lindex $waveform 1]
        set toggles 0
        set previous [lindex $pattern end]
        foreach level $pattern {
            incr toggles [expr {$level != $previous}]
            set previous $level
        }
        set duty [expr {[tcl::mathop::+ {*}$pattern] / double([llength $pattern])}]
        lappend lines [format "set_power_activity -input_ports %s -density %.12g -duty %.12g" \
            $port [expr {$toggles / ($period * 1e9)}] $duty]
    }

    # three-state outputs, whose activity OpenSTA would take from the function alone
    dict for {name instance} [dict get $run instances] {
        set cell [dict get $cells [dict get $instance cell]]
        dict for {pin attributes} [dict get $cell pins] {
            if {![dict exists $attributes three_state]} {
                continue
            }
            set activity [check_power::net_activity $run $name $pin]
            lappend lines [format "set_power_activity -pins \[get_pins %s/%s\] -density %.12g -duty %.12g" \
                $name $pin [expr {[lindex $activity 0] / ($period * 1e9)}] [lindex $activity 1]]
        }
    }
    lappend lines "report_power -instances \[get_cells *\] -digits 10" "report_power -digits 10" "puts accrue_end"
    return [join $lines \n]\n
}

# Edge count over the period and the share of time high of an instance's output.
proc check_power::net_activity {run name pin} {
    set net [dict get $run instances $name pins $pin]
    set toggles 0
    foreach event [dict get $run events] {
        if {[dict get $event instance] eq $name && [dict get $event pin] eq $pin && [dict get $event cause] ne ""} {
            incr toggles
        }
    }
    set high 0.0
    foreach segment [dict get $run segments] {
        lassign $segment seconds levels
        if {[dict get $levels $net]} {
            set high [expr {$high + $seconds}]
        }
    }
    return [list $toggles [expr {$high / [dict get $run period]}]]
}

# Reads the instance lines and the Total line of report_power. Every instance
# must appear once, and a report without its total or end line fails.
proc check_power::parse_report {text instances source} {
    set number {([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
    set result [dict create]
    set total {}
    set ended 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "accrue_end"} {
            set ended 1
        } elseif {[regexp "^$number\\s+$number\\s+$number\\s+$number\\s+(\\S+)\$" $line -> internal switching leakage sum name]} {
            if {[dict exists $result $name]} {
                error "$source:$line_number: instance $name is reported twice"
            }
            dict set result $name [dict create internal $internal switching $switching leakage $leakage total $sum]
        } elseif {[regexp "^Total\\s+$number\\s+$number\\s+$number\\s+$number\\s+\[0-9.\]+%\$" $line -> internal switching leakage sum]} {
            if {[llength $total]} {
                error "$source:$line_number: two Total lines"
            }
            set total [dict create internal $internal switching $switching leakage $leakage total $sum]
        } elseif {[regexp -nocase {^(error|warning)} $line]} {
            error "$source:$line_number: $line"
        }
    }
    if {!$ended} {
        error "$source: the OpenSTA report has no end line (sta stopped early)"
    }
    if {![llength $total]} {
        error "$source: report_power printed no Total line"
    }
    foreach name $instances {
        if {![dict exists $result $name]} {
            error "$source: report_power printed no line for $name"
        }
    }
    return [dict create instances $result total $total]
}

# JUDGEMENT
# rows: dicts with label, hand and sta (W). Each row gains its error against
# the hand sum, and the worst row is the one with the largest magnitude.
proc check_power::judge {rows limit} {
    if {![llength $rows]} {
        error "no power rows to judge"
    }
    set judged {}
    set misses {}
    set worst {}
    foreach row $rows {
        set hand [util::number [dict get $row hand] "hand sum of [dict get $row label]"]
        set sta [util::number [dict get $row sta] "report_power of [dict get $row label]"]
        if {$hand <= 0} {
            error "hand sum of [dict get $row label] is [util::fmt $hand] W"
        }
        set error [expr {($sta - $hand) / $hand}]
        dict set row error $error
        dict set row pass [expr {abs($error) <= $limit}]
        if {![dict get $row pass]} {
            lappend misses [dict get $row label]
        }
        if {$worst eq "" || abs($error) > abs([dict get $worst error])} {
            set worst $row
        }
        lappend judged $row
    }
    return [dict create rows $judged misses $misses \
        worst_label [dict get $worst label] worst_error [dict get $worst error]]
}

# REPORT
proc check_power::report_text {corner_name cases judged command origin limit listed} {
    set lines [list "# report_power against the hand sum at $corner_name" ""]
    lappend lines "\`tests/cases/power_top.v\` holds accrue_sample_mim (u1), the kit's three-state buffer (u2) onto the kit inverter (u3), and the kit buffer (u4) driving accrue_bitcap_buf (u5)." \
        "Each case of \`tests/cases/power_stimulus.txt\` sets the port activities in OpenSTA and annotates the activity of each three-state output, both counted from the same pattern." \
        "The hand sum takes every edge of the pattern with its own table, interpolated at the edge's input transition and the total net capacitance, plus hidden power where the library has it, leakage per state and 0.5·C·VDD² per net edge." \
        "Every instance and the total must be within [util::fmt [expr {100 * $limit}]] % of the hand sum." ""
    foreach case [dict keys $cases] {
        lappend lines "## Case $case" "" \
            "| instance | events | hand sum (µW) | report_power (µW) | internal, hand / OpenSTA (µW) | error |" \
            "|---|---|---|---|---|---|"
        foreach row [dict get $judged rows] {
            if {[dict get $row case] ne $case} {
                continue
            }
            lappend lines [format "| %s | %s | %.5f | %.5f | %.5f / %.5f | %+.3f %% |" \
                [dict get $row instance] [dict get $row events] \
                [expr {[dict get $row hand] * 1e6}] [expr {[dict get $row sta] * 1e6}] \
                [expr {[dict get $row hand_internal] * 1e6}] [expr {[dict get $row sta_internal] * 1e6}] \
                [expr {100 * [dict get $row error]}]]
        }
        lappend lines ""
    }
    lappend lines [format "The worst error is %+.3f %% (%s)." [expr {100 * [dict get $judged worst_error]}] [dict get $judged worst_label]]
    if {[llength $listed]} {
        lappend lines "" "These misses stand on \`signoff/pending\`:" ""
        foreach item $listed {
            lappend lines "- $item"
        }
    }
    lappend lines "" "Made by \`$command\` from $origin."
    return [join $lines \n]\n
}

proc check_power::event_text {counts} {
    return [join [lmap {class count} $counts {format "%s ×%d" $class $count}] ", "]
}

# ENTRY POINT
proc check_power::run {corner {report ""} {command ""}} {
    variable limit
    variable verilog
    variable stimulus
    variable top
    variable prefix
    util::need_tool sta
    set name [dict get $corner name]
    if {$report eq ""} {
        set report [accrue::path reports power_$name.md]
    }
    if {$command eq ""} {
        set command "tclsh bin/accrue check power --corner $name"
    }
    set liberty [check_energy::built_library $name]
    set library [liberty::read $liberty]
    set netlist [check_power::read_netlist [accrue::path $verilog] $top]
    set cells [dict create]
    foreach instance [dict get $netlist instances] {
        set cell [lindex $instance 1]
        if {![dict exists $cells $cell]} {
            dict set cells $cell [liberty::cell $library $cell]
        }
    }
    set stimulus_data [check_power::read_stimulus [accrue::path $stimulus]]
    set names [lmap instance [dict get $netlist instances] {lindex $instance 0}]
    set folder [accrue::path build power $name]

    set rows {}
    dict for {case waveforms} [dict get $stimulus_data cases] {
        set hand [check_power::hand_sum $netlist $cells $stimulus_data $case [dict get $corner vdd]]
        set script [file join $folder $case.tcl]
        util::write_file $script [check_power::sta_script [file normalize $liberty] [accrue::path $verilog] $top \
            $stimulus_data $case [dict get $hand run] $cells]
        set output [check_path::run_sta $script]
        util::write_file [file join $folder $case.log] $output
        set reported [check_power::parse_report $output $names [file join $folder $case.log]]
        set sums [dict create internal 0.0 switching 0.0 leakage 0.0 total 0.0]
        foreach instance $names {
            set mine [dict get $hand instances $instance]
            foreach part {internal switching leakage total} {
                dict set sums $part [expr {[dict get $sums $part] + [dict get $mine $part]}]
            }
            lappend rows [dict create label $case/$instance case $case instance $instance \
                events [check_power::event_text [dict get $mine counts]] \
                hand [dict get $mine total] sta [dict get $reported instances $instance total] \
                hand_internal [dict get $mine internal] sta_internal [dict get $reported instances $instance internal]]
        }
        lappend rows [dict create label $case/total case $case instance total events "" \
            hand [dict get $sums total] sta [dict get $reported total total] \
            hand_internal [dict get $sums internal] sta_internal [dict get $reported total internal]]
    }

    set judged [check_power::judge $rows $limit]
    set misses [dict create]
    foreach row [dict get $judged rows] {
        puts [format "%-16s hand %.6e W  report_power %.6e W  error %+7.3f %%%s" [dict get $row label] \
            [dict get $row hand] [dict get $row sta] [expr {100 * [dict get $row error]}] \
            [expr {[dict get $row pass] ? "" : "  MISS"}]]
        if {![dict get $row pass]} {
            dict set misses [dict get $row label] [format "%s: report_power %.6e W against the hand sum's %.6e W (%+.3f %%)" \
                [dict get $row label] [dict get $row sta] [dict get $row hand] [expr {100 * [dict get $row error]}]]
        }
    }
    set outcome [config::judge_misses $prefix $misses]
    util::write_file $report [check_power::report_text $name [dict get $stimulus_data cases] $judged $command \
        [util::commit] $limit [dict get $outcome listed]]
    foreach item [dict get $outcome listed] {
        puts "listed: $item"
    }
    if {[llength [dict get $outcome failures]]} {
        error "report_power check at $name failed:\n[join [dict get $outcome failures] \n]"
    }
    return $judged
}
