namespace eval check_disable {
    # Pull resistors of the check: a ladder of units, where one unit sets R*C on Z to
    # 0.5 ps. A longer lag blurs the kit three-state buffer's turn-off into the charge
    # that drains from its inner node through Z some 10 ps later, and the pull delays then
    # jump with R. The unit stays within 1 and 25 ohms. Below 1 ohm the offset R*I_on falls
    # to tens of microvolts, which ngspice does not resolve (0.5 ohm strayed by 8 ps), and
    # four units of 25 ohms already offset that buffer's Z by 12 mV of the 180 mV across
    # its switch.
    variable ladder {1 2 3 4}
    variable unit_lag 0.5e-12
    variable unit_limits {1.0 25.0}
    variable bend_limit 0.05e-12      ;# a line whose worst residual is larger gives way to a quadratic
    variable fit_limit 0.5e-12        ;# worst residual allowed of the quadratic
    variable fraction 0.37            ;# unseen slew inside its interval
}

# PULL-RESISTOR CHECK
# A pull resistor toward the opposite rail cannot hold Z at its level before the edge
# unless it is many times the switch's on resistance, and with the 1.5 pF plate it then
# measures its own R*C. The resistor here pulls Z toward the same hold level as the
# switch-current method, so its delay (Z's offset from the hold level falling to 10 %)
# tends to the switch-current delay as R goes to zero, and the plate and load add a lag
# that grows with R. The held copy gives the switch-current delay at the same slew.
proc check_disable::resistors {capacitance} {
    variable ladder
    variable unit_lag
    variable unit_limits
    lassign $unit_limits least most
    if {$capacitance <= 0} {
        error "Z's capacitance [util::fmt $capacitance] F is not positive"
    }
    set unit [expr {min(max($unit_lag / $capacitance, $least), $most)}]
    return [lmap step $ladder {expr {$step * $unit}}]
}

# The switch current falls through its level on Z driven high and rises through it
# on Z driven low.
proc check_disable::crossing {level} {
    return [dict get {high fall low rise} $level]
}

# Measures of one pulled copy, less its copy pulled toward the driven level through the
# same resistor, which carries only what the enable edge couples into Z. ngspice's meas
# keeps its result and the level that it is asked to cross to seven significant digits,
# which on Z near 1.62 V is 1 uV, while the offset is R*I_on, from 50 uV to a few mV at
# one unit. The offset is therefore measured on Z less the hold level, so that its own
# seven digits are kept.
proc check_disable::pull_measures {name level node hold rail_node rail t_on} {
    set off_fraction $disable::off_fraction
    return [list "let offset_wave_$name = v($node) - $hold - (v($rail_node) - $rail)" \
        "meas tran offset_$name find offset_wave_$name at=$t_on" \
        "let target_$name = [util::fmt $off_fraction]*offset_$name" \
        "meas tran t_$name when offset_wave_$name=target_$name [check_disable::crossing $level]=1" \
        "let {p}_pull_$name = t_$name - t_half" \
        "let {p}_offset_$name = offset_$name" \
        "print {p}_pull_$name {p}_offset_$name"]
}

# The energy reference's options, with the cell's own abstol where that is larger
proc check_disable::pull_options {description} {
    set options [check_energy::options $description]
    if {![dict exists $description abstol]} {
        return $options
    }
    set own [dict get $description abstol]
    if {![regexp {\mabstol=(\S+)} $options -> reference]} {
        error "the reference options '$options' set no abstol"
    }
    if {$own > $reference} {
        set options [regsub {\mabstol=\S+} $options abstol=[util::fmt $own]]
    }
    return $options
}

# capacitance is Z's own, to which each point's load is added for its resistors
proc check_disable::pull_deck {description netlist corner slews loads capacitance} {
    variable ladder
    set off_fraction $disable::off_fraction
    set pins [disable::pins $description]
    set fields [disable::fields $description $pins $corner]
    # A rail copy of accrue_sample_pmos pulled to VDD through 1 ohm stops at its first
    # step at abstol 1e-15 A, so the check takes the energy reference's options, which
    # run the cells with a hold plate at abstol 1e-14 A for the same kind of fault. A
    # cell that converges on larger currents in its own decks keeps its own abstol: at
    # ff_n40C_1v95 the rail copy of accrue_sample_pmos stopped at 20 fs on its enable_b
    # by Gear at 1e-14 A, and runs at its own 1e-13 A.
    dict set fields options [check_disable::pull_options $description]
    set rails [dict create high [util::fmt [dict get $corner vdd]] low 0]
    set instances {}
    set measures {}
    set names {}
    set parameters {}
    set index 0
    foreach step $ladder {
        lappend parameters "r_[incr index]=1"
    }
    foreach level {high low} {
        set hold [dict get $fields hold_$level]
        set rail [dict get $rails $level]
        set rail_node [expr {$level eq "high" ? "rail_high" : 0}]
        set crossing [check_disable::crossing $level]
        lappend instances [disable::instance $description $pins X${level}_0 z_${level}_0 data_$level] \
            "Vsense_$level z_${level}_0 hold_$level 0" "Cload_${level}_0 z_${level}_0 0 'cload'" \
            [disable::instance $description $pins X${level}_rail_0 z_${level}_rail_0 data_$level] \
            "Vsense_${level}_rail z_${level}_rail_0 $rail_node 0" "Cload_${level}_rail_0 z_${level}_rail_0 0 'cload'"
        lappend measures "let switch_$level = i(vsense_$level) - i(vsense_${level}_rail)" \
            "meas tran i_on_$level find switch_$level at=[dict get $fields t_on]" \
            "let level_$level = [util::fmt $off_fraction]*i_on_$level" \
            "meas tran t_off_$level when switch_$level=level_$level $crossing=1" \
            "let {p}_held_$level = t_off_$level - t_half" "let {p}_i_on_$level = i_on_$level" \
            "print {p}_held_$level {p}_i_on_$level"
        lappend names held_$level i_on_$level
        set index 0
        foreach step $ladder {
            incr index
            set node z_${level}_$index
            set rail_copy z_${level}_rail_$index
            lappend instances [disable::instance $description $pins X${level}_$index $node data_$level] \
                "Rpull_${level}_$index $node hold_$level 'r_$index'" "Cload_${level}_$index $node 0 'cload'" \
                [disable::instance $description $pins X${level}_rail_$index $rail_copy data_$level] \
                "Rpull_${level}_rail_$index $rail_copy $rail_node 'r_$index'" "Cload_${level}_rail_$index $rail_copy 0 'cload'"
            lappend measures {*}[check_disable::pull_measures ${level}_$index $level $node $hold $rail_copy $rail \
                [dict get $fields t_on]]
            lappend names pull_${level}_$index offset_${level}_$index
        }
    }
    dict set fields instances [join $instances \n]
    dict set fields measures [join $measures \n]
    dict set fields resistor_params ".param [join $parameters { }]"
    set points {}
    set plan {}
    set index 0
    foreach slew $slews {
        foreach load $loads {
            set resistances [check_disable::resistors [expr {$capacitance + $load}]]
            set point [disable::point p[incr index] $slew $load]
            set number 0
            foreach resistance $resistances {
                dict lappend point params r_[incr number] $resistance
            }
            lappend points $point
            lappend plan [list $slew $load $resistances]
        }
    }
    set deck [deck::make [dict create template disable_pull corner $corner fields $fields netlist $netlist \
        label "[dict get $description name] [dict get $corner name] disable check" \
        points $points point_names $names]]
    dict set deck plan $plan
    return $deck
}

# Least squares polynomial of degree 1 or 2. Returns the coefficients from the
# constant up and the worst residual.
proc check_disable::polyfit {xs ys degree} {
    set size [expr {$degree + 1}]
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach x $xs y $ys {
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + $x ** ($row + $column)}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $y * $x ** $row}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {abs($matrix($best,$pivot)) < 1e-300} {
            error "the fit of degree $degree has no unique solution for x = $xs"
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {$matrix($row,$size) / $matrix($row,$row)}]
    }

    set worst 0.0
    foreach x $xs y $ys {
        set fitted 0.0
        set power 0
        foreach coefficient $coefficients {
            set fitted [expr {$fitted + $coefficient * $x ** $power}]
            incr power
        }
        set worst [expr {max($worst, abs($y - $fitted))}]
    }
    return [list $coefficients $worst]
}

# Delay at zero resistance. A line serves while every point lies within the bend
# limit of it; otherwise a quadratic is fitted, which needs four points or more so
# that its own residual still says whether the points follow it.
proc check_disable::extrapolate {resistances delays} {
    variable bend_limit
    variable fit_limit
    if {[llength $resistances] != [llength $delays]} {
        error "[llength $resistances] resistances for [llength $delays] delays"
    }
    if {[llength $resistances] < 3} {
        error "an extrapolation needs three points or more, not [llength $resistances]"
    }
    foreach resistance $resistances delay $delays {
        util::number $resistance "pull resistance"
        util::number $delay "pull delay"
    }
    if {[llength [lsort -real -unique $resistances]] != [llength $resistances]} {
        error "the pull resistances $resistances repeat"
    }
    lassign [check_disable::polyfit $resistances $delays 1] line line_residual
    if {$line_residual <= $bend_limit} {
        return [dict create d0 [lindex $line 0] kind line residual $line_residual slope [lindex $line 1]]
    }
    if {[llength $resistances] < 4} {
        error "the points bend by [util::fmt $line_residual] s off a line, and three points leave a quadratic no residual"
    }
    lassign [check_disable::polyfit $resistances $delays 2] quadratic residual
    if {$residual > $fit_limit} {
        error "the points lie up to [util::fmt $residual] s off a quadratic in R, past [util::fmt $fit_limit] s"
    }
    return [dict create d0 [lindex $quadratic 0] kind quadratic residual $residual slope [lindex $quadratic 1]]
}

# LIBRARY
# Every three_state_disable arc of a library, read back. A three-state output without one fails.
proc check_disable::library_arcs {library} {
    set arcs {}
    foreach cell [liberty::cells $library] {
        set data [liberty::cell $library $cell]
        dict for {pin attributes} [dict get $data pins] {
            if {![dict exists $attributes three_state]} {
                continue
            }
            set found {}
            foreach timing [dict get $data timing] {
                if {[dict get $timing pin] eq $pin && [dict get $timing type] eq "three_state_disable"} {
                    lappend found $timing
                }
            }
            if {[llength $found] != 1} {
                error "[dict get $library path]: $cell pin $pin has three_state and [llength $found] three_state_disable arcs"
            }
            set timing [lindex $found 0]
            set kinds {}
            foreach kind {cell_rise cell_fall} {
                if {![dict exists $timing $kind]} {
                    continue
                }
                if {![dict exists $timing $kind index_1] || [dict exists $timing $kind index_2]} {
                    error "[dict get $library path]: $cell pin $pin: the three_state_disable $kind is not a table of input transition alone"
                }
                lappend kinds $kind
            }
            if {![llength $kinds]} {
                error "[dict get $library path]: $cell pin $pin: the three_state_disable arc has no cell_rise or cell_fall"
            }
            set capacitance [expr {[dict exists $attributes capacitance] ? [dict get $attributes capacitance] : 0.0}]
            lappend arcs [dict create cell $cell pin $pin related [dict get $timing related] \
                sense [dict get $timing sense] timing $timing kinds $kinds \
                capacitance $capacitance max_capacitance [dict get $attributes max_capacitance]]
        }
    }
    if {![llength $arcs]} {
        error "[dict get $library path]: no three-state output to check"
    }
    return $arcs
}

# The check's rows for one cell from its deck's result: per slew, load and level,
# the table value, the held simulation, the extrapolated pull delay and the judgement.
proc check_disable::judge_cell {entry plan result} {
    set rows {}
    set index 0
    foreach item $plan {
        lassign $item slew load resistors
        set label p[incr index]
        foreach level {high low} kind {cell_fall cell_rise} {
            if {$kind ni [dict get $entry kinds]} {
                continue
            }
            set delays {}
            for {set number 1} {$number <= [llength $resistors]} {incr number} {
                lappend delays [util::number [dict get $result ${label}_pull_${level}_$number] "$label pull delay"]
            }
            set context "[dict get $entry cell] $kind at [util::fmt $slew] s and [util::fmt $load] F"
            try {
                set fit [check_disable::extrapolate $resistors $delays]
            } on error message {
                error "$context: $message"
            }
            set library [check_energy::lookup_1d [dict get $entry timing] $kind $slew]
            set judgement [check_energy::judge time $library [dict get $fit d0]]
            lappend rows [dict merge $judgement [dict create cell [dict get $entry cell] kind $kind \
                slew $slew load $load library $library reference [dict get $fit d0] \
                held [dict get $result ${label}_held_$level] fit [dict get $fit kind] \
                residual [dict get $fit residual] delays $delays resistances $resistors]]
        }
    }
    return $rows
}

# Checks every three_state_disable arc of the written library at unseen slews, with
# no external load and at the largest, and writes the report. Raises an error naming
# the misses. cells is a command prefix that gives a cell's description and netlist.
proc check_disable::check {corner {path {}} {cells check_disable::cell_source}} {
    set corner_name [dict get $corner name]
    if {$path eq ""} {
        set path [check_energy::built_library $corner_name]
    }
    set library [liberty::read $path]
    set decks {}
    set entries {}
    foreach entry [check_disable::library_arcs $library] {
        set cell [dict get $entry cell]
        lassign [{*}$cells $cell] description netlist
        set pins [disable::pins $description]
        foreach {key value} [list pin [dict get $pins output] related [dict get $pins enable] sense [dict get $pins sense]] {
            if {[dict get $entry $key] ne $value} {
                error "$path: $cell three_state_disable has $key '[dict get $entry $key]' where its description gives '$value'"
            }
        }
        set slews [check_energy::unseen_slews [dict get $entry timing [lindex [dict get $entry kinds] 0] index_1] $check_disable::fraction]
        set largest [expr {[dict get $entry max_capacitance] - [dict get $entry capacitance]}]
        if {$largest <= 0} {
            error "$path: $cell pin [dict get $entry pin] has max_capacitance [util::fmt [dict get $entry max_capacitance]] F, not above its own [util::fmt [dict get $entry capacitance]] F"
        }
        lappend decks [check_disable::pull_deck $description $netlist $corner $slews [list 0.0 $largest] \
            [dict get $entry capacitance]]
        lappend entries $entry
    }
    set rows {}
    foreach entry $entries deck $decks result [run::decks $decks] {
        lappend rows {*}[check_disable::judge_cell $entry [dict get $deck plan] $result]
    }

    set failures 0
    puts [format "%-26s %-9s %9s %9s %10s %10s %10s %-9s %8s %7s  %s" cell table "slew ns" "load pF" \
        "table ps" "held ps" "pull ps" fit "error" bound result]
    foreach row $rows {
        if {![dict get $row pass]} {
            incr failures
        }
        puts [format "%-26s %-9s %9.5f %9.5f %10.3f %10.3f %10.3f %-9s %+8.3f %7.3f  %s" \
            [dict get $row cell] [dict get $row kind] [expr {[dict get $row slew] * 1e9}] \
            [expr {[dict get $row load] * 1e12}] [expr {[dict get $row library] * 1e12}] \
            [expr {[dict get $row held] * 1e12}] [expr {[dict get $row reference] * 1e12}] [dict get $row fit] \
            [expr {[dict get $row error] * 1e12}] [expr {[dict get $row bound] * 1e12}] \
            [expr {[dict get $row pass] ? "pass" : "MISS"}]]
    }
    util::write_file [accrue::report disable_$corner_name.md] [check_disable::report_text $corner_name $path $rows $entries]
    if {$failures} {
        error "disable check failed: $failures of [llength $rows] delays miss their bound"
    }
    return $rows
}

proc check_disable::cell_source {cell} {
    return [list [config::cell $cell] [measure::netlist $cell]]
}

proc check_disable::report_text {corner_name path rows {entries {}}} {
    variable ladder
    variable unit_lag
    variable unit_limits
    set lines [list "# Three-state disable delays at $corner_name" "" \
        "Written by `bin/accrue check disable --corner $corner_name` on [util::commit], from [file tail $path]." \
        "The library's three_state_disable tables come from the switch-current method: Z is held 10 % of the swing from its driven level through a 0 V sense, beside a rail copy of the cell held at the driven level, whose sense carries only what the enable edge couples into Z. The delay runs from the enable pin at 50 % to the first time the switch current (the first sense current less the rail copy's) falls to 10 % of its on value." \
        "The check runs a second method at slews that no table point or midpoint reaches (0.37 of the first, a middle and the last interval): Z is pulled toward the same hold level through [join $ladder {, }] units of resistance, each beside a rail copy pulled toward the driven level through the same resistor, the delay runs to the first time Z's offset from the hold level less the rail copy's offset falls to 10 %, and the delays are extrapolated to zero resistance." \
        "One unit sets R·C on Z (its capacitance in the library plus the load) to [util::fmt [expr {$unit_lag * 1e12}]] ps, within [lindex $unit_limits 0] and [lindex $unit_limits 1] Ω." \
        "A line serves where every point lies within 0.05 ps of it, and a quadratic where the plate's lag bends the points." \
        "Each slew runs with no external load and with the largest (max_capacitance less Z's own capacitance), and the held copy at the same slew is listed beside the table value." \
        "cell_rise is the 0 to Z delay and cell_fall the 1 to Z delay. The bound is the worse of 5 % or 2 ps." "" \
        "| cell | table | slew (ns) | load (pF) | table (ps) | held (ps) | pull, R = 0 (ps) | fit | error (ps) | bound (ps) | within |" \
        "|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|"]
    foreach row $rows {
        lappend lines [format "| %s | %s | %.5f | %.5f | %.3f | %.3f | %.3f | %s | %+.3f | %.3f | %s |" \
            [dict get $row cell] [dict get $row kind] [expr {[dict get $row slew] * 1e9}] \
            [expr {[dict get $row load] * 1e12}] [expr {[dict get $row library] * 1e12}] \
            [expr {[dict get $row held] * 1e12}] [expr {[dict get $row reference] * 1e12}] [dict get $row fit] \
            [expr {[dict get $row error] * 1e12}] [expr {[dict get $row bound] * 1e12}] \
            [expr {[dict get $row pass] ? "yes" : "no"}]]
    }
    set groups {}
    foreach row $rows {
        dict lappend groups [list [dict get $row cell] [dict get $row kind]] $row
    }
    lappend lines "" "| cell | table | worst error (ps) | its bound (ps) | within bound |" "|---|---|---:|---:|---:|"
    dict for {key group} $groups {
        lassign $key cell kind
        set worst [check_energy::worst $group]
        set passed 0
        foreach row $group {
            incr passed [dict get $row pass]
        }
        lappend lines [format "| %s | %s | %+.3f | %.3f | %d of %d |" $cell $kind \
            [expr {[dict get $worst error] * 1e12}] [expr {[dict get $worst bound] * 1e12}] $passed [llength $group]]
    }
    foreach entry $entries {
        foreach kind {cell_rise cell_fall} {
            if {$kind ni [dict get $entry kinds]} {
                lappend lines "" "The $kind table of [dict get $entry cell] is left out of the library and is not checked here."
            }
        }
    }
    return [join $lines \n]\n
}
