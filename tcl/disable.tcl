namespace eval disable {
    variable ta 1e-10                 ;# enable ramp start
    variable hold_fraction 0.1        ;# Z is held this share of the swing from its driven level
    variable off_fraction 0.1         ;# the switch is off once its current falls to this share
    variable end_fraction 0.01        ;# share of the on current still allowed at the end of a point
    variable level_tolerance 0.01     ;# driven level of Z against its rail, share of VDD
    variable tail 5e-10
    variable step_cap 2e-12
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

# PINS
# The data pin, the enable pin and its disabling edge, from the output's function
# and three_state strings (three_state {Z "!EN"} in the cell description).
proc disable::pins {description} {
    set cell [dict get $description name]
    set output [lindex [dict get $description outputs] 0]
    set function [dict get $description function]
    if {![dict exists $description three_state] || ![dict exists [dict get $description three_state] $output]} {
        error "$cell: the cell description gives no three_state string for $output"
    }
    if {![dict exists $function $output]} {
        error "$cell: the cell description gives no function for $output"
    }
    set three_state [dict get $description three_state $output]
    set data [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $function $output]]]
    set enable [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $three_state]]
    if {[llength $data] != 1 || [llength $enable] != 1 || $data eq $enable} {
        error "$cell: needs one data pin and one other enable pin, not '$data' and '$enable'"
    }
    foreach pin [concat $data $enable] {
        if {$pin ni [dict get $description inputs]} {
            error "$cell: $pin is not an input of the cell"
        }
    }

    # the level at which three_state holds is the disabled one
    set off {}
    foreach level {0 1} {
        if {[check_energy::when_true $three_state [list $enable $level]]} {
            lappend off $level
        }
    }
    if {[llength $off] != 1} {
        error "$cell: the three_state string '$three_state' does not pick one level of $enable"
    }
    set edge [expr {$off == 1 ? "rise" : "fall"}]
    return [dict create data $data enable $enable output $output edge $edge \
        sense [expr {$edge eq "rise" ? "positive_unate" : "negative_unate"}]]
}

proc disable::instance {description pins name output_node data_node} {
    set nodes {}
    foreach port [dict get $description ports] {
        if {$port eq [dict get $pins data]} {
            lappend nodes $data_node
        } elseif {$port eq [dict get $pins output]} {
            lappend nodes $output_node
        } elseif {$port eq [dict get $pins enable]} {
            lappend nodes $port
        } elseif {[dict exists [measure::rails $description] $port]} {
            lappend nodes [dict get [measure::rails $description] $port]
        } else {
            error "[dict get $description name]: no node for the port $port"
        }
    }
    return "$name $nodes [dict get $description name]"
}

# The levels deck drives the data pin low in s0 and high in s1 with the switch on,
# and lists Z's level first. Z must sit at its rail, so that a hold 10 % off it
# is 10 % of the swing from the driven level.
proc disable::check_states {states vdd cell} {
    variable level_tolerance
    foreach state {s0 s1} rail [list 0.0 $vdd] {
        if {![dict exists $states $state levels] || ![llength [dict get $states $state levels]]} {
            error "$cell: the states give no levels for $state"
        }
        set level [util::number [lindex [dict get $states $state levels] 0] "$cell $state level of the output"]
        if {abs($level - $rail) > $level_tolerance * $vdd} {
            error "$cell: Z is driven to [util::fmt $level] V in $state, not to its rail of [util::fmt $rail] V"
        }
    }
}

# DECKS
proc disable::fields {description pins corner} {
    variable ta
    variable hold_fraction
    variable off_fraction
    set vdd [dict get $corner vdd]
    set rise [expr {[dict get $pins edge] eq "rise"}]
    return [dict create cell [dict get $description name] ta [util::fmt $ta] \
        options [measure::cell_options $deck::options $description] \
        enable [dict get $pins enable] edge [dict get $pins edge] \
        enabled [expr {$rise ? 0 : "'vdd'"}] disabled [expr {$rise ? "'vdd'" : 0}] \
        half [util::fmt [expr {0.5 * $vdd}]] t_on [util::fmt [expr {0.9 * $ta}]] \
        hold_high [util::fmt [expr {(1.0 - $hold_fraction) * $vdd}]] \
        hold_low [util::fmt [expr {$hold_fraction * $vdd}]] \
        off_fraction [util::fmt $off_fraction]]
}

proc disable::point {label slew cload} {
    variable ta
    variable tail
    variable step_cap
    set ramp [expr {$slew / 0.6}]
    return [dict create label $label params [list slew $slew cload $cload] \
        vars [list tstop [expr {$ta + 2.0 * $ramp + $tail}] tmax [expr {min($step_cap, $ramp / 10.0)}]]]
}

proc disable::deck {description netlist corner slews {cload 0.0} {template disable}} {
    set pins [disable::pins $description]
    set fields [disable::fields $description $pins $corner]
    dict set fields instance_high [disable::instance $description $pins Xhigh z_high data_high]
    dict set fields instance_low [disable::instance $description $pins Xlow z_low data_low]
    dict set fields instance_high_rail [disable::instance $description $pins Xhigh_rail z_high_rail data_high]
    dict set fields instance_low_rail [disable::instance $description $pins Xlow_rail z_low_rail data_low]
    set points {}
    set index 0
    foreach slew $slews {
        lappend points [disable::point p[incr index] $slew $cload]
    }
    return [deck::make [dict create template $template corner $corner fields $fields netlist $netlist \
        label "[dict get $description name] [dict get $corner name] disable" points $points]]
}

# From one point's printed values to the delays of both levels. Z driven high
# ends in 1 to Z, Z driven low in 0 to Z.
proc disable::point_delays {result label context} {
    variable end_fraction
    foreach name {t_half i_on_high i_on_low delay_high delay_low i_end_high i_end_low} {
        set value($name) [util::number [dict get $result ${label}_$name] "$context $name"]
    }
    foreach level {high low} sign {1 -1} {
        if {$sign * $value(i_on_$level) <= 0} {
            error "$context: the on current with Z driven $level is [util::fmt $value(i_on_$level)] A, which flows the wrong way"
        }
        if {abs($value(i_end_$level)) > $end_fraction * abs($value(i_on_$level))} {
            error "$context: the switch still carries [util::fmt $value(i_end_$level)] A of [util::fmt $value(i_on_$level)] A with Z driven $level at the end"
        }
    }
    return [dict create one_to_z $value(delay_high) zero_to_z $value(delay_low) \
        i_on_high $value(i_on_high) i_on_low $value(i_on_low)]
}

proc disable::key {slew} {
    return [format %.6e $slew]
}

# Runs the switch-current method at every slew in one session. Returns key -> delays.
proc disable::measure {description netlist corner slews {template disable}} {
    if {![llength $slews]} {
        return {}
    }
    set slews [lsort -real $slews]
    set deck [disable::deck $description $netlist $corner $slews 0.0 $template]
    set result [lindex [run::decks [list $deck]] 0]
    set measured {}
    set index 0
    foreach slew $slews {
        set label p[incr index]
        dict set measured [disable::key $slew] \
            [disable::point_delays $result $label "[dict get $description name] disable at [util::fmt $slew] s"]
    }
    return $measured
}

# TABLE
# One-dimensional refinement by the grid's rule and point limit: every midpoint against
# the line between its ends, within 2.5 % or 1 ps, and the worst splits first where the
# axis has no room for all. The base slews and their midpoints run in one session, so a
# table that needs no split costs one deck.
proc disable::refine {measure slews {label table}} {
    set slews [lsort -real -unique $slews]
    set values [{*}$measure [concat $slews [grid::midpoints $slews]]]
    set round 0
    while 1 {
        incr round
        set scores {}
        set misses {}
        foreach low [lrange $slews 0 end-1] high [lrange $slews 1 end] middle [grid::midpoints $slews] {
            foreach quantity {zero_to_z one_to_z} {
                set value [dict get $values [disable::key $middle] $quantity]
                set miss [grid::miss delay \
                    [dict get $values [disable::key $low] $quantity] \
                    [dict get $values [disable::key $high] $quantity] $value]
                if {$miss > 0} {
                    set scores [grid::worse $scores $middle [expr {$miss / [grid::allowed delay $value]}]]
                    lappend misses [list $quantity $middle $miss $low $high]
                }
            }
        }
        if {![llength $misses]} {
            break
        }
        set wider [grid::insert_sorted $slews [grid::first_splits $scores [expr {$grid::axis_limit - [llength $slews]}]]]
        if {[llength $wider] == [llength $slews]} {
            break
        }
        if {$grid::committed ne ""} {
            lassign [lindex [lsort -real -decreasing -index 2 $misses] 0] quantity middle miss low high
            error [format "%s: the committed grid needs a split (%d midpoints miss): %s misses its midpoint between the input transitions %.7g and %.7g ns by %.3g ps, past half the bound; 'make lib' grows the grid" \
                $label [llength $misses] $quantity [expr {$low * 1e9}] [expr {$high * 1e9}] [expr {$miss * 1e12}]]
        }
        set slews $wider
        set wanted {}
        foreach middle [grid::midpoints $slews] {
            if {![dict exists $values [disable::key $middle]]} {
                lappend wanted $middle
            }
        }
        set values [dict merge $values [{*}$measure $wanted]]
    }
    return [dict create index_1 $slews values $values misses $misses rounds $round]
}

# The three_state_disable arc of a cell. OpenSTA's LibertyBuilder::makeTristateDisableArcs
# reads cell_rise as the 0 to Z transition (tr0Z) and cell_fall as 1 to Z (tr1Z). Z does
# not move when the switch opens, because the hold plate or the net's next driver sets
# its level, so the arc carries no edge of its own and its transitions are scalar zeros.
proc disable::arc {description netlist corner slews} {
    set pins [disable::pins $description]
    lassign [grid::start [dict get $description name] [dict get $pins enable] [dict get $pins output] \
        three_state_disable $slews] slews
    set refined [disable::refine [list disable::measure $description $netlist $corner] $slews \
        "[dict get $description name] [dict get $corner name] [dict get $pins enable]-[dict get $pins output] three_state_disable"]
    set index [dict get $refined index_1]
    set values [dict get $refined values]
    set arc [dict create related [dict get $pins enable] pin [dict get $pins output] \
        sense [dict get $pins sense] type three_state_disable index_1 $index \
        cell_rise [lmap slew $index {dict get $values [disable::key $slew] zero_to_z}] \
        cell_fall [lmap slew $index {dict get $values [disable::key $slew] one_to_z}] \
        rise_transition 0.0 fall_transition 0.0 \
        misses [dict get $refined misses] rounds [dict get $refined rounds]]
    return [disable::leave_out [dict get $description name] $arc]
}

# A table whose midpoints still miss when the axis is full is left out with its transition.
proc disable::leave_out {cell arc} {
    set left_out {}
    foreach miss [dict get $arc misses] {
        lassign $miss quantity slew error
        set table [expr {$quantity eq "zero_to_z" ? "cell_rise" : "cell_fall"}]
        if {![dict exists $left_out $table] || $error > [lindex [dict get $left_out $table] 1]} {
            dict set left_out $table [list $slew $error $quantity]
        }
    }
    dict for {table worst} $left_out {
        lassign $worst slew error
        puts [format "%s %s-%s: three_state_disable %s left out, its midpoint misses by %.3g ps at %.4g ns" \
            $cell [dict get $arc related] [dict get $arc pin] $table [expr {$error * 1e12}] [expr {$slew * 1e9}]]
        dict unset arc $table
        dict unset arc [dict get {cell_rise rise_transition cell_fall fall_transition} $table]
    }
    dict set arc left_out $left_out
    return $arc
}

# The interface for the characterisation: one arc dict, indexed by the enable pin's
# input transition only, from one session per cell unless a midpoint misses.
proc disable::table {cell corner states slews} {
    set description [config::cell $cell]
    disable::check_states $states [dict get $corner vdd] $cell
    return [disable::arc $description [measure::netlist $cell] $corner $slews]
}

# PULL-RESISTOR CHECK
# A pull resistor toward the opposite rail cannot hold Z at its level before the edge
# unless it is many times the switch's on resistance, and with the 1.5 pF plate it then
# measures its own R*C. The resistor here pulls Z toward the same hold level as the
# switch-current method, so its delay (Z's offset from the hold level falling to 10 %)
# tends to the switch-current delay as R goes to zero, and the plate and load add a lag
# that grows with R. The held copy gives the switch-current delay at the same slew.
proc disable::resistors {capacitance} {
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
proc disable::crossing {level} {
    return [dict get {high fall low rise} $level]
}

# Measures of one pulled copy, less its copy pulled toward the driven level through the
# same resistor, which carries only what the enable edge couples into Z. ngspice's meas
# keeps its result and the level that it is asked to cross to seven significant digits,
# which on Z near 1.62 V is 1 uV, while the offset is R*I_on, from 50 uV to a few mV at
# one unit. The offset is therefore measured on Z less the hold level, so that its own
# seven digits are kept.
proc disable::pull_measures {name level node hold rail_node rail t_on} {
    variable off_fraction
    return [list "let offset_wave_$name = v($node) - $hold - (v($rail_node) - $rail)" \
        "meas tran offset_$name find offset_wave_$name at=$t_on" \
        "let target_$name = [util::fmt $off_fraction]*offset_$name" \
        "meas tran t_$name when offset_wave_$name=target_$name [disable::crossing $level]=1" \
        "let {p}_pull_$name = t_$name - t_half" \
        "let {p}_offset_$name = offset_$name" \
        "print {p}_pull_$name {p}_offset_$name"]
}

# capacitance is Z's own, to which each point's load is added for its resistors.
# The energy reference's options, with the cell's own abstol where that is larger.
proc disable::pull_options {description} {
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

proc disable::pull_deck {description netlist corner slews loads capacitance} {
    variable ladder
    variable off_fraction
    set pins [disable::pins $description]
    set fields [disable::fields $description $pins $corner]
    # A rail copy of accrue_sample_pmos pulled to VDD through 1 ohm stops at its first
    # step at abstol 1e-15 A, so the check takes the energy reference's options, which
    # run the cells with a hold plate at abstol 1e-14 A for the same kind of fault. A
    # cell that converges on larger currents in its own decks keeps its own abstol: at
    # ff_n40C_1v95 the rail copy of accrue_sample_pmos stopped at 20 fs on its enable_b
    # by Gear at 1e-14 A, and runs at its own 1e-13 A.
    dict set fields options [disable::pull_options $description]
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
        set crossing [disable::crossing $level]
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
            lappend measures {*}[disable::pull_measures ${level}_$index $level $node $hold $rail_copy $rail \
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
            set resistances [disable::resistors [expr {$capacitance + $load}]]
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
proc disable::polyfit {xs ys degree} {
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
proc disable::extrapolate {resistances delays} {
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
    lassign [disable::polyfit $resistances $delays 1] line line_residual
    if {$line_residual <= $bend_limit} {
        return [dict create d0 [lindex $line 0] kind line residual $line_residual slope [lindex $line 1]]
    }
    if {[llength $resistances] < 4} {
        error "the points bend by [util::fmt $line_residual] s off a line, and three points leave a quadratic no residual"
    }
    lassign [disable::polyfit $resistances $delays 2] quadratic residual
    if {$residual > $fit_limit} {
        error "the points lie up to [util::fmt $residual] s off a quadratic in R, past [util::fmt $fit_limit] s"
    }
    return [dict create d0 [lindex $quadratic 0] kind quadratic residual $residual slope [lindex $quadratic 1]]
}

# LIBRARY
# Every three_state_disable arc of a library, read back. A three-state output without one fails.
proc disable::library_arcs {library} {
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

proc disable::lookup {timing kind slew} {
    set table [dict get $timing $kind]
    return [table::interpolate_1d [dict get $table index_1] [dict get $table values] $slew]
}

proc disable::unseen_slews {index} {
    variable fraction
    if {$check_energy::fixed} {
        return [check_energy::fixed_slews $index $fraction]
    }
    return [lmap interval [check_energy::intervals $index] {check_energy::inside $index $interval $fraction}]
}

# The check's rows for one cell from its deck's result: per slew, load and level,
# the table value, the held simulation, the extrapolated pull delay and the judgement.
proc disable::judge_cell {entry plan result} {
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
                set fit [disable::extrapolate $resistors $delays]
            } on error message {
                error "$context: $message"
            }
            set library [disable::lookup [dict get $entry timing] $kind $slew]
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
proc disable::check {corner {path {}} {cells disable::cell_source}} {
    set corner_name [dict get $corner name]
    if {$path eq ""} {
        set path [check_energy::built_library $corner_name]
    }
    set library [liberty::read $path]
    set decks {}
    set entries {}
    foreach entry [disable::library_arcs $library] {
        set cell [dict get $entry cell]
        lassign [{*}$cells $cell] description netlist
        set pins [disable::pins $description]
        foreach {key value} [list pin [dict get $pins output] related [dict get $pins enable] sense [dict get $pins sense]] {
            if {[dict get $entry $key] ne $value} {
                error "$path: $cell three_state_disable has $key '[dict get $entry $key]' where its description gives '$value'"
            }
        }
        set slews [disable::unseen_slews [dict get $entry timing [lindex [dict get $entry kinds] 0] index_1]]
        set largest [expr {[dict get $entry max_capacitance] - [dict get $entry capacitance]}]
        if {$largest <= 0} {
            error "$path: $cell pin [dict get $entry pin] has max_capacitance [util::fmt [dict get $entry max_capacitance]] F, not above its own [util::fmt [dict get $entry capacitance]] F"
        }
        lappend decks [disable::pull_deck $description $netlist $corner $slews [list 0.0 $largest] \
            [dict get $entry capacitance]]
        lappend entries $entry
    }
    set rows {}
    foreach entry $entries deck $decks result [run::decks $decks] {
        lappend rows {*}[disable::judge_cell $entry [dict get $deck plan] $result]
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
    util::write_file [accrue::report disable_$corner_name.md] [disable::report_text $corner_name $path $rows $entries]
    if {$failures} {
        error "disable check failed: $failures of [llength $rows] delays miss their bound"
    }
    return $rows
}

proc disable::cell_source {cell} {
    return [list [config::cell $cell] [measure::netlist $cell]]
}

proc disable::report_text {corner_name path rows {entries {}}} {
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
