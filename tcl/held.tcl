namespace eval held {
    variable window 10e-9            ;# first window, doubled while unsettled
    variable doubling_limit 6
    variable max_step 1e-10
    # The two quarters of the averaged half must agree within 1 %, or within 1 fA where
    # the current is nil, so that a start-up tail cannot pass as leakage.
    variable tolerance 0.01
    variable floor 1e-15
    variable drift_limit 1e-3        ;# of VDD, the output's drift over the window
    # A Z of a few fF drifts on its own leakage at the hot corners (the kit three-state
    # buffer's by 2.4 mV in 10 ns at ff_100C_1v95, its current settled within 0.1 %), so a
    # window whose current has settled is halved while the output drifts past the limit,
    # at most this often.
    variable halving_limit 3
}

# DECKS
# One deck per held state, so that the pool can run them side by side. The output
# floats with the enable off and starts, like every node, at its held level.
proc held::deck {cell corner description states label window} {
    variable max_step
    set enable [measure::enable_of $description]
    set output [lindex [dict get $description outputs] 0]
    set vdd [dict get $corner vdd]
    set levels [dict get $states $label levels]
    set nodes [measure::node_names $description]
    if {[llength $levels] != [llength $nodes]} {
        error "$cell: held state $label gives [llength $levels] node levels for [llength $nodes] nodes"
    }
    set params {}
    set initial {}
    foreach node $nodes level $levels {
        set name ic_[expr {[llength $params] + 1}]
        lappend params $name=[util::fmt $level]
        lappend initial "v($node)='$name'"
    }
    set input_level [expr {[string index $label end-1] * $vdd}]
    set deck [deck::make [dict create template held corner $corner \
        label "$cell [dict get $corner name] held $label [util::fmt [expr {$window * 1e9}]] ns" \
        netlist [measure::netlist $cell] \
        fields [dict create cell $cell output $output output_node [string tolower $output] \
            input [dict get $enable input] enable [dict get $enable pin] \
            off [util::fmt [expr {(1 - [dict get $enable level]) * $vdd}]] \
            instance [measure::instance $description] ic_params [join $params] initial [join $initial]] \
        points [list [dict create label $label params [list v_in $input_level] \
            vars [list max_step $max_step tend $window]]]]]
    dict set deck post [list held::post $label $window]
    dict set deck stored [concat [dict get $deck expect] \
        [lmap name {first second current z_start z_end} {string cat ${label}_ $name}]]
    return $deck
}

# Averages the waveform in the worker folder; the figures are cached, the waveform is not.
proc held::post {label window folder result} {
    set rows [waveform::read_file [file join $folder $label.dat]]
    set values {}
    dict for {name value} [held::measure $rows $window] {
        dict set values ${label}_$name $value
    }
    return $values
}

# AVERAGES
# Columns of the waveform: time, the output, i(vpwr) and i(vpb).
proc held::supply {rows t_from t_to} {
    if {$t_to <= $t_from} {
        error "an empty span from [util::fmt $t_from] to [util::fmt $t_to] s"
    }
    set last [lindex $rows end 0]
    if {[lindex $rows 0 0] > $t_from || $last < $t_to * (1 - 1e-9)} {
        error "the waveform spans [util::fmt [lindex $rows 0 0]] to [util::fmt $last] s, not [util::fmt $t_from] to [util::fmt $t_to] s"
    }
    set charge [expr {[waveform::integrate $rows 2 $t_from $t_to] + [waveform::integrate $rows 3 $t_from $t_to]}]
    return [expr {-$charge / ($t_to - $t_from)}]
}

# The leakage is the mean supply current over the last half of the window. Its two
# quarters are kept to judge whether the current has settled.
proc held::measure {rows window} {
    set half [expr {$window / 2.0}]
    set three_quarters [expr {0.75 * $window}]
    return [dict create \
        first [held::supply $rows $half $three_quarters] \
        second [held::supply $rows $three_quarters $window] \
        current [held::supply $rows $half $window] \
        z_start [waveform::value_at $rows 1 0.0] \
        z_end [waveform::value_at $rows 1 [expr {$window * (1 - 1e-9)}]]]
}

proc held::settled {first second} {
    variable tolerance
    variable floor
    return [expr {abs($second - $first) <= $tolerance * max(abs($first), abs($second)) + $floor}]
}

# A floating output that leaks toward the other rail moves over the window. The state
# stands for the sampled level only while that drift stays under drift_limit of VDD.
proc held::drifts {measured vdd} {
    variable drift_limit
    return [expr {abs([dict get $measured z_end] - [dict get $measured z_start]) > $drift_limit * $vdd}]
}

proc held::check_drift {measured vdd context} {
    variable drift_limit
    set drift [expr {[dict get $measured z_end] - [dict get $measured z_start]}]
    if {[held::drifts $measured $vdd]} {
        error "$context: the output drifts [util::fmt $drift] V over the window, past [util::fmt [expr {$drift_limit * $vdd}]] V"
    }
    return $drift
}

# THE WHEN RULE
# Liberty's when can name pins only, so the held output's level cannot select a state.
# Each enable-off state is written once per data level, as the mean of the output held
# low and held high, because a sampled level is equally likely either way and
# cell_leakage_power, the mean over the written states, then weighs the four held
# states equally. The kit's ebufn cells write the same four when strings over A and TE_B.
proc held::state_power {low high} {
    return [expr {($low + $high) / 2.0}]
}

# LEAKAGE OF THE HELD STATES
# states: measure's dict by label, whose off<A><Z> entries give the node levels with the
# output held by a source. Returns the enable-off leakage states as {when W power P ...},
# with the output-low and output-high currents, windows and drifts beside each.
proc held::leakage {cell corner description states} {
    variable window
    variable doubling_limit
    variable halving_limit
    set enable [measure::enable_of $description]
    set input [dict get $enable input]
    set vdd [dict get $corner vdd]
    set pending {}
    foreach label {off00 off01 off10 off11} {
        if {![dict exists $states $label]} {
            error "$cell: no held state $label to start the held leakage from"
        }
        dict set pending $label [dict create window $window doublings 0 halvings 0]
    }

    # rounds of doubled or halved windows
    set figures {}
    while {[dict size $pending]} {
        set labels [dict keys $pending]
        set decks [lmap label $labels {
            held::deck $cell $corner $description $states $label [dict get $pending $label window]}]
        foreach label $labels result [run::decks $decks] {
            set measured [dict create]
            foreach name {first second current z_start z_end} {
                dict set measured $name [dict get $result ${label}_$name]
            }
            set plan [dict get $pending $label]
            set context "$cell held state $label ([util::fmt [expr {[dict get $plan window] * 1e9}]] ns)"
            if {[held::settled [dict get $measured first] [dict get $measured second]]} {
                if {[held::drifts $measured $vdd] && [dict get $plan doublings] == 0
                    && [dict get $plan halvings] < $halving_limit} {
                    dict set pending $label [held::halved $plan]
                    continue
                }
                dict set measured drift [held::check_drift $measured $vdd $context]
                dict set figures $label [dict merge $measured $plan]
                dict unset pending $label
            } elseif {[dict get $plan doublings] < $doubling_limit} {
                dict set pending $label [held::doubled $plan]
            } else {
                error "$context: the supply current is [util::fmt [dict get $measured first]] A over the third quarter and [util::fmt [dict get $measured second]] A over the last, apart by more than [expr {100 * $held::tolerance}] %"
            }
        }
    }

    return [held::written $cell $corner $description $figures]
}

# A held state's next round: its window doubled or halved, and counted
proc held::doubled {plan} {
    return [dict replace $plan window [expr {2 * [dict get $plan window]}] doublings [expr {[dict get $plan doublings] + 1}]]
}

proc held::halved {plan} {
    return [dict replace $plan window [expr {[dict get $plan window] / 2.0}] halvings [expr {[dict get $plan halvings] + 1}]]
}

# The written states from the four held figures, by held::state_power.
proc held::written {cell corner description figures} {
    set enable [measure::enable_of $description]
    set input [dict get $enable input]
    set vdd [dict get $corner vdd]
    set written {}
    foreach level {0 1} {
        set low [dict get $figures off${level}0]
        set high [dict get $figures off${level}1]
        set when "[expr {$level ? "" : "!"}]$input&[dict get $enable off]"
        set power_low [expr {$vdd * [dict get $low current]}]
        set power_high [expr {$vdd * [dict get $high current]}]
        set power [held::state_power $power_low $power_high]
        lappend written [dict create when $when power $power power_z_low $power_low power_z_high $power_high \
            window_z_low [dict get $low window] window_z_high [dict get $high window] \
            drift_z_low [dict get $low drift] drift_z_high [dict get $high drift]]
        puts [format "%s %s: %s leaks %.4g pW with %s held low and %.4g pW held high (drift %.3g and %.3g mV over %.4g and %.4g ns), written as %.4g pW" \
            $cell [dict get $corner name] $when [expr {$power_low * 1e12}] \
            [lindex [dict get $description outputs] 0] [expr {$power_high * 1e12}] \
            [expr {[dict get $low drift] * 1e3}] [expr {[dict get $high drift] * 1e3}] \
            [expr {[dict get $low window] * 1e9}] [expr {[dict get $high window] * 1e9}] [expr {$power * 1e12}]]
    }
    return $written
}
