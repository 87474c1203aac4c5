namespace eval disable {
    variable ta 1e-10                 ;# enable ramp start
    variable hold_fraction 0.1        ;# Z is held this share of the swing from its driven level
    variable off_fraction 0.1         ;# the switch is off once its current falls to this share
    variable end_fraction 0.01        ;# share of the on current still allowed at the end of a point
    variable level_tolerance 0.01     ;# driven level of Z against its rail, share of VDD
    variable tail 5e-10
    variable step_cap 2e-12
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
        if {[liberty::when_true $three_state [list $enable $level]]} {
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
