namespace eval check_energy {
    variable step 5e-12            ;# wrdata sample step; 20 ps already misses 2 fJ
    variable ta 1e-11
    variable fractions {0.37 0.61} ;# where an unseen point sits inside its interval, per axis
    variable settle_fraction 1e-3
}

# UNSEEN POINTS
# Off the grid in both axes: the first, a middle and the last interval of each
# axis, at a fraction that no halving of an interval reaches.
proc check_energy::unseen_points {index_1 index_2} {
    variable fractions
    lassign $fractions fraction_1 fraction_2
    set points {}
    foreach interval_1 [check_energy::intervals $index_1] {
        foreach interval_2 [check_energy::intervals $index_2] {
            set slew [check_energy::inside $index_1 $interval_1 $fraction_1]
            set load [check_energy::inside $index_2 $interval_2 $fraction_2]
            lappend points [list $slew $load]
        }
    }
    return $points
}

proc check_energy::intervals {index} {
    set count [expr {[llength $index] - 1}]
    if {$count < 1} {
        error "an index needs two values or more, not '$index'"
    }
    return [lsort -integer -unique [list 0 [expr {$count / 2}] [expr {$count - 1}]]]
}

proc check_energy::inside {index interval fraction} {
    set low [lindex $index $interval]
    set high [lindex $index $interval+1]
    return [expr {$low + $fraction * ($high - $low)}]
}

# WAVEFORMS
proc check_energy::read_waveform {path} {
    set columns {}
    set rows {}
    set line_number 0
    foreach line [split [util::read_file $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$line_number == 1 && ![string is double -strict [lindex $line 0]]} {
            set columns $line
            continue
        }
        if {[llength $columns] && [llength $line] != [llength $columns]} {
            error "$path:$line_number: [llength $line] values where [llength $columns] were expected"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path:$line_number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path: no waveform"
    }
    return $rows
}

# Trapezoid rule over column, from t_from to t_to, with linear interpolation at the ends.
proc check_energy::integrate {rows column t_from t_to} {
    set total 0.0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {[llength $previous]} {
            lassign $previous time_0 value_0
            set low [expr {max($time_0, $t_from)}]
            set high [expr {min($time, $t_to)}]
            if {$high > $low} {
                set slope [expr {($value - $value_0) / double($time - $time_0)}]
                set at_low [expr {$value_0 + $slope * ($low - $time_0)}]
                set at_high [expr {$value_0 + $slope * ($high - $time_0)}]
                set total [expr {$total + 0.5 * ($at_low + $at_high) * ($high - $low)}]
            }
        }
        set previous [list $time $value]
    }
    return $total
}

# First time after t_after at which column crosses level in the given direction.
proc check_energy::crossing {rows column level direction t_after} {
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {[llength $previous] && $time > $t_after} {
            lassign $previous time_0 value_0
            set rising [expr {$value_0 < $level && $value >= $level}]
            set falling [expr {$value_0 > $level && $value <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                return [expr {$time_0 + ($level - $value_0) * ($time - $time_0) / double($value - $value_0)}]
            }
        }
        set previous [list $time $value]
    }
    error "no $direction crossing of [util::fmt $level] after [util::fmt $t_after] s"
}

proc check_energy::value_at {rows column time} {
    set previous {}
    foreach row $rows {
        set now [lindex $row 0]
        if {$now >= $time} {
            if {![llength $previous]} {
                return [lindex $row $column]
            }
            lassign $previous time_0 value_0
            set value [lindex $row $column]
            return [expr {$value_0 + ($value - $value_0) * ($time - $time_0) / double($now - $time_0)}]
        }
        set previous [list $now [lindex $row $column]]
    }
    error "time [util::fmt $time] s lies past the waveform"
}

# Columns of the wrdata file: time, v(in), v(out), i(vpwr), i(vpb), i(vgnd), i(vnb), i(vprobe).
proc check_energy::measure_waveform {rows vdd tw positive} {
    variable ta
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set t_mid [expr {$ta + $tw}]
    set t_end [expr {$ta + 2.0 * $tw}]
    set result [dict create]
    foreach edge {rise fall} start [list $ta $t_mid] stop [list $t_mid $t_end] {
        set out_edge [expr {($edge eq "rise") == $positive ? "rise" : "fall"}]
        set t_in [check_energy::crossing $rows 1 $half $edge $start]
        set t_out [check_energy::crossing $rows 2 $half $out_edge $start]
        if {$out_edge eq "rise"} {
            set slew [expr {[check_energy::crossing $rows 2 $high rise $start] - [check_energy::crossing $rows 2 $low rise $start]}]
        } else {
            set slew [expr {[check_energy::crossing $rows 2 $low fall $start] - [check_energy::crossing $rows 2 $high fall $start]}]
        }
        set supplied [expr {-([check_energy::integrate $rows 3 $start $stop] + [check_energy::integrate $rows 4 $start $stop])}]
        dict set result in_$edge [dict create delay [expr {$t_out - $t_in}] slew $slew \
            supplied $supplied load [check_energy::integrate $rows 7 $start $stop] \
            t_cross $t_in start $start stop $stop \
            out_end [check_energy::value_at $rows 2 [expr {$stop - 1e-15}]] out_edge $out_edge]
    }
    return $result
}

# JUDGEMENT
proc check_energy::bound {kind reference} {
    set floor [expr {$kind eq "energy" ? 2e-15 : 2e-12}]
    return [expr {max(0.05 * abs($reference), $floor)}]
}

proc check_energy::judge {kind library reference} {
    set error [expr {$library - $reference}]
    set bound [check_energy::bound $kind $reference]
    return [dict create error $error bound $bound pass [expr {abs($error) <= $bound}]]
}

proc check_energy::worst {judgements} {
    set worst {}
    foreach judgement $judgements {
        set ratio [expr {abs([dict get $judgement error]) / [dict get $judgement bound]}]
        if {$worst eq "" || $ratio > [dict get $worst ratio]} {
            set worst [dict merge $judgement [dict create ratio $ratio]]
        }
    }
    return $worst
}

# WHEN STRINGS
# Evaluates a Liberty boolean (!, &, |, ^, parentheses, 0, 1, pin names) for pin levels.
proc check_energy::when_true {expression levels} {
    set text [string map {" " ""} $expression]
    if {$text eq ""} {
        error "empty when string"
    }
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()*+01]} $text]
    if {[join $tokens ""] ne $text} {
        error "cannot read the when string '$expression'"
    }
    set program {}
    foreach token $tokens {
        switch -- $token {
            ! { append program "!" }
            & - * { append program " && " }
            | - + { append program " || " }
            ^ { append program " != " }
            ( - ) - 0 - 1 { append program $token }
            default {
                if {![dict exists $levels $token]} {
                    error "the when string '$expression' names $token, which has no level"
                }
                append program [expr {[dict get $levels $token] ? 1 : 0}]
            }
        }
    }
    if {[catch {expr $program} value]} {
        error "cannot evaluate the when string '$expression'"
    }
    return [expr {$value ? 1 : 0}]
}

# Leakage power of the state that the pin levels select, from the Liberty's own when strings.
proc check_energy::leakage_for {states levels} {
    set found {}
    foreach state $states {
        if {[check_energy::when_true [dict get $state when] $levels]} {
            lappend found [dict get $state power]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] leakage states match the levels $levels"
    }
    return [lindex $found 0]
}

# TOP PLATE CASE
# Four bit drivers (the buffer's transistors and the sized plate) share one top
# plate, which is either held at ground or left floating, as in charge redistribution.
proc check_energy::top_plate_deck {corner} {
    set vdd [dict get $corner vdd]
    set side [measure::plate_side accrue_bitcap_buf]
    set ramp 1e-10
    set t_end 20e-9
    set drivers {}
    set energies {}
    for {set bit 1} {$bit <= 4} {incr bit} {
        lappend drivers \
            "Vpwr_$bit VPWR_$bit 0 'vdd'" \
            "Vin_$bit in_$bit 0 pwl(0 'start_$bit' 'ta' 'start_$bit' 'ta+ramp' 'end_$bit')" \
            "Xdriver_$bit in_$bit VGND VNB VPB VPWR_$bit out_$bit sky130_fd_sc_hd__buf_2" \
            "Xplate_$bit out_$bit top sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
        lappend energies \
            "meas tran q_$bit integ i(vpwr_$bit) from=0 to=[util::fmt $t_end]" \
            "let {p}_e_$bit = -q_$bit * [util::fmt $vdd]" \
            "print {p}_e_$bit"
    }
    set points {}
    foreach {label rtop starts ends} {
        held_one 1e-3 {0 0 0 0} {1 0 0 0}
        floating_one 1e15 {0 0 0 0} {1 0 0 0}
        floating_all 1e15 {0 0 0 0} {1 1 1 1}
        floating_others_high 1e15 {0 1 1 1} {1 1 1 1}
    } {
        set params [list rtop $rtop]
        foreach bit {1 2 3 4} start $starts end $ends {
            lappend params start_$bit [expr {$start * $vdd}] end_$bit [expr {$end * $vdd}]
        }
        lappend points [dict create label $label params $params]
    }
    return [deck::make [dict create template top_plate corner $corner \
        label "top plate [dict get $corner name]" \
        netlist [kit::subckt sky130_fd_sc_hd__buf_2] \
        fields [dict create ramp [util::fmt $ramp] ta 1e-11 t_end [util::fmt $t_end] \
            max_step 1e-11 drivers [join $drivers \n] energies [join $energies \n]] \
        points $points]]
}

proc check_energy::top_plate_case {corner} {
    set deck [check_energy::top_plate_deck $corner]
    set result [lindex [run::decks [list $deck]] 0]
    set cases {}
    foreach point [dict get $deck points] {
        set label [dict get $point label]
        set energies {}
        for {set bit 1} {$bit <= 4} {incr bit} {
            lappend energies [dict get $result ${label}_e_$bit]
        }
        dict set cases $label [dict create energies $energies v_top [dict get $result ${label}_v_top]]
    }
    return $cases
}

# RUN
proc check_energy::library_path {corner_name} {
    return [accrue::path build lib $corner_name accrue_$corner_name.lib]
}

# Integrates each point's waveform in the worker folder; the result is cached, the waveform is not.
proc check_energy::post {vdd labels windows positive folder result} {
    set values {}
    foreach label $labels tw $windows {
        set rows [check_energy::read_waveform [file join $folder $label.dat]]
        set measured [check_energy::measure_waveform $rows $vdd $tw $positive]
        foreach edge {in_rise in_fall} {
            foreach quantity {delay slew supplied load t_cross start stop out_end} {
                dict set values ${label}_${edge}_$quantity [dict get $measured $edge $quantity]
            }
        }
    }
    return $values
}

proc check_energy::deck {cell corner arc points} {
    variable ta
    variable step
    set description [config::cell $cell]
    set input [lindex [dict get $description inputs] 0]
    set output [lindex [dict get $description outputs] 0]
    set positive [expr {[dict get $description unate] eq "positive"}]
    set vdd [dict get $corner vdd]
    set deck_points {}
    set labels {}
    set windows {}
    set stored {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set label p[incr index]
        set ramp [expr {$slew / 0.6}]
        set slowest 0.0
        foreach kind {cell_rise cell_fall} transition {rise_transition fall_transition} {
            set delay [check_energy::lookup $arc $kind $slew $load]
            set slope [check_energy::lookup $arc $transition $slew $load]
            set slowest [expr {max($slowest, $delay + 6.0 * $slope)}]
        }
        # long enough to settle to 0.1 %, rounded up to whole sample steps
        set tw [expr {ceil((1.5 * ($ramp + $slowest) + 2e-10) / $step) * $step}]
        set tend [expr {$ta + 2.0 * $tw}]
        lappend deck_points [dict create label $label params [list slew $slew cload $load tw $tw] vars [list tend $tend]]
        lappend labels $label
        lappend windows $tw
        foreach edge {in_rise in_fall} {
            foreach quantity {delay slew supplied load t_cross start stop out_end} {
                lappend stored ${label}_${edge}_$quantity
            }
        }
    }
    set deck [deck::make [dict create template energy_ref corner $corner \
        label "$cell [dict get $corner name] energy reference" \
        netlist [measure::netlist $cell] points $deck_points \
        fields [dict create cell $cell input $input output $output \
            instance [measure::instance $description] ta [util::fmt $ta] step [util::fmt $step]]]]
    dict set deck post [list check_energy::post $vdd $labels $windows $positive]
    dict set deck stored [concat [dict get $deck expect] $stored]
    return $deck
}

proc check_energy::lookup {arc kind slew load} {
    set table [dict get $arc $kind]
    return [table::interpolate [dict get $table index_1] [dict get $table index_2] [dict get $table values] $slew $load]
}

# Compares every unseen point of every arc with the library, and raises an error
# naming the misses. Returns the judged rows.
proc check_energy::run {corner} {
    variable settle_fraction
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set path [check_energy::library_path $corner_name]
    set library [liberty::read $path]
    set rows {}
    set decks {}
    set plans {}
    lassign [check_energy::split_cells $library] timed untimed
    foreach cell $untimed {
        puts "$cell has no timing arcs and is not checked"
    }
    foreach cell $timed {
        set data [liberty::cell $library $cell]
        set description [config::cell $cell]
        set input [lindex [dict get $description inputs] 0]
        set output [lindex [dict get $description outputs] 0]
        set arc [check_energy::arc_tables $data $input $output]
        set points [check_energy::unseen_points [dict get $arc rise_power index_1] [dict get $arc rise_power index_2]]
        lappend decks [check_energy::deck $cell $corner $arc $points]
        lappend plans [list $cell $data $arc $points [expr {[dict get $description unate] eq "positive"}] $input]
    }
    if {![llength $decks]} {
        error "$path: no cell with timing to check"
    }
    set failures 0
    puts [format "%-24s %-6s %9s %9s %-9s %11s %11s %9s %9s  %s" cell edge "slew ns" "load pF" quantity library reference error bound result]
    foreach plan $plans result [run::decks $decks] {
        lassign $plan cell data arc points positive input
        set index 0
        foreach point $points {
            lassign $point slew load
            incr index
            foreach edge {in_rise in_fall} before {0 1} {
                set after [expr {1 - $before}]
                set out_edge [expr {($edge eq "in_rise") == $positive ? "rise" : "fall"}]
                set value [dict create]
                foreach quantity {delay slew supplied load t_cross start stop out_end} {
                    dict set value $quantity [dict get $result p${index}_${edge}_$quantity]
                }
                set final [expr {$out_edge eq "rise" ? $vdd : 0.0}]
                if {abs([dict get $value out_end] - $final) > $settle_fraction * $vdd} {
                    error "$cell p$index $edge: the reference window ended before the output settled"
                }
                set power_before [check_energy::leakage_for [dict get $data leakage] [list $input $before]]
                set power_after [check_energy::leakage_for [dict get $data leakage] [list $input $after]]
                set leakage [expr {$power_before * ([dict get $value t_cross] - [dict get $value start]) \
                    + $power_after * ([dict get $value stop] - [dict get $value t_cross])}]
                set reference [measure::internal_energy [dict get $value supplied] \
                    [expr {max([dict get $value load], 0.0)}] $vdd $leakage]
                set checks [list \
                    energy ${out_edge}_power $reference \
                    time cell_$out_edge [dict get $value delay] \
                    time ${out_edge}_transition [dict get $value slew]]
                foreach {kind table measured} $checks {
                    set library_value [check_energy::lookup $arc $table $slew $load]
                    set judgement [check_energy::judge $kind $library_value $measured]
                    set unit [expr {$kind eq "energy" ? 1e15 : 1e12}]
                    set row [dict merge $judgement [dict create cell $cell edge $edge slew $slew load $load \
                        table $table library $library_value reference $measured]]
                    lappend rows $row
                    if {![dict get $judgement pass]} {
                        incr failures
                    }
                    puts [format "%-24s %-6s %9.5f %9.6f %-16s %9.3f %9.3f %+8.3f %7.3f  %s" \
                        $cell $edge [expr {$slew * 1e9}] [expr {$load * 1e12}] $table \
                        [expr {$library_value * $unit}] [expr {$measured * $unit}] \
                        [expr {[dict get $judgement error] * $unit}] [expr {[dict get $judgement bound] * $unit}] \
                        [expr {[dict get $judgement pass] ? "pass" : "MISS"}]]
                }
            }
        }
    }
    puts "energies in fJ, times in ps; bound: the worse of 5 % or 2 fJ (2 ps)"
    util::write_file [accrue::path reports energy_$corner_name.md] [check_energy::report_text $corner_name $rows $untimed]
    if {$failures} {
        error "energy check failed: $failures of [llength $rows] comparisons miss their bound"
    }
    return $rows
}

# The library's cells with timing arcs, and those without (a decap strip), by name.
proc check_energy::split_cells {library} {
    set timed {}
    set untimed {}
    foreach cell [liberty::cells $library] {
        if {[llength [dict get [liberty::cell $library $cell] timing]]} {
            lappend timed $cell
        } else {
            lappend untimed $cell
        }
    }
    return [list $timed $untimed]
}

proc check_energy::arc_tables {data input output} {
    set arc {}
    foreach timing [dict get $data timing] {
        if {[dict get $timing pin] eq $output && [dict get $timing related] eq $input} {
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                dict set arc $kind [dict get $timing $kind]
            }
        }
    }
    foreach power [dict get $data power] {
        if {[dict get $power pin] eq $output && [dict get $power related] eq $input && [dict get $power when] eq ""} {
            foreach kind {rise_power fall_power} {
                dict set arc $kind [dict get $power $kind]
            }
        }
    }
    foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        if {![dict exists $arc $kind]} {
            error "[dict get $data name]: no $kind table from $input to $output"
        }
    }
    return $arc
}

proc check_energy::report_text {corner_name rows {untimed {}}} {
    set groups {}
    foreach row $rows {
        dict lappend groups [list [dict get $row cell] [dict get $row table]] $row
    }
    set lines [list "# Independent energy run at $corner_name" "" \
        "Written by `bin/accrue check energy --corner $corner_name` on [util::commit]." \
        "Each unseen point runs in its own transient of decks/energy_ref.sp, whose supply and load currents are written by `wrdata` every 5 ps and integrated in Tcl by the trapezoid rule." \
        "The leakage of each state comes from the library's own `when` strings, and the library value is interpolated at the point." \
        "The points lie off the grid in both axes, in the first, a middle and the last interval of each axis." \
        "The bound is the worse of 5 % or 2 fJ for energy and of 5 % or 2 ps for delay and slew." "" \
        "| cell | table | points | worst error | its bound | within bound |" \
        "|---|---|---:|---:|---:|---:|"]
    dict for {key group} $groups {
        lassign $key cell table
        set worst [check_energy::worst $group]
        set unit [expr {[string match *power $table] ? 1e15 : 1e12}]
        set name [expr {$unit == 1e15 ? "fJ" : "ps"}]
        set passed 0
        foreach row $group {
            incr passed [dict get $row pass]
        }
        lappend lines [format "| %s | %s | %d | %+.3f %s | %.3f %s | %d of %d |" $cell $table [llength $group] \
            [expr {[dict get $worst error] * $unit}] $name [expr {[dict get $worst bound] * $unit}] $name \
            $passed [llength $group]]
    }
    if {[llength $untimed]} {
        lappend lines "" "[join $untimed {, }] [expr {[llength $untimed] > 1 ? "have" : "has"}] no timing arcs and [expr {[llength $untimed] > 1 ? "are" : "is"}] not checked here."
    }
    return [join $lines \n]\n
}

proc check_energy::top_plate_report {corner} {
    set corner_name [dict get $corner name]
    set cases [check_energy::top_plate_case $corner]
    set library [liberty::read [check_energy::library_path $corner_name]]
    set data [liberty::cell $library accrue_bitcap_buf]
    set arc [check_energy::arc_tables $data A Y]
    # the deck's full ramp of 0.1 ns is an input transition (20-80 %) of 0.06 ns
    set library_rise [check_energy::lookup $arc rise_power 0.06e-9 0.5e-15]
    set library_fall [check_energy::lookup $arc fall_power 0.06e-9 0.5e-15]
    set titles {
        held_one {top plate held at ground, bit 1 rises (the library's condition)}
        floating_one {top plate floating, bit 1 rises, bits 2 to 4 stay low}
        floating_all {top plate floating, all four bits rise together}
        floating_others_high {top plate floating, bit 1 rises, bits 2 to 4 stay high}
    }
    set lines [list "# Bit drivers on a shared top plate at $corner_name" "" \
        "Written by `bin/accrue report top-plate --corner $corner_name` on [util::commit], from one run of decks/top_plate.sp." \
        "Four drivers (the transistors of sky130_fd_sc_hd__buf_2, each with its own VPWR source) drive four sized cap_mim_m3_1 plates whose other sides share one top plate." \
        "The top plate is either held at ground or left floating (1 PΩ to ground). Each input ramps in 0.1 ns, and each driver's energy is VDD times the charge from its VPWR over 20 ns." "" \
        "| case | bit 1 (fJ) | bit 2 (fJ) | bit 3 (fJ) | bit 4 (fJ) | top plate at the end (V) |" \
        "|---|---:|---:|---:|---:|---:|"]
    dict for {label title} $titles {
        set energies [lmap energy [dict get $cases $label energies] {format %.2f [expr {$energy * 1e15}]}]
        lappend lines "| $title | [join $energies { | }] | [format %.3f [dict get $cases $label v_top]] |"
    }
    lappend lines "" \
        "The library gives accrue_bitcap_buf a rise_power of [format %.2f [expr {$library_rise * 1e15}]] fJ and a fall_power of [format %.2f [expr {$library_fall * 1e15}]] fJ at 0.06 ns and 0.5 fF, because it is characterised with the plate on VGND." \
        "Its figures hold only where the plate's other side sits at a fixed voltage." \
        "Where the top plate floats, a driver sees its plate in series with the others, all drivers that switch together draw almost nothing for their plates, and drivers that hold a level exchange charge with no event of their own." \
        "A DAC whose top plate floats during conversion needs its own energy figures from a simulation of the array."
    set path [accrue::path reports top_plate_$corner_name.md]
    util::write_file $path [join $lines \n]\n
    return $path
}
