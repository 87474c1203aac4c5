namespace eval check_path {
    variable limit 0.10
    # input transition (s) and external load (F), all off the table grids
    variable conditions {
        {c1 0.07e-9 7e-15}
        {c2 0.07e-9 150e-15}
        {c3 0.9e-9 150e-15}
    }
    # window after the ramp before the next edge: at ss_n40C_1v60, 4 ns left Y of the
    # 150 fF path at 1.586991 of 1.6 V before the falling edge (doc/method.md, commit 693c67d)
    variable settle 1e-8
    variable settle_fraction 1e-3
    variable grid_tolerance 1e-3  ;# closer than this to a grid point counts as on it
    variable edges {rise fall}
}

# PATH ERROR AND JUDGEMENT
proc check_path::path_error {simulated timed} {
    set simulated [util::number $simulated "ngspice delay"]
    set timed [util::number $timed "OpenSTA delay"]
    if {$simulated <= 0} {
        error "ngspice delay [util::fmt $simulated] is not positive"
    }
    return [expr {($timed - $simulated) / $simulated}]
}

# rows: dicts with label, simulated and timed delays. Each row gains its error
# and a pass flag, and the worst row is the one with the largest magnitude.
proc check_path::judge {rows limit} {
    if {[llength $rows] == 0} {
        error "no paths to judge"
    }
    set judged {}
    set misses {}
    set worst {}
    foreach row $rows {
        set error [check_path::path_error [dict get $row simulated] [dict get $row timed]]
        set pass [expr {abs($error) <= $limit}]
        dict set row error $error
        dict set row pass $pass
        if {!$pass} {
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

# THE CHAIN
# A corner's chain, its kit adapter's path. Its cells run in order, each as
# {instance cell input output}. The first cell's input is the top's A, and the last
# cell's output is its Y, which drives the external load.
proc check_path::chain {corner} {
    set chain [config::adapter_setting $corner path {verilog top cells} "timed path"]
    if {[llength [dict get $chain cells]] < 2} {
        error "the adapter [config::adapter $corner]'s timed path has fewer than two cells"
    }
    return $chain
}

proc check_path::first {chain} {
    return [lindex [dict get $chain cells] 0]
}

proc check_path::last {chain} {
    return [lindex [dict get $chain cells] end]
}

# The chain in words, for the reports: "a into b, whose X drives A of c, ..."
proc check_path::chain_text {chain} {
    set cells [dict get $chain cells]
    lassign [lindex $cells 0] instance cell input output
    set text "an input ramp into $cell ($instance)"
    foreach next [lrange $cells 1 end] {
        lassign $next next_instance next_cell next_input next_output
        append text ", whose $output drives $next_input of $next_cell ($next_instance)"
        set output $next_output
    }
    return "$text, whose $output drives an external load"
}

# OPENSTA
proc check_path::edge_symbol {edge} {
    return [dict get {rise ^ fall v} $edge]
}

proc check_path::sta_script {liberty verilog top conditions} {
    variable edges
    set lines [list [list read_liberty $liberty] [list read_verilog $verilog] [list link_design $top]]
    foreach condition $conditions {
        lassign $condition label transition load
        lappend lines \
            "set_input_transition [util::fmt [expr {$transition * 1e9}]] \[get_ports A\]" \
            "set_load [util::fmt [expr {$load * 1e12}]] \[get_ports Y\]"
        foreach edge $edges {
            lappend lines \
                "foreach end \[find_timing_paths -unconstrained -${edge}_from \[get_ports A\] -${edge}_to \[get_ports Y\]\] \{" \
                "  set path \[\$end path\]" \
                "  set start \[\$path start_path\]" \
                "  puts \"accrue_path ${label}_$edge \[get_full_name \[\$start pin\]\] \[\$start edge\] \[get_full_name \[\$end pin\]\] \[\$end end_transition\] \[format %.9e \[\$end data_arrival_time\]\] \[format %.9e \[\$start arrival\]\]\"" \
                "\}"
        }
    }
    lappend lines "puts accrue_end"
    return [join $lines \n]\n
}

# Read the lines that sta_script prints. expect maps each path label to its
# edge. Every other line, a missing or repeated path, a wrong pin or edge and a
# report without its end line fail with the offending line.
proc check_path::parse_sta {text expect source} {
    set result [dict create]
    set ended 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$ended} {
            error "$source:$line_number: line after the end line: $line"
        }
        if {$line eq "accrue_end"} {
            set ended 1
            continue
        }
        if {![regexp {^accrue_path (\S+) (\S+) ([\^v]) (\S+) ([\^v]) (\S+) (\S+)$} $line -> label start start_edge end end_edge arrival start_arrival]} {
            error "$source:$line_number: unparsed line: $line"
        }
        if {![dict exists $expect $label]} {
            error "$source:$line_number: unexpected path $label"
        }
        if {[dict exists $result $label]} {
            error "$source:$line_number: path $label is reported twice"
        }
        set symbol [check_path::edge_symbol [dict get $expect $label]]
        if {$start ne "A" || $end ne "Y" || $start_edge ne $symbol || $end_edge ne $symbol} {
            error "$source:$line_number: path $label runs from $start $start_edge to $end $end_edge, not A $symbol to Y $symbol"
        }
        set arrival [util::number $arrival "$source:$line_number: arrival of $label"]
        set start_arrival [util::number $start_arrival "$source:$line_number: start arrival of $label"]
        set delay [expr {$arrival - $start_arrival}]
        if {$delay <= 0} {
            error "$source:$line_number: path $label has a delay of [util::fmt $delay] s"
        }
        dict set result $label $delay
    }
    if {!$ended} {
        error "$source: the OpenSTA report has no end line (sta stopped early)"
    }
    dict for {label edge} $expect {
        if {![dict exists $result $label]} {
            error "$source: OpenSTA reported no path for $label"
        }
    }
    return $result
}

# A missing tool and a non-zero exit raise an error.
proc check_path::run_sta {script} {
    util::need_tool sta
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "$script: sta exited with status [lindex $code 2]: [string trim $output]"
        }
        error "$script: sta failed: [string trim $output]"
    }
    return $output
}

# OpenSTA's delay per path label, in seconds.
proc check_path::sta_delays {liberty conditions folder chain} {
    variable edges
    if {![file readable $liberty]} {
        error "no Liberty $liberty"
    }
    set netlist [accrue::path [dict get $chain verilog]]
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set script [file join $folder sta.tcl]
    util::write_file $script [check_path::sta_script [file normalize $liberty] $netlist [dict get $chain top] $conditions]
    set output [check_path::run_sta $script]
    util::write_file [file join $folder sta.log] $output
    set expect [dict create]
    foreach condition $conditions {
        foreach edge $edges {
            dict set expect [lindex $condition 0]_$edge $edge
        }
    }
    return [check_path::parse_sta $output $expect [file join $folder sta.log]]
}

# NGSPICE
# Pins follow the .subckt line of the netlist, so the kit's order is used as written.
proc check_path::instance {name netlist nodes} {
    if {![regexp -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $netlist -> cell ports]} {
        error "$name: the netlist has no .subckt line"
    }
    set pins {}
    foreach port $ports {
        if {[string first = $port] >= 0} {
            break
        }
        lappend pins [expr {[dict exists $nodes $port] ? [dict get $nodes $port] : $port}]
    }
    foreach port [dict keys $nodes] {
        if {$port ni $ports} {
            error "$name: $cell has no port $port"
        }
    }
    return "$name $pins $cell"
}

proc check_path::deck {corner conditions} {
    variable settle
    set chain [check_path::chain $corner]
    set vdd [dict get $corner vdd]
    set points {}
    foreach condition $conditions {
        lassign $condition label transition load
        set window [expr {$transition / 0.6 + $settle}]
        lappend points [dict create label $label \
            params [list slew $transition cload $load tw $window] \
            vars [list t_fall [expr {$measure::ta + $window}] t_end [expr {$measure::ta + 2.0 * $window}]]]
    }
    # the nodes run from in through n1, n2 ... to out, and the supply ports sit on the
    # deck's rails as in every deck (measure::rails)
    set netlists {}
    set instances {}
    set from in
    set cells [dict get $chain cells]
    foreach entry $cells {
        lassign $entry instance cell input output
        set to [expr {$entry eq [lindex $cells end] ? "out" : "n[expr {[llength $instances] + 1}]"}]
        set netlist [measure::netlist $cell]
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
        lappend instances [check_path::instance X$instance $netlist \
            [dict merge [measure::rails [config::cell $cell]] [list $input $from $output $to]]]
        set from $to
    }
    return [deck::make [dict create template path corner $corner \
        label "path [dict get $corner name]" \
        netlist [join $netlists \n] \
        fields [dict create instances [join $instances \n] ta [util::fmt $measure::ta] \
            chain [join [lmap entry $cells {lindex $entry 1}] { into }] \
            half [util::fmt [expr {0.5 * $vdd}]] max_step [util::fmt $measure::max_step]] \
        points $points]]
}

# ngspice's delay per path label, in seconds. The output must have reached
# each rail before the next input edge, or the falling delay would start from
# a partial swing.
proc check_path::simulate {corner conditions} {
    variable settle_fraction
    variable edges
    set vdd [dict get $corner vdd]
    set result [lindex [run::decks [list [check_path::deck $corner $conditions]]] 0]
    set delays [dict create]
    foreach condition $conditions {
        set label [lindex $condition 0]
        set high [dict get $result ${label}_out_high]
        set low [dict get $result ${label}_out_low]
        if {abs($vdd - $high) > $settle_fraction * $vdd || abs($low) > $settle_fraction * $vdd} {
            error "path $label did not settle: Y at [util::fmt $high] V before the falling edge and [util::fmt $low] V at the end"
        }
        foreach edge $edges {
            dict set delays ${label}_$edge [dict get $result ${label}_delay_$edge]
        }
    }
    return $delays
}

# LIBERTY
# An edge's capacitance of a pin, in farads. A pin without one takes the
# default where it is given (an output pin), and fails otherwise.
proc check_path::pin_capacitance {library cell pin edge args} {
    set pins [dict get [liberty::cell $library $cell] pins]
    if {![dict exists $pins $pin]} {
        error "[dict get $library path]: $cell has no pin $pin"
    }
    set attributes [dict get $pins $pin]
    foreach key [list ${edge}_capacitance capacitance] {
        if {[dict exists $attributes $key]} {
            return [dict get $attributes $key]
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "[dict get $library path]: $cell pin $pin has no capacitance"
}

# Every lookup here takes index_1 as the input transition and index_2 as the load.
proc check_path::check_templates {library cell pin} {
    set templates [liberty::templates $library]
    set group [liberty::child [liberty::child $library cell $cell] pin $pin]
    foreach timing [liberty::children $group timing] {
        foreach table [dict get $timing groups] {
            set name [dict get $table name]
            if {[dict get $table type] ni $liberty::timing_kinds || $name eq "scalar"} {
                continue
            }
            if {![dict exists $templates $name]} {
                error "[dict get $library path]:[dict get $table line]: no template $name"
            }
            set template [dict get $templates $name]
            set first [expr {[dict exists $template variable_1] ? [dict get $template variable_1] : ""}]
            set second [expr {[dict exists $template variable_2] ? [dict get $template variable_2] : ""}]
            if {$first ne "input_net_transition" || $second ne "total_output_net_capacitance"} {
                error "[dict get $library path]:[dict get $table line]: $cell $pin [dict get $table type] indexes '$first' and '$second', not input_net_transition and total_output_net_capacitance"
            }
        }
    }
}

proc check_path::off_grid {value axis what} {
    variable grid_tolerance
    foreach point $axis {
        if {abs($value - $point) <= $grid_tolerance * abs($point)} {
            error "$what [util::fmt $value] lies on the grid point [util::fmt $point]"
        }
    }
}

# The set transitions and loads must fall between the table points that they index:
# the transition in the first cell's tables and the load in the last cell's.
proc check_path::check_conditions {library conditions chain} {
    lassign [check_path::first $chain] - driver driver_input driver_output
    lassign [check_path::last $chain] - macro macro_input macro_output
    foreach entry [dict get $chain cells] {
        lassign $entry - cell input output
        check_path::check_templates $library $cell $output
    }
    foreach condition $conditions {
        lassign $condition label transition load
        foreach kind {cell_rise cell_fall} {
            check_path::off_grid $transition [dict get [liberty::table $library $driver $driver_output $kind -related $driver_input] index_1] \
                "path $label: input transition (s) in $driver $kind"
            check_path::off_grid $load [dict get [liberty::table $library $macro $macro_output $kind -related $macro_input] index_2] \
                "path $label: load (F) in $macro $kind"
        }
    }
}

# REPORT
proc check_path::report_text {corner_name judged command origin limit chain} {
    set lines [list "# Timed paths at $corner_name" ""]
    lappend lines "The chain is [check_path::chain_text $chain]." \
        "We simulate the chain whole in ngspice (\`decks/path.sp\`) and time \`[dict get $chain verilog]\` with OpenSTA on the written Liberty, without wire load." \
        "The input transition is the 20-80 % time of a straight ramp, and delays run from A at 50 % to Y at 50 %." \
        "Every path must be within [util::fmt [expr {100 * $limit}]] % of ngspice." "" \
        "| path | input edge | input transition (ns) | load (fF) | ngspice (ns) | OpenSTA (ns) | error |" \
        "|---|---|---|---|---|---|---|"
    foreach row [dict get $judged rows] {
        lappend lines [format "| %s | %s | %s | %s | %.4f | %.4f | %+.2f %% |" \
            [dict get $row label] [dict get $row edge] \
            [util::fmt [expr {[dict get $row transition] * 1e9}]] [util::fmt [expr {[dict get $row load] * 1e15}]] \
            [expr {[dict get $row simulated] * 1e9}] [expr {[dict get $row timed] * 1e9}] \
            [expr {100 * [dict get $row error]}]]
    }
    set misses [dict get $judged misses]
    lappend lines "" [format "The worst error is %+.2f %% (%s). %s" \
        [expr {100 * [dict get $judged worst_error]}] [dict get $judged worst_label] \
        [expr {[llength $misses] ? "[llength $misses] of [llength [dict get $judged rows]] paths miss the bound ([join $misses {, }])." : "No path misses the bound."}]] \
        "" "Made by \`$command\` from $origin."
    return [join $lines \n]\n
}

# ENTRY POINT
proc check_path::run {corner {report ""} {command ""}} {
    variable conditions
    variable edges
    variable limit
    util::need_tool sta
    set name [dict get $corner name]
    if {$report eq ""} {
        set report [accrue::report path_$name.md]
    }
    if {$command eq ""} {
        set command "tclsh bin/accrue check path --corner $name"
    }
    set chain [check_path::chain $corner]
    set liberty [check_energy::built_library $name]
    set library [liberty::read $liberty]
    check_path::check_conditions $library $conditions $chain

    set simulated [check_path::simulate $corner $conditions]
    set folder [accrue::path build path $name]
    set timed [check_path::sta_delays $liberty $conditions $folder $chain]

    set rows {}
    foreach condition $conditions {
        lassign $condition label transition load
        foreach edge $edges {
            lappend rows [dict create label ${label}_$edge edge $edge transition $transition load $load \
                simulated [dict get $simulated ${label}_$edge] timed [dict get $timed ${label}_$edge]]
        }
    }
    set judged [check_path::judge $rows $limit]
    foreach row [dict get $judged rows] {
        puts [format "%-8s A %-4s %5s ns %4s fF  ngspice %.4f ns  OpenSTA %.4f ns  error %+6.2f %%%s" \
            [dict get $row label] [dict get $row edge] \
            [util::fmt [expr {[dict get $row transition] * 1e9}]] [util::fmt [expr {[dict get $row load] * 1e15}]] \
            [expr {[dict get $row simulated] * 1e9}] [expr {[dict get $row timed] * 1e9}] \
            [expr {100 * [dict get $row error]}] [expr {[dict get $row pass] ? "" : "  MISS"}]]
    }
    util::write_file $report [check_path::report_text $name $judged $command [util::commit] $limit $chain]

    set misses [dict get $judged misses]
    if {[llength $misses]} {
        error [format "timed paths at %s: %d of %d miss %s %% (worst %s at %+.2f %%)" $name \
            [llength $misses] [llength $rows] [util::fmt [expr {100 * $limit}]] \
            [dict get $judged worst_label] [expr {100 * [dict get $judged worst_error]}]]
    }
    return $judged
}

# EVERY CORNER IN ONE SESSION
# libraries: {corner path ...}. One OpenSTA session defines a corner for each library and
# times every condition and edge at each, with lines as sta_script prints them, the
# corner's name ahead of the label.
proc check_path::corners_script {libraries verilog top conditions} {
    variable edges
    set lines [list "define_corners [dict keys $libraries]"]
    dict for {name path} $libraries {
        lappend lines [list read_liberty -corner $name $path]
    }
    lappend lines [list read_verilog $verilog] [list link_design $top]
    foreach condition $conditions {
        lassign $condition label transition load
        lappend lines \
            "set_input_transition [util::fmt [expr {$transition * 1e9}]] \[get_ports A\]" \
            "set_load [util::fmt [expr {$load * 1e12}]] \[get_ports Y\]"
        foreach name [dict keys $libraries] {
            foreach edge $edges {
                lappend lines \
                    "foreach end \[find_timing_paths -unconstrained -${edge}_from \[get_ports A\] -${edge}_to \[get_ports Y\] -scenes $name\] \{" \
                    "  set path \[\$end path\]" \
                    "  set start \[\$path start_path\]" \
                    "  puts \"accrue_path ${name}/${label}_$edge \[get_full_name \[\$start pin\]\] \[\$start edge\] \[get_full_name \[\$end pin\]\] \[\$end end_transition\] \[format %.9e \[\$end data_arrival_time\]\] \[format %.9e \[\$start arrival\]\]\"" \
                    "\}"
            }
        }
    }
    lappend lines "puts accrue_end"
    return [join $lines \n]\n
}

# OpenSTA's delay of every corner, condition and edge, keyed CORNER/LABEL_EDGE.
proc check_path::corners_delays {libraries verilog top conditions folder} {
    variable edges
    dict for {name path} $libraries {
        if {![file readable $path]} {
            error "no Liberty $path for corner $name"
        }
    }
    file mkdir $folder
    set script [file join $folder corners.tcl]
    util::write_file $script [check_path::corners_script $libraries $verilog $top $conditions]
    set output [check_path::run_sta $script]
    util::write_file [file join $folder corners.log] $output
    set expect [dict create]
    foreach name [dict keys $libraries] {
        foreach condition $conditions {
            foreach edge $edges {
                dict set expect $name/[lindex $condition 0]_$edge $edge
            }
        }
    }
    return [check_path::parse_sta $output $expect [file join $folder corners.log]]
}

# Every corner's library in one OpenSTA session against ngspice at that corner, each
# path within the limit. Returns the judged rows by corner.
proc check_path::corners {libraries} {
    variable conditions
    variable edges
    variable limit
    util::need_tool sta
    set chain [check_path::chain [config::corner [lindex [dict keys $libraries] 0]]]
    set timed [check_path::corners_delays $libraries [accrue::path [dict get $chain verilog]] [dict get $chain top] $conditions \
        [accrue::path build path corners]]
    set simulated [run::together [lmap name [dict keys $libraries] {
        list check_path::simulate [config::corner $name] $conditions}]]
    set rows {}
    foreach name [dict keys $libraries] delays $simulated {
        foreach condition $conditions {
            lassign $condition label transition load
            foreach edge $edges {
                lappend rows [dict create label $name/${label}_$edge corner $name edge $edge transition $transition load $load \
                    simulated [dict get $delays ${label}_$edge] timed [dict get $timed $name/${label}_$edge]]
            }
        }
    }
    return [check_path::judge $rows $limit]
}
