namespace eval check_energy {
    # wrdata sample step, at most 5 ps and a twentieth of the input ramp: 20 ps already
    # misses 2 fJ, and 5 ps still moved 1 fJ between the halves of a 25 ps enable ramp
    # (1 ps left 0.17 fJ)
    variable step 5e-12
    variable steps_per_ramp 20
    variable ta 1e-11
    variable fractions {0.37 0.61} ;# where an unseen point sits inside its interval, per axis
    variable settle_fraction 1e-3
    variable q_settle 0.05e-15
    variable transients_per_deck 2
    # the checks read the committed libraries, and run the fixed lists of unseen points
    variable committed 0
    variable fixed 0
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

# THE FIXED LIST
# At the corners whose committed libraries CI judges, each table is checked in its last
# interval of both axes and, at the last interval of input transition, inside its first
# load interval (between the bare output and the next index). A table of transition
# alone is checked in its last interval.
proc check_energy::fixed_points {index_1 index_2} {
    variable fractions
    lassign $fractions fraction_1 fraction_2
    set last_1 [expr {[llength $index_1] - 2}]
    set last_2 [expr {[llength $index_2] - 2}]
    if {$last_1 < 0 || $last_2 < 0} {
        error "an index needs two values or more, not '$index_1' and '$index_2'"
    }
    set slew [check_energy::inside $index_1 $last_1 $fraction_1]
    set points {}
    foreach interval [lsort -integer -unique [list 0 $last_2]] {
        lappend points [list $slew [check_energy::inside $index_2 $interval $fraction_2]]
    }
    return $points
}

# fraction: where the point sits in the last interval, by default the first axis's
proc check_energy::fixed_slews {index {fraction {}}} {
    variable fractions
    if {$fraction eq ""} {
        set fraction [lindex $fractions 0]
    }
    set last [expr {[llength $index] - 2}]
    if {$last < 0} {
        error "an index needs two values or more, not '$index'"
    }
    return [list [check_energy::inside $index $last $fraction]]
}

proc check_energy::inside {index interval fraction} {
    set low [lindex $index $interval]
    set high [lindex $index $interval+1]
    return [expr {$low + $fraction * ($high - $low)}]
}

# WAVEFORMS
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
        set t_in [waveform::crossing $rows 1 $half $edge $start]
        set t_out [waveform::crossing $rows 2 $half $out_edge $start]
        if {$out_edge eq "rise"} {
            set slew [expr {[waveform::crossing $rows 2 $high rise $start] - [waveform::crossing $rows 2 $low rise $start]}]
        } else {
            set slew [expr {[waveform::crossing $rows 2 $low fall $start] - [waveform::crossing $rows 2 $high fall $start]}]
        }
        set supplied [expr {-([waveform::integrate $rows 3 $start $stop] + [waveform::integrate $rows 4 $start $stop])}]
        dict set result in_$edge [dict create delay [expr {$t_out - $t_in}] slew $slew \
            supplied $supplied load [waveform::integrate $rows 7 $start $stop] \
            t_cross $t_in start $start stop $stop \
            out_end [waveform::value_at $rows 2 [expr {$stop - 1e-15}]]]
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

# Leakage power of the state that the pin levels select, from the Liberty's own when strings.
proc check_energy::leakage_for {states levels} {
    set found {}
    foreach state $states {
        if {[liberty::when_true [dict get $state when] $levels]} {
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
# The bit buffer is the kit adapter's bit_cell.
proc check_energy::top_plate_deck {corner} {
    set vdd [dict get $corner vdd]
    set cell [set [config::adapter $corner]::bit_cell]
    set description [config::cell $cell]
    set class [dict get $description plate class]
    set side [measure::plate_side $cell $class]
    set driver [config::cell [dict get $description driver]]
    set rails [measure::rails $driver]
    set ramp 1e-10
    set t_end 20e-9
    set drivers {}
    set energies {}
    for {set bit 1} {$bit <= 4} {incr bit} {
        set nodes [lmap port [dict get $driver ports] {
            if {$port in [dict get $driver inputs]} {
                string cat in_$bit
            } elseif {$port in [dict get $driver outputs]} {
                string cat out_$bit
            } elseif {[dict get $rails $port] eq "VPWR"} {
                string cat VPWR_$bit
            } else {
                dict get $rails $port
            }
        }]
        lappend drivers \
            "Vpwr_$bit VPWR_$bit 0 'vdd'" \
            "Vin_$bit in_$bit 0 pwl(0 'start_$bit' 'ta' 'start_$bit' 'ta+ramp' 'end_$bit')" \
            "Xdriver_$bit $nodes [dict get $driver name]" \
            [caps::instance $class Xplate_$bit out_$bit top $side]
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
        netlist [measure::netlist [dict get $driver name]] \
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
# The written library of a corner, which a check that hands it to another tool needs
# on disk before the tool starts.
# With committed set (bin/accrue check --committed), the checks read the committed
# library of the corner, lib/accrue_CORNER.lib, in place of the one just built.
proc check_energy::built_library {corner_name} {
    variable committed
    if {$committed} {
        set path [accrue::path lib accrue_$corner_name.lib]
        if {![file readable $path]} {
            error "no committed Liberty lib/accrue_$corner_name.lib: run 'make corners'"
        }
        return $path
    }
    set path [liberty::library_path $corner_name]
    if {![file readable $path]} {
        error "no Liberty at build/lib/$corner_name/accrue_$corner_name.lib: run 'accrue char' and 'accrue lib' first"
    }
    return $path
}

# ARCS OF A CELL
# The arcs that the check runs on one cell, each a dict with
#   kind      data (input to output) or enable (three_state_enable)
#   class     the arc class that the report groups by
#   input     the pin that ramps, from start to end (0 or 1); output the pin that is timed
#   positive  whether the output follows the input
#   sides     the other inputs and their levels, from the when string of the arc's power group
#   tables    the timing tables and, on data arcs, rise_power and fall_power
#   by_level  on enable arcs, the power tables of each data level, chosen by their when strings
#   c_z       the output's own capacitance on a three-state output, else 0
proc check_energy::cell_arcs {data description} {
    set three_state {}
    dict for {pin attributes} [dict get $data pins] {
        if {[dict exists $attributes three_state]} {
            lappend three_state $pin
        }
    }
    if {![llength $three_state]} {
        set input [lindex [dict get $description inputs] 0]
        set output [lindex [dict get $description outputs] 0]
        return [list [dict create kind data class combinational input $input output $output \
            start 0 end 1 positive [expr {[dict get $description unate] eq "positive"}] sides {} \
            tables [check_energy::arc_tables $data $input $output] c_z 0.0]]
    }
    return [check_energy::three_state_arcs $data]
}

# A three-state cell: the data arc with the enable set by its power group's when
# string, and the enable arc, whose when strings set the data pin for each table.
proc check_energy::three_state_arcs {data} {
    set cell [dict get $data name]
    set outputs {}
    set inputs {}
    dict for {pin attributes} [dict get $data pins] {
        if {[dict exists $attributes three_state]} {
            lappend outputs $pin
        }
        if {[dict exists $attributes direction] && [dict get $attributes direction] eq "input"} {
            lappend inputs $pin
        }
    }
    if {[llength $outputs] != 1} {
        error "$cell: [llength $outputs] three-state outputs, where the check runs one"
    }
    set output [lindex $outputs 0]
    set attributes [dict get $data pins $output]
    if {![dict exists $attributes capacitance]} {
        error "$cell: the three-state output $output has no capacitance"
    }
    set c_z [util::number [dict get $attributes capacitance] "$cell $output capacitance"]
    set string [dict get $attributes three_state]
    set enable [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $string]]
    set data_pins [lsearch -all -inline -exact -not $inputs $enable]
    if {[llength $enable] != 1 || $enable ni $inputs || [llength $data_pins] != 1} {
        error "$cell: three_state '$string' and the inputs $inputs give no single enable and data pin"
    }
    set data_pin [lindex $data_pins 0]
    set on [check_energy::only_level $string $enable {} 0 "$cell three_state"]

    # data arc
    set timing [check_energy::timing_of $data $data_pin $output combinational]
    set groups [check_energy::power_groups $data $data_pin $output]
    if {[llength $groups] != 1} {
        error "$cell: [llength $groups] internal_power groups from $data_pin to $output, where one is written"
    }
    set group [lindex $groups 0]
    set side [check_energy::only_level [dict get $group when] $enable [list $data_pin] 1 "$cell $data_pin-$output when"]
    set tables [check_energy::timing_tables $timing $cell $data_pin $output]
    foreach kind {rise_power fall_power} {
        if {[dict exists $group $kind]} {
            dict set tables $kind [dict get $group $kind]
        }
    }
    set arcs [list [dict create kind data class "combinational, three-state output" input $data_pin output $output \
        start 0 end 1 positive [expr {[dict get $timing sense] ne "negative_unate"}] \
        sides [list $enable $side] tables $tables c_z $c_z]]

    # enable arc
    set timing [check_energy::timing_of $data $enable $output three_state_enable]
    set by_level {}
    foreach group [check_energy::power_groups $data $enable $output] {
        set level [check_energy::only_level [dict get $group when] $data_pin [list $enable] 1 "$cell $enable-$output when"]
        if {[dict exists $by_level $level]} {
            error "$cell: two internal_power groups from $enable to $output hold for $data_pin at $level"
        }
        dict set by_level $level [dict filter $group key rise_power fall_power]
    }
    foreach level {0 1} {
        if {![dict exists $by_level $level]} {
            error "$cell: no internal_power group from $enable to $output holds for $data_pin at $level"
        }
    }
    lappend arcs [dict create kind enable class three_state_enable input $enable output $output \
        start [expr {1 - $on}] end $on data_pin $data_pin sides {} \
        tables [check_energy::timing_tables $timing $cell $enable $output] by_level $by_level c_z $c_z \
        hidden [check_energy::enable_hidden $data $enable $data_pin]]
    return $arcs
}

# The one level of pin at which the expression holds (or, with want 0, fails), for
# every level of the other pins named.
proc check_energy::only_level {expression pin others want context} {
    set found {}
    foreach level {0 1} {
        set holds 1
        foreach combination [check_energy::combinations $others] {
            if {[liberty::when_true $expression [dict merge $combination [list $pin $level]]] != $want} {
                set holds 0
            }
        }
        if {$holds} {
            lappend found $level
        }
    }
    if {[llength $found] != 1} {
        error "$context '$expression' does not set one level of $pin"
    }
    return [lindex $found 0]
}

proc check_energy::combinations {pins} {
    set result [list {}]
    foreach pin $pins {
        set wider {}
        foreach partial $result {
            lappend wider [dict merge $partial [list $pin 0]] [dict merge $partial [list $pin 1]]
        }
        set result $wider
    }
    return $result
}

proc check_energy::timing_of {data related pin type} {
    set found {}
    foreach timing [dict get $data timing] {
        if {[dict get $timing pin] eq $pin && [dict get $timing related] eq $related && [dict get $timing type] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "[dict get $data name]: [llength $found] $type timing groups from $related to $pin"
    }
    return [lindex $found 0]
}

# The timing tables that the library writes; a table left out is absent.
proc check_energy::timing_tables {timing cell related pin} {
    set tables {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        if {[dict exists $timing $kind]} {
            dict set tables $kind [dict get $timing $kind]
        }
    }
    if {![dict size $tables]} {
        error "$cell: no timing table from $related to $pin"
    }
    return $tables
}

proc check_energy::power_groups {data related pin} {
    set found {}
    foreach power [dict get $data power] {
        if {[dict get $power pin] eq $pin && [dict get $power related] eq $related} {
            lappend found $power
        }
    }
    return $found
}

# HIDDEN POWER
# The hidden-power groups of a cell, each set up from its when string: the other inputs
# at the levels that it selects, and the output held at the level that the state gives
# it (both levels where the state turns the output off). A state that drives the output
# from the toggling pin has no hidden power, and a pin whose groups select the same
# state twice would be charged twice.
proc check_energy::hidden_arcs {data} {
    set cell [dict get $data name]
    set inputs {}
    set outputs {}
    dict for {pin attributes} [dict get $data pins] {
        if {![dict exists $attributes direction]} {
            continue
        }
        switch -- [dict get $attributes direction] {
            input { lappend inputs $pin }
            output { lappend outputs $pin }
        }
    }
    set arcs {}
    set seen {}
    foreach entry [dict get $data hidden] {
        set pin [dict get $entry pin]
        set when [dict get $entry when]
        set context "$cell hidden power on $pin when \"$when\""
        if {$when eq ""} {
            error "$cell: hidden power on $pin has no when string, so the check has no state to set"
        }
        if {[llength $outputs] != 1} {
            error "$cell: [llength $outputs] outputs, where the hidden-power check holds one"
        }
        set output [lindex $outputs 0]
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set sides {}
        foreach other $others {
            set rest [lsearch -all -inline -exact -not $others $other]
            set level [check_energy::only_level $when $other [concat $rest [list $pin]] 1 $context]
            if {[check_energy::only_level $when $other [concat $rest [list $pin]] 0 $context] != 1 - $level} {
                error "$context '$when' does not set one level of $other"
            }
            dict set sides $other $level
        }
        if {[dict exists $seen [list $pin $sides]]} {
            error "$context: a second hidden-power group on $pin for the state $sides"
        }
        dict set seen [list $pin $sides] 1

        # the output's level at each level of the toggling pin where the state drives it
        set attributes [dict get $data pins $output]
        set driven {}
        foreach level {0 1} {
            set levels [dict merge $sides [list $pin $level]]
            if {[dict exists $attributes three_state] && [liberty::when_true [dict get $attributes three_state] $levels]} {
                continue
            }
            lappend driven [liberty::when_true [dict get $attributes function] $levels]
        }
        set driven [lsort -unique $driven]
        if {[llength $driven] > 1} {
            error "$context: the state drives $output from $pin, so $output moves on every edge and it is no hidden-power state"
        }
        set z_levels [expr {[llength $driven] ? $driven : {0 1}}]
        set tables [dict filter $entry key rise_power fall_power]
        if {![dict size $tables]} {
            error "$context has no power table"
        }
        lappend arcs [dict create kind hidden class hidden input $pin output $output when $when \
            sides $sides z_levels $z_levels tables $tables c_z 0.0]
    }
    return $arcs
}

# Hidden-power tables by the data level that their when strings set, for the enable pin.
proc check_energy::enable_hidden {data enable data_pin} {
    set by_level {}
    foreach entry [dict get $data hidden] {
        if {[dict get $entry pin] ne $enable} {
            continue
        }
        set level [check_energy::only_level [dict get $entry when] $data_pin [list $enable] 1 \
            "[dict get $data name] hidden power on $enable when"]
        dict set by_level $level [dict filter $entry key rise_power fall_power]
    }
    return $by_level
}

# Unseen input transitions of a 1-D table: inside the first, a middle and the last interval.
proc check_energy::unseen_slews {index {fraction {}}} {
    variable fractions
    variable fixed
    if {$fraction eq ""} {
        set fraction [lindex $fractions 0]
    }
    if {$fixed} {
        return [check_energy::fixed_slews $index $fraction]
    }
    return [lmap interval [check_energy::intervals $index] {
        check_energy::inside $index $interval $fraction
    }]
}

proc check_energy::lookup_1d {tables kind slew} {
    set table [dict get $tables $kind]
    return [table::interpolate_1d [dict get $table index_1] [dict get $table values] $slew]
}

# The pin rises over the first half and falls over the second, with the output held
# by a source on the probe's far side.
proc check_energy::measure_hidden {rows vdd tw} {
    variable ta
    set half [expr {$vdd / 2.0}]
    set t_mid [expr {$ta + $tw}]
    set t_end [expr {$ta + 2.0 * $tw}]
    set result {}
    foreach name {first second} edge {rise fall} start [list $ta $t_mid] stop [list $t_mid $t_end] {
        dict set result $name [dict create supplied [check_energy::supplied $rows $start $stop] \
            load [waveform::integrate $rows 7 $start $stop] \
            t_cross [waveform::crossing $rows 1 $half $edge $start] start $start stop $stop \
            tail [check_energy::supplied $rows [expr {$stop - 0.1 * $tw}] $stop] \
            tail_early [check_energy::supplied $rows [expr {$stop - 0.2 * $tw}] [expr {$stop - 0.1 * $tw}]]]
    }
    return $result
}

# A DC source on each side input of an arc, at its level.
proc check_energy::side_sources {arc vdd} {
    set sources {}
    dict for {pin level} [dict get $arc sides] {
        lappend sources "Vside_$pin $pin 0 [util::fmt [expr {$level * $vdd}]]"
    }
    return $sources
}

proc check_energy::hidden_deck {cell corner arc} {
    variable ta
    set description [config::cell $cell]
    set vdd [dict get $corner vdd]
    set input [dict get $arc input]
    set sides [check_energy::side_sources $arc $vdd]
    lappend sides "Vhold load 0 'z_start'"
    set slews [check_energy::unseen_slews [dict get [lindex [dict values [dict get $arc tables]] 0] index_1]]
    set deck_points {}
    set plan {}
    set labels {}
    set windows {}
    set stored {}
    set index 0
    foreach slew $slews {
        set step [check_energy::sample_step $slew]
        set tw [expr {ceil((1.5 * $slew / 0.6 + 1e-9) / $step) * $step}]
        foreach z [dict get $arc z_levels] {
            set label p[incr index]
            lappend deck_points [dict create label $label params [list slew $slew tw $tw z_start [expr {$z * $vdd}]] \
                vars [list tend [expr {$ta + 2.0 * $tw}] sample_step $step]]
            lappend plan [list $label $slew $z]
            lappend labels $label
            lappend windows $tw
            foreach half {first second} {
                foreach quantity {supplied load t_cross start stop tail tail_early} {
                    lappend stored ${label}_${half}_$quantity
                }
            }
        }
    }
    set deck [deck::make [dict create template energy_ref corner $corner \
        label "$cell [dict get $corner name] $input hidden power when [dict get $arc when]" \
        netlist [measure::netlist $cell] points $deck_points \
        fields [dict create cell $cell input $input output [dict get $arc output] start 0 end 'vdd' \
            side_inputs [join $sides \n] initial "" options [check_energy::options $description] \
            instance [measure::instance $description] ta [util::fmt $ta]]]]
    dict set deck post [list check_energy::post $vdd hidden $labels $windows [lrepeat [llength $labels] {}]]
    dict set deck stored [concat [dict get $deck expect] $stored]
    dict set deck plan $plan
    return $deck
}

# Rows of a hidden-power group: both edges of the pin at each unseen transition and
# output level, against the library's table at that transition.
proc check_energy::hidden_rows {cell data arc plan result vdd {held_levels {}}} {
    set rows {}
    set input [dict get $arc input]
    set output [dict get $arc output]
    foreach item $plan {
        lassign $item label slew z
        foreach half {first second} edge {rise fall} before {0 1} {
            set value [check_energy::values_of $result $label $half {supplied load t_cross start stop tail tail_early}]
            set context "$cell $label $input $edge when \"[dict get $arc when]\""
            set held [dict merge [dict get $arc sides] [list $output $z]]
            check_energy::quiet $value $context
            set leakage [check_energy::leakage_energy [check_energy::states_at $data $held_levels $z] [list \
                [list [dict merge $held [list $input $before]] [expr {[dict get $value t_cross] - [dict get $value start]}]] \
                [list [dict merge $held [list $input [expr {1 - $before}]]] [expr {[dict get $value stop] - [dict get $value t_cross]}]]]]
            set reference [check_energy::reference_energy [dict get $value supplied] 0.0 $vdd $leakage \
                [dict get $data leakage] $context]
            set table ${edge}_power
            if {![dict exists $arc tables $table]} {
                continue
            }
            lappend rows [check_energy::row $cell $arc $edge $slew 0.0 energy \
                "$table when [dict get $arc when], $output at $z" \
                [check_energy::lookup_1d [dict get $arc tables] $table $slew] $reference]
        }
    }
    return $rows
}

# DECKS
# Integrates each point's waveform in the worker folder; the result is cached, the waveform is not.
proc check_energy::post {vdd kind labels windows directions folder result} {
    set values {}
    foreach label $labels tw $windows direction $directions {
        set rows [waveform::read_file [file join $folder $label.dat]]
        if {$kind eq "data"} {
            set measured [check_energy::measure_waveform $rows $vdd $tw $direction]
        } elseif {$kind eq "hidden"} {
            set measured [check_energy::measure_hidden $rows $vdd $tw]
        } else {
            set measured [check_energy::measure_enable $rows $vdd $tw {*}$direction]
        }
        dict for {half quantities} $measured {
            dict for {quantity value} $quantities {
                dict set values ${label}_${half}_$quantity $value
            }
        }
    }
    return $values
}

# The enable half runs from ta to ta+tw and the disable half to ta+2*tw. edge is the
# enable pin's edge that turns the output on, and rising says whether the output rises.
proc check_energy::measure_enable {rows vdd tw edge rising} {
    variable ta
    set half [expr {$vdd / 2.0}]
    set t_mid [expr {$ta + $tw}]
    set t_end [expr {$ta + 2.0 * $tw}]
    set out_edge [expr {$rising ? "rise" : "fall"}]
    set t_in [waveform::crossing $rows 1 $half $edge $ta]
    set t_out [waveform::crossing $rows 2 $half $out_edge $ta]
    set low [waveform::crossing $rows 2 [expr {0.2 * $vdd}] $out_edge $ta]
    set high [waveform::crossing $rows 2 [expr {0.8 * $vdd}] $out_edge $ta]
    set result [dict create on [dict create delay [expr {$t_out - $t_in}] \
        slew [expr {$rising ? $high - $low : $low - $high}] \
        supplied [check_energy::supplied $rows $ta $t_mid] \
        load [waveform::integrate $rows 7 $ta $t_mid] t_cross $t_in start $ta stop $t_mid \
        out_end [waveform::value_at $rows 2 [expr {$t_mid - 1e-15}]] \
        tail [check_energy::supplied $rows [expr {$t_mid - 0.1 * $tw}] $t_mid] \
        tail_early [check_energy::supplied $rows [expr {$t_mid - 0.2 * $tw}] [expr {$t_mid - 0.1 * $tw}]]]]
    set t_off [waveform::crossing $rows 1 $half [expr {$edge eq "rise" ? "fall" : "rise"}] $t_mid]
    dict set result off [dict create supplied [check_energy::supplied $rows $t_mid $t_end] \
        load [waveform::integrate $rows 7 $t_mid $t_end] t_cross $t_off start $t_mid stop $t_end \
        out_end [waveform::value_at $rows 2 [expr {$t_end - 1e-15}]] \
        tail [check_energy::supplied $rows [expr {$t_end - 0.1 * $tw}] $t_end] \
        tail_early [check_energy::supplied $rows [expr {$t_end - 0.2 * $tw}] [expr {$t_end - 0.1 * $tw}]]]
    return $result
}

# Charge that VPWR and VPB deliver between two times.
proc check_energy::supplied {rows t_from t_to} {
    return [expr {-([waveform::integrate $rows 3 $t_from $t_to] + [waveform::integrate $rows 4 $t_from $t_to])}]
}

# A whole fraction of 5 ps, so that the ramp start and the window ends fall on samples.
proc check_energy::sample_step {slew} {
    variable step
    variable steps_per_ramp
    return [expr {$step / ceil($step * $steps_per_ramp / ($slew / 0.6))}]
}

# Window of a point: long enough for the slowest edge to settle to 0.1 %, in whole sample steps.
proc check_energy::window {tables slew load} {
    set step [check_energy::sample_step $slew]
    set ramp [expr {$slew / 0.6}]
    set slowest {}
    foreach kind {cell_rise cell_fall} transition {rise_transition fall_transition} {
        if {![dict exists $tables $kind] || ![dict exists $tables $transition]} {
            continue
        }
        set delay [check_energy::lookup $tables $kind $slew $load]
        set slope [check_energy::lookup $tables $transition $slew $load]
        set slowest [expr {max([expr {$slowest eq "" ? 0.0 : $slowest}], $delay + 6.0 * $slope)}]
    }
    if {$slowest eq ""} {
        error "no delay and transition tables of one edge to size the window"
    }
    return [expr {ceil((1.5 * ($ramp + $slowest) + 2e-10) / $step) * $step}]
}

# Options of a reference deck. A cell that the characteriser integrates by Gear is
# checked by Gear as well, because the trapezoidal rule rings on its MOS plate.
# A cell with a hold plate on its three-state output has abstol raised to 1e-14 A,
# to the arithmetic floor of its Z node: at the reference's fixed 1 ps step the plate
# and load give a companion conductance C/h of 1.4 to 1.9 S, so Z's current scatters
# by about 1e-15 A between samples once the switch opens, and at abstol 1e-15 A
# Newton's test fails there, by either method, until the step falls to 1e-24 s
# (accrue_sample_pmos, EN to Z at 0.367 pF at tt_025C_1v80; accrue_sample_mim, EN to
# Z at 0.367 pF at ss_n40C_1v60, at 477 ns). At 1.16 fF, where the pfet switch's deck
# runs at both settings, the supplied charge of each half moves by at most 0.1 aC
# (tests/sample_pmos.test).
proc check_energy::options {description} {
    if {[measure::method $description] ne "gear" && !([measure::three_state $description] && [dict exists $description plate])} {
        return $deck::options
    }
    set options [regsub {\mabstol=1e-15\M} $deck::options abstol=1e-14]
    if {$options eq $deck::options} {
        error "the deck options '$deck::options' set no abstol of 1e-15 to raise to the arithmetic floor"
    }
    return [measure::with_method $options $description]
}

proc check_energy::options_of {cells} {
    set result {}
    foreach cell $cells {
        dict set result $cell [check_energy::options [config::cell $cell]]
    }
    return $result
}

# One deck per arc. A point's load is the table index less the output's own capacitance.
# An enable arc runs each point twice, once for each data level, from Z at the other rail.
# Unseen points in decks of at most transients_per_deck transients, an enable point
# counting two (one for each data level), so that the pool spreads the reference.
proc check_energy::chunks {points kind} {
    variable transients_per_deck
    set each [expr {$kind eq "enable" ? 2 : 1}]
    set size [expr {max(1, $transients_per_deck / $each)}]
    set chunks {}
    for {set start 0} {$start < [llength $points]} {incr start $size} {
        lappend chunks [lrange $points $start [expr {$start + $size - 1}]]
    }
    return $chunks
}

proc check_energy::deck {cell corner arc points {part 1}} {
    variable ta
    set description [config::cell $cell]
    set vdd [dict get $corner vdd]
    set kind [dict get $arc kind]
    set input [dict get $arc input]
    set output [dict get $arc output]
    set sides [check_energy::side_sources $arc $vdd]
    set initial ""
    if {$kind eq "enable"} {
        lappend sides "Vside_[dict get $arc data_pin] [dict get $arc data_pin] 0 'side'"
        set initial ".ic v($output)='z_start' v(load)='z_start'"
    }
    set deck_points {}
    set plan {}
    set labels {}
    set windows {}
    set directions {}
    set stored {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set external [expr {$load - [dict get $arc c_z]}]
        if {$external < 0} {
            error "$cell: the point at [util::fmt $load] F lies below the output's own [util::fmt [dict get $arc c_z]] F"
        }
        set tw [check_energy::window [dict get $arc tables] $slew $load]
        set levels [expr {$kind eq "enable" ? {1 0} : {{}}}]
        foreach level $levels {
            set label p[incr index]
            set params [list slew $slew cload $external tw $tw]
            if {$kind eq "enable"} {
                lappend params side [expr {$level * $vdd}] z_start [expr {(1 - $level) * $vdd}]
                lappend directions [list [expr {[dict get $arc end] ? "rise" : "fall"}] $level]
                set halves {on {delay slew supplied load t_cross start stop out_end tail tail_early} off {supplied load t_cross start stop out_end tail tail_early}}
            } else {
                lappend directions [dict get $arc positive]
                set halves {in_rise {delay slew supplied load t_cross start stop out_end} in_fall {delay slew supplied load t_cross start stop out_end}}
            }
            lappend deck_points [dict create label $label params $params \
                vars [list tend [expr {$ta + 2.0 * $tw}] sample_step [check_energy::sample_step $slew]]]
            lappend plan [list $label $slew $load $external $level]
            lappend labels $label
            lappend windows $tw
            dict for {half quantities} $halves {
                foreach quantity $quantities {
                    lappend stored ${label}_${half}_$quantity
                }
            }
        }
    }
    set start [expr {[dict get $arc start] ? "'vdd'" : 0}]
    set end [expr {[dict get $arc end] ? "'vdd'" : 0}]
    set fields [dict create cell $cell input $input output $output start $start end $end \
        side_inputs [join $sides \n] initial $initial \
        instance [measure::instance $description] ta [util::fmt $ta]]
    dict set fields options [check_energy::options $description]
    set deck [deck::make [dict create template energy_ref corner $corner \
        label "$cell [dict get $corner name] $input-$output energy reference $part" \
        netlist [measure::netlist $cell] points $deck_points fields $fields]]
    dict set deck post [list check_energy::post $vdd $kind $labels $windows $directions]
    dict set deck stored [concat [dict get $deck expect] $stored]
    dict set deck plan $plan
    return $deck
}

proc check_energy::lookup {arc kind slew load} {
    set table [dict get $arc $kind]
    return [table::interpolate [dict get $table index_1] [dict get $table index_2] [dict get $table values] $slew $load]
}

# LEAKAGE
# The library's leakage states with each held state's power replaced by the check's own
# leakage run at the output level z. held_levels: {when {z power ...} ...} from
# check_energy::leakage_rows. Liberty's when cannot name the held level, so the library
# writes the mean of Z low and high; at the hot corners the two lie far apart (the MIM
# switch with A high leaks 21.3 nW as that mean at tt_100C_1v80), and a reference that
# took the mean off a disable event's window of 100 ns missed the table by 2.1 to 2.6 fJ
# (doc/method.md, commit 693c67d), where the characterisation takes off the leakage of
# the level that Z holds.
proc check_energy::states_at {data held_levels z} {
    set states {}
    foreach state [dict get $data leakage] {
        set when [dict get $state when]
        if {[dict exists $held_levels $when]} {
            if {![dict exists $held_levels $when $z]} {
                error "[dict get $data name]: no leakage run of the held state '$when' with the output at $z"
            }
            dict set state power [dict get $held_levels $when $z]
        }
        lappend states $state
    }
    return $states
}

# Leakage energy over segments of {levels seconds}, from the library's when strings.
# A state that no when string covers (the enable off, with the output held) adds its
# time to omitted, because the library gives no leakage for it.
proc check_energy::leakage_energy {states segments} {
    set energy 0.0
    set omitted 0.0
    foreach segment $segments {
        lassign $segment levels seconds
        set found {}
        foreach state $states {
            if {[liberty::when_true [dict get $state when] $levels]} {
                lappend found [dict get $state power]
            }
        }
        switch [llength $found] {
            0 { set omitted [expr {$omitted + $seconds}] }
            1 { set energy [expr {$energy + [lindex $found 0] * $seconds}] }
            default { error "[llength $found] leakage states match the levels $levels" }
        }
    }
    return [dict create energy $energy omitted $omitted]
}

# The omitted time at the cell's largest leakage must stay under this share of the energy bound.
namespace eval check_energy {
    variable omitted_share 0.01
}

proc check_energy::reference_energy {supplied net_charge vdd leakage states context} {
    variable omitted_share
    set largest 0.0
    foreach state $states {
        set largest [expr {max($largest, abs([dict get $state power]))}]
    }
    set reference [measure::internal_energy $supplied $net_charge $vdd [dict get $leakage energy]]
    set share [expr {$largest * [dict get $leakage omitted]}]
    if {$share > $omitted_share * [check_energy::bound energy $reference]} {
        error "$context: the library gives no leakage for [util::fmt [dict get $leakage omitted]] s of the window, which could reach [util::fmt $share] J"
    }
    return $reference
}

# JUDGED ROWS
proc check_energy::values_of {result label half quantities} {
    set value {}
    foreach quantity $quantities {
        dict set value $quantity [dict get $result ${label}_${half}_$quantity]
    }
    return $value
}

proc check_energy::settled {value final vdd context} {
    variable settle_fraction
    if {abs([dict get $value out_end] - $final) > $settle_fraction * $vdd} {
        error "$context: the reference window ended before the output settled"
    }
}

# The supplies must be quiet over the last tenth of a half, as the characterisation's
# windows are over their last half.
# The supplies are quiet when the charge of the window's last tenth differs from that of
# the tenth before it by no more than 0.05 fC: a steady leakage, whatever its size, adds
# the same to both, while a supply still settling adds less to the later one. The held
# states of a switch leak far apart with Z low and high at the hot corners, and the
# library writes their mean, so the library's leakage cannot be taken off instead.
proc check_energy::quiet {value context} {
    variable q_settle
    set change [expr {[dict get $value tail] - [dict get $value tail_early]}]
    if {abs($change) > $q_settle} {
        error "$context: the supplies' charge over the window's last tenth differs from the tenth before by [util::fmt $change] C, past [util::fmt $q_settle] C"
    }
}

# Rows of a data arc: both edges of each point, with the sides at their when levels.
proc check_energy::data_rows {cell data arc plan result vdd} {
    set rows {}
    set input [dict get $arc input]
    set output [dict get $arc output]
    set c_z [dict get $arc c_z]
    set positive [dict get $arc positive]
    foreach item $plan {
        lassign $item label slew load external
        foreach edge {in_rise in_fall} before {0 1} {
            set after [expr {1 - $before}]
            set out_edge [expr {($edge eq "in_rise") == $positive ? "rise" : "fall"}]
            set value [check_energy::values_of $result $label $edge {delay slew supplied load t_cross start stop out_end}]
            set context "$cell $label $edge"
            check_energy::settled $value [expr {$out_edge eq "rise" ? $vdd : 0.0}] $vdd $context
            set out_before [expr {$out_edge eq "rise" ? 0 : 1}]
            set leakage [check_energy::leakage_energy [dict get $data leakage] [list \
                [list [dict merge [dict get $arc sides] [list $input $before $output $out_before]] \
                    [expr {[dict get $value t_cross] - [dict get $value start]}]] \
                [list [dict merge [dict get $arc sides] [list $input $after $output [expr {1 - $out_before}]]] \
                    [expr {[dict get $value stop] - [dict get $value t_cross]}]]]]
            # a rising output leaves its whole net's charge to OpenSTA's switching power
            set net [expr {max([dict get $value load], 0.0) + ($out_edge eq "rise" ? $c_z * $vdd : 0.0)}]
            set reference [check_energy::reference_energy [dict get $value supplied] $net $vdd $leakage \
                [dict get $data leakage] $context]
            foreach {kind table measured} [list energy ${out_edge}_power $reference \
                    time cell_$out_edge [dict get $value delay] time ${out_edge}_transition [dict get $value slew]] {
                if {![dict exists $arc tables $table]} {
                    continue
                }
                lappend rows [check_energy::row $cell $arc $edge $slew $load $kind $table \
                    [check_energy::lookup [dict get $arc tables] $table $slew $load] $measured]
            }
        }
    }
    return $rows
}

# Rows of an enable arc. With the data pin high the enable raises the output and its
# group's rise_power holds that event and fall_power the disable event; with it low,
# fall_power holds the enable event and rise_power the disable event.
proc check_energy::enable_rows {cell data arc plan result vdd {held_levels {}}} {
    set rows {}
    set input [dict get $arc input]
    set output [dict get $arc output]
    set data_pin [dict get $arc data_pin]
    set on [dict get $arc end]
    set off [dict get $arc start]
    foreach item $plan {
        lassign $item label slew load external level
        set on_value [check_energy::values_of $result $label on {delay slew supplied load t_cross start stop out_end tail tail_early}]
        set off_value [check_energy::values_of $result $label off {supplied load t_cross start stop out_end tail tail_early}]
        set context "$cell $label ($data_pin at $level)"
        check_energy::settled $on_value [expr {$level * $vdd}] $vdd "$context enable"
        set held [list $data_pin $level $output $level]
        # the output floats once disabled and keeps whatever the enable edge couples onto it
        check_energy::quiet $on_value "$context enable"
        check_energy::quiet $off_value "$context disable"
        set enable_leakage [check_energy::leakage_energy [check_energy::states_at $data $held_levels [expr {1 - $level}]] [list \
            [list [list $data_pin $level $input $off $output [expr {1 - $level}]] \
                [expr {[dict get $on_value t_cross] - [dict get $on_value start]}]] \
            [list [dict merge $held [list $input $on]] [expr {[dict get $on_value stop] - [dict get $on_value t_cross]}]]]]
        set disable_leakage [check_energy::leakage_energy [check_energy::states_at $data $held_levels $level] [list \
            [list [dict merge $held [list $input $on]] [expr {[dict get $off_value t_cross] - [dict get $off_value start]}]] \
            [list [dict merge $held [list $input $off]] [expr {[dict get $off_value stop] - [dict get $off_value t_cross]}]]]]
        set net [expr {max([dict get $on_value load], 0.0) + ($level ? [dict get $arc c_z] * $vdd : 0.0)}]
        set enable_energy [check_energy::reference_energy [dict get $on_value supplied] $net $vdd \
            $enable_leakage [dict get $data leakage] "$context enable"]
        # Z does not switch on a disable event, so the charge that the enable edge couples
        # onto the floating net stays in the internal energy
        set disable_energy [check_energy::reference_energy [dict get $off_value supplied] 0.0 $vdd \
            $disable_leakage [dict get $data leakage] "$context disable"]
        set out_edge [expr {$level ? "rise" : "fall"}]
        set other [expr {$level ? "fall" : "rise"}]
        set power [dict get $arc by_level $level]
        # OpenSTA charges the enable pin's hidden power on the same edge, so the two add
        set hidden {}
        if {[dict exists $arc hidden $level]} {
            set hidden [dict get $arc hidden $level]
        }
        set pin_edge(enable) [expr {$on ? "rise" : "fall"}]
        set pin_edge(disable) [expr {$on ? "fall" : "rise"}]
        foreach {event kind table tables measured} [list \
                enable energy ${out_edge}_power $power $enable_energy \
                disable energy ${other}_power $power $disable_energy \
                enable time cell_$out_edge [dict get $arc tables] [dict get $on_value delay] \
                enable time ${out_edge}_transition [dict get $arc tables] [dict get $on_value slew]] {
            if {![dict exists $tables $table]} {
                continue
            }
            set name [expr {$kind eq "energy" ? "$table ($data_pin at $level)" : $table}]
            set library [check_energy::lookup $tables $table $slew $load]
            if {$kind eq "energy" && [dict exists $hidden $pin_edge($event)_power]} {
                set library [expr {$library + [check_energy::lookup_1d $hidden $pin_edge($event)_power $slew]}]
                append name " + $input hidden"
            }
            lappend rows [check_energy::row $cell $arc $event $slew $load $kind $name $library $measured]
        }
    }
    return $rows
}

# Tables of an arc that the library leaves out, as CELL/RELATED-PIN/TABLE.
proc check_energy::absent {cell arc} {
    set names {}
    set prefix "$cell/[dict get $arc input]-[dict get $arc output]"
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $arc tables $kind]} {
            lappend names $prefix/$kind
        }
    }
    if {[dict get $arc kind] eq "data"} {
        foreach kind {rise_power fall_power} {
            if {![dict exists $arc tables $kind]} {
                lappend names $prefix/$kind
            }
        }
    } else {
        dict for {level tables} [dict get $arc by_level] {
            foreach kind {rise_power fall_power} {
                if {![dict exists $tables $kind]} {
                    lappend names "$prefix/$kind ([dict get $arc data_pin] at $level)"
                }
            }
        }
    }
    return $names
}

proc check_energy::row {cell arc edge slew load kind table library measured} {
    set judgement [check_energy::judge $kind $library $measured]
    return [dict merge $judgement [dict create cell $cell class [dict get $arc class] \
        arc "[dict get $arc input]-[dict get $arc output]" edge $edge slew $slew load $load kind $kind \
        table $table library $library reference $measured]]
}

# Compares every unseen point of every arc with the library, and raises an error
# naming the misses. Returns the judged rows.
proc check_energy::run {corner {path {}}} {
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]
    if {$path eq ""} {
        set path [check_energy::built_library $corner_name]
    }
    set library [liberty::read $path]
    set decks {}
    set plans {}
    set absent {}
    lassign [check_energy::split_cells $library] timed untimed
    foreach cell $untimed {
        puts "$cell has no timing arcs and is not checked"
    }
    foreach cell $timed {
        set data [liberty::cell $library $cell]
        foreach arc [check_energy::cell_arcs $data [config::cell $cell]] {
            lappend absent {*}[check_energy::absent $cell $arc]
            set reference [lindex [dict values [dict get $arc tables]] 0]
            if {$check_energy::fixed} {
                set points [check_energy::fixed_points [dict get $reference index_1] [dict get $reference index_2]]
            } else {
                set points [check_energy::unseen_points [dict get $reference index_1] [dict get $reference index_2]]
            }
            set part 0
            foreach chunk [check_energy::chunks $points [dict get $arc kind]] {
                set deck [check_energy::deck $cell $corner $arc $chunk [incr part]]
                lappend decks $deck
                lappend plans [list $cell $data $arc [dict get $deck plan]]
            }
        }
        foreach arc [check_energy::hidden_arcs $data] {
            set deck [check_energy::hidden_deck $cell $corner $arc]
            lappend decks $deck
            lappend plans [list $cell $data $arc [dict get $deck plan]]
        }
    }
    if {![llength $decks]} {
        error "$path: no cell with timing to check"
    }
    # The decks with the most samples go to the pool first, so that the longest do not
    # start last and run on alone.
    set order [lsort -integer -decreasing -indices [lmap deck $decks {check_energy::samples $deck}]]
    set results [lrepeat [llength $decks] {}]
    foreach index $order result [run::decks [lmap index $order {lindex $decks $index}]] {
        lset results $index $result
    }
    lassign [check_energy::leakage_rows $corner $library $timed] leakage held_levels
    set rows {}
    set costs [check_energy::costs $plans $decks]
    foreach plan $plans result $results {
        lassign $plan cell data arc points
        set levels [expr {[dict exists $held_levels $cell] ? [dict get $held_levels $cell] : {}}]
        if {[dict get $arc kind] eq "data"} {
            lappend rows {*}[check_energy::data_rows $cell $data $arc $points $result $vdd]
        } elseif {[dict get $arc kind] eq "hidden"} {
            lappend rows {*}[check_energy::hidden_rows $cell $data $arc $points $result $vdd $levels]
        } else {
            lappend rows {*}[check_energy::enable_rows $cell $data $arc $points $result $vdd $levels]
        }
    }

    set failures 0
    puts [format "%-24s %-7s %-6s %9s %9s %-26s %9s %9s %9s %7s  %s" cell arc edge "slew ns" "load pF" table library reference error bound result]
    foreach row $rows {
        if {![dict get $row pass]} {
            incr failures
        }
        set unit [expr {[dict get $row kind] eq "energy" ? 1e15 : 1e12}]
        puts [format "%-24s %-7s %-6s %9.5f %9.6f %-26s %9.3f %9.3f %+9.3f %7.3f  %s" \
            [dict get $row cell] [dict get $row arc] [dict get $row edge] [expr {[dict get $row slew] * 1e9}] \
            [expr {[dict get $row load] * 1e12}] [dict get $row table] \
            [expr {[dict get $row library] * $unit}] [expr {[dict get $row reference] * $unit}] \
            [expr {[dict get $row error] * $unit}] [expr {[dict get $row bound] * $unit}] \
            [expr {[dict get $row pass] ? "pass" : "MISS"}]]
    }
    puts "energies in fJ, times in ps; bound: the worse of 5 % or 2 fJ (2 ps)"
    foreach name $absent {
        puts "$name is left out of the library and not checked"
    }
    util::write_file [accrue::report energy_$corner_name.md] [check_energy::report_text $corner_name $rows $untimed $absent \
        [check_energy::options_of [lsort -unique [lmap row $rows {dict get $row cell}]]] $costs]
    check_energy::write_histograms $corner_name $rows $leakage
    if {$failures} {
        error "energy check failed: $failures of [llength $rows] comparisons miss their bound"
    }
    return $rows
}

# The samples that a deck's transients write, the measure of its work.
proc check_energy::samples {deck} {
    set count 0
    foreach point [dict get $deck points] {
        set vars [dict get $point vars]
        incr count [expr {round([dict get $vars tend] / [dict get $vars sample_step])}]
    }
    return $count
}

# COST
# The transients, decks and deck seconds of each arc's reference, the seconds being those
# of the runs that stored the results, model loading included.
proc check_energy::costs {plans decks} {
    set costs [dict create]
    foreach plan $plans deck $decks {
        lassign $plan cell data arc
        set name "[dict get $arc input]-[dict get $arc output]"
        if {[dict get $arc kind] eq "hidden"} {
            set name "[dict get $arc input] hidden when [dict get $arc when]"
        }
        set seconds [cache::seconds [cache::key [dict get $deck text]]]
        set key [list $cell $name]
        if {![dict exists $costs $key]} {
            dict set costs $key [dict create transients 0 decks 0 seconds 0.0 timed 1]
        }
        dict set costs $key transients [expr {[dict get $costs $key transients] + [llength [dict get $deck points]]}]
        dict set costs $key decks [expr {[dict get $costs $key decks] + 1}]
        if {$seconds eq ""} {
            dict set costs $key timed 0
        } else {
            dict set costs $key seconds [expr {[dict get $costs $key seconds] + $seconds}]
        }
    }
    return $costs
}

proc check_energy::cost_lines {costs} {
    variable transients_per_deck
    set lines [list "" "## Cost" "" \
        "The reference runs in decks of at most $transients_per_deck transients, spread over the pool with the other decks.\
A deck's seconds are the wall time of the run that stored its result in the cache, model loading included, on a machine shared with the rest of the pool." "" \
        "| cell | reference | transients | decks | deck seconds | seconds a transient |" "|---|---|---:|---:|---:|---:|"]
    set total 0.0
    set count 0
    set untimed 0
    dict for {key cost} $costs {
        lassign $key cell name
        if {![dict get $cost timed]} {
            incr untimed
            lappend lines [format "| %s | %s | %d | %d | not kept | |" $cell $name [dict get $cost transients] [dict get $cost decks]]
            continue
        }
        set total [expr {$total + [dict get $cost seconds]}]
        incr count [dict get $cost transients]
        lappend lines [format "| %s | %s | %d | %d | %.1f | %.1f |" $cell $name [dict get $cost transients] \
            [dict get $cost decks] [dict get $cost seconds] [expr {[dict get $cost seconds] / [dict get $cost transients]}]]
    }
    lappend lines [format "| all | | %d | | %.1f | %.1f |" $count $total [expr {$count ? $total / $count : 0.0}]]
    if {$untimed} {
        lappend lines "" "$untimed references were stored without their run time, and the total leaves them out."
    }
    return $lines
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

# The tables of a two-state cell's arc. A table that the library leaves out, which
# stands on signoff/pending, is absent and not checked; a missing group fails.
proc check_energy::arc_tables {data input output} {
    set arc {}
    set timings 0
    set powers 0
    foreach timing [dict get $data timing] {
        if {[dict get $timing pin] eq $output && [dict get $timing related] eq $input} {
            incr timings
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                if {[dict exists $timing $kind]} {
                    dict set arc $kind [dict get $timing $kind]
                }
            }
        }
    }
    foreach power [dict get $data power] {
        if {[dict get $power pin] eq $output && [dict get $power related] eq $input && [dict get $power when] eq ""} {
            incr powers
            foreach kind {rise_power fall_power} {
                if {[dict exists $power $kind]} {
                    dict set arc $kind [dict get $power $kind]
                }
            }
        }
    }
    if {$timings != 1 || $powers != 1} {
        error "[dict get $data name]: $timings timing and $powers internal_power groups from $input to $output, where one of each is written"
    }
    return $arc
}

# options_of gives the options line of each cell whose transients do not run under
# the deck's own line.
proc check_energy::report_text {corner_name rows {untimed {}} {absent {}} {options_of {}} {costs {}}} {
    set lines [list "# Independent energy run at $corner_name" "" \
        "Written by `bin/accrue check energy --corner $corner_name` on [util::commit]." \
        "Each unseen point runs in its own transient of decks/energy_ref.sp, whose supply and load currents are written by `wrdata` every 5 ps, or every twentieth of the input ramp where that is shorter, and integrated in Tcl by the trapezoid rule." \
        "The states come from the library's own `when` strings: the leakage of each state, the enable level of a three-state cell's data arc and the data level of each enable table. The library value is interpolated at the point." \
        "A three-state output's tables are indexed by total net capacitance, so its points load the output with the index less the output's own capacitance in the library, and a rising output's reference leaves the whole net's charge out." \
        "Hidden power is checked at unseen input transitions with the other inputs at the levels of its when string and the output held by a source at the level of the state, at both levels where the state turns the output off. An enable event is compared with the enable table plus the enable pin's hidden power of the same edge, because OpenSTA charges both." \
        "The points lie off the grid in both axes, in the first, a middle and the last interval of each axis." \
        "The bound is the worse of 5 % or 2 fJ for energy and of 5 % or 2 ps for delay and slew."]
    dict for {cell options} $options_of {
        if {$options ne $deck::options} {
            lappend lines "The transients of $cell run under `$options`: Gear's method, as in its characterisation, with abstol raised to the arithmetic floor of its Z node at the 1 ps step (doc/method.md)."
        }
    }
    lappend lines "" "| arc class | quantity | points | worst error | its bound | cell and table | within bound |" \
        "|---|---|---:|---:|---:|---|---:|"
    set classes {}
    foreach row $rows {
        set quantity [expr {[dict get $row kind] eq "energy" ? "energy" : ([string match *transition [dict get $row table]] ? "slew" : "delay")}]
        dict lappend classes [list [dict get $row class] $quantity] $row
    }
    dict for {key group} $classes {
        lassign $key class quantity
        lappend lines [check_energy::worst_line $group "$class | $quantity"]
    }
    lappend lines "" "| cell | arc | table | points | worst error | its bound | within bound |" \
        "|---|---|---|---:|---:|---:|---:|"
    set groups {}
    foreach row $rows {
        dict lappend groups [list [dict get $row cell] [dict get $row arc] [dict get $row table]] $row
    }
    dict for {key group} $groups {
        lassign $key cell arc table
        set worst [check_energy::worst $group]
        set unit [expr {[dict get $worst kind] eq "energy" ? 1e15 : 1e12}]
        set name [expr {$unit == 1e15 ? "fJ" : "ps"}]
        set passed 0
        foreach row $group {
            incr passed [dict get $row pass]
        }
        lappend lines [format "| %s | %s | %s | %d | %+.3f %s | %.3f %s | %d of %d |" $cell $arc $table [llength $group] \
            [expr {[dict get $worst error] * $unit}] $name [expr {[dict get $worst bound] * $unit}] $name \
            $passed [llength $group]]
    }
    if {[llength $absent]} {
        lappend lines "" "Left out of the library and not checked here: [join $absent {, }]."
    }
    if {[dict size $costs]} {
        lappend lines {*}[check_energy::cost_lines $costs]
    }
    if {[llength $untimed]} {
        lappend lines "" "[join $untimed {, }] [expr {[llength $untimed] > 1 ? "have" : "has"}] no timing arcs and [expr {[llength $untimed] > 1 ? "are" : "is"}] not checked here."
    }
    return [join $lines \n]\n
}

proc check_energy::worst_line {group label} {
    set worst [check_energy::worst $group]
    set unit [expr {[dict get $worst kind] eq "energy" ? 1e15 : 1e12}]
    set name [expr {$unit == 1e15 ? "fJ" : "ps"}]
    set passed 0
    foreach row $group {
        incr passed [dict get $row pass]
    }
    return [format "| %s | %d | %+.3f %s | %.3f %s | %s %s | %d of %d |" $label [llength $group] \
        [expr {[dict get $worst error] * $unit}] $name [expr {[dict get $worst bound] * $unit}] $name \
        [dict get $worst cell] [dict get $worst table] $passed [llength $group]]
}

proc check_energy::top_plate_report {corner} {
    set corner_name [dict get $corner name]
    set cases [check_energy::top_plate_case $corner]
    set cell [set [config::adapter $corner]::bit_cell]
    set description [config::cell $cell]
    set driver [dict get $description driver]
    set input [lindex [dict get $description inputs] 0]
    set output [lindex [dict get $description outputs] 0]
    set library [liberty::read [liberty::library_path $corner_name]]
    set data [liberty::cell $library $cell]
    set arc [check_energy::arc_tables $data $input $output]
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
        "Four drivers (the transistors of $driver, each with its own VPWR source) drive four sized [dict get $description plate class] plates whose other sides share one top plate." \
        "The top plate is either held at ground or left floating (1 PΩ to ground). Each input ramps in 0.1 ns, and each driver's energy is VDD times the charge from its VPWR over 20 ns." "" \
        "| case | bit 1 (fJ) | bit 2 (fJ) | bit 3 (fJ) | bit 4 (fJ) | top plate at the end (V) |" \
        "|---|---:|---:|---:|---:|---:|"]
    dict for {label title} $titles {
        set energies [lmap energy [dict get $cases $label energies] {format %.2f [expr {$energy * 1e15}]}]
        lappend lines "| $title | [join $energies { | }] | [format %.3f [dict get $cases $label v_top]] |"
    }
    lappend lines "" \
        "The library gives $cell a rise_power of [format %.2f [expr {$library_rise * 1e15}]] fJ and a fall_power of [format %.2f [expr {$library_fall * 1e15}]] fJ at 0.06 ns and 0.5 fF, because it is characterised with the plate on VGND." \
        "Its figures hold only where the plate's other side sits at a fixed voltage." \
        "Where the top plate floats, a driver sees its plate in series with the others, all drivers that switch together draw almost nothing for their plates, and drivers that hold a level exchange charge with no event of their own." \
        "A DAC whose top plate floats during conversion needs its own energy figures from a simulation of the array."
    set path [accrue::path reports top_plate_$corner_name.md]
    util::write_file $path [join $lines \n]\n
    return $path
}

# LEAKAGE PER STATE
namespace eval check_energy {
    variable leakage_window 40e-9
    variable leakage_step 2e-10
    variable leakage_floor 0.05e-12   ;# W
}

proc check_energy::leakage_bound {reference} {
    variable leakage_floor
    return [expr {max(0.05 * abs($reference), $leakage_floor)}]
}

# The input levels that a leakage state's when string selects, which must be exactly one
# setting of the cell's inputs.
proc check_energy::state_levels {data when} {
    set inputs {}
    dict for {pin attributes} [dict get $data pins] {
        if {[dict exists $attributes direction] && [dict get $attributes direction] eq "input"} {
            lappend inputs $pin
        }
    }
    set found [lmap levels [check_energy::combinations $inputs] {
        if {[liberty::when_true $when $levels]} {set levels} else continue
    }]
    if {[llength $found] != 1} {
        error "[dict get $data name]: the leakage state '$when' selects [llength $found] settings of $inputs"
    }
    return [lindex $found 0]
}

# Points of one cell: one per driven state, and one for each held output level where the
# state's levels turn a three-state output off. Every output starts at its level by .ic.
proc check_energy::leakage_points {data} {
    set output {}
    dict for {pin attributes} [dict get $data pins] {
        if {[dict exists $attributes three_state]} {
            set output $pin
        }
    }
    set points {}
    foreach state [dict get $data leakage] {
        set levels [check_energy::state_levels $data [dict get $state when]]
        set z_levels {{}}
        if {$output ne ""} {
            set attributes [dict get $data pins $output]
            set off [liberty::when_true [dict get $attributes three_state] $levels]
            set z_levels [expr {$off ? {0 1} : [liberty::when_true [dict get $attributes function] $levels]}]
        }
        foreach z $z_levels {
            lappend points [dict create when [dict get $state when] levels $levels z $z \
                held [expr {$output ne "" && [llength $z_levels] == 2}]]
        }
    }
    return [list $output $points]
}

# windows: each point's transient, in the order of check_energy::leakage_points
proc check_energy::leakage_deck {cell corner data windows} {
    variable leakage_step
    set vdd [dict get $corner vdd]
    lassign [check_energy::leakage_points $data] output points
    if {[llength $windows] != [llength $points]} {
        error "$cell: [llength $windows] leakage windows for [llength $points] points"
    }
    set pins [dict keys [dict get [lindex $points 0] levels]]
    set params [lmap pin $pins {string cat v_[string tolower $pin]=0}]
    set sources [lmap pin $pins {string cat "V[string tolower $pin] $pin 0 'v_[string tolower $pin]'"}]
    set deck_points {}
    set index 0
    foreach point $points window $windows {
        set values {}
        dict for {pin level} [dict get $point levels] {
            dict set values v_[string tolower $pin] [expr {$level * $vdd}]
        }
        if {$output ne ""} {
            dict set values z_start [expr {[dict get $point z] * $vdd}]
        }
        lappend deck_points [dict create label l[incr index] params $values vars [list max_step $leakage_step \
            tend $window t_half [expr {$window / 2.0}] t_quarter [expr {0.75 * $window}]]]
    }
    set description [config::cell $cell]
    set deck [deck::make [dict create template leakage_ref corner $corner \
        label "$cell [dict get $corner name] leakage reference" netlist [measure::netlist $cell] \
        fields [dict create cell $cell pin_params [join $params] inputs [join $sources \n] \
            instance [measure::instance $description] \
            initial [expr {$output eq "" ? "" : ".ic v([string tolower $output])='z_start'"}]] \
        points $deck_points]]
    dict set deck plan $points
    return $deck
}

# Each written state against a floating transient of the check's own (40 ns, every output
# from .ic, the last half averaged by ngspice). A held state is the mean of its output
# low and high, the rule of held::state_power. A point whose current has not settled
# runs again: a driven state on a window twice as long, because its nodes still settle,
# and a held state on a window half as long, because its floating output drifts on its
# own leakage (the MIM switch's Z at 1 with A low moved its current by 1.1 % in 40 ns at
# a hot corner), each at most leakage_rounds times.
# Returns the judged rows and the measured held levels, {cell {when {z power ...}}}.
namespace eval check_energy {
    variable leakage_rounds 3
}

proc check_energy::leakage_rows {corner library cells} {
    variable leakage_window
    variable leakage_rounds
    set vdd [dict get $corner vdd]
    set pending [dict create]
    set counts [dict create]
    foreach cell $cells {
        set data [liberty::cell $library $cell]
        set points [lindex [check_energy::leakage_points $data] 1]
        dict set pending $cell [lrepeat [llength $points] $leakage_window]
        dict set counts $cell [lrepeat [llength $points] 0]
    }
    set currents [dict create]
    while {[dict size $pending]} {
        set names [dict keys $pending]
        set decks [lmap cell $names {check_energy::leakage_deck $cell $corner [liberty::cell $library $cell] [dict get $pending $cell]}]
        foreach cell $names deck $decks result [run::decks $decks] {
            set windows [dict get $pending $cell]
            set again 0
            set index 0
            foreach point [dict get $deck plan] window $windows {
                set label l[incr index]
                set half [util::number [dict get $result ${label}_half] "$cell $label leakage"]
                set quarter [util::number [dict get $result ${label}_quarter] "$cell $label leakage"]
                # the third quarter from the half and the last quarter
                if {[held::settled [expr {2.0 * $half - $quarter}] $quarter]} {
                    dict set currents $cell $label $half
                    continue
                }
                set count [lindex [dict get $counts $cell] $index-1]
                if {$count >= $leakage_rounds} {
                    error "$cell leakage reference '[dict get $point when]' (Z at [dict get $point z]): the supply current has not settled in [util::fmt $window] s after $count new windows ([util::fmt [expr {2.0 * $half - $quarter}]] A, then [util::fmt $quarter] A)"
                }
                dict set counts $cell [lreplace [dict get $counts $cell] $index-1 $index-1 [incr count]]
                set windows [lreplace $windows $index-1 $index-1 [expr {[dict get $point held] ? $window / 2.0 : 2.0 * $window}]]
                set again 1
            }
            if {$again} {
                dict set pending $cell $windows
            } else {
                dict unset pending $cell
            }
        }
    }
    set rows {}
    set held_levels [dict create]
    foreach cell $cells {
        set data [liberty::cell $library $cell]
        set measured {}
        set index 0
        foreach point [lindex [check_energy::leakage_points $data] 1] {
            set power [expr {$vdd * [dict get $currents $cell l[incr index]]}]
            dict lappend measured [dict get $point when] $power
            if {[dict get $point held]} {
                dict set held_levels $cell [dict get $point when] [dict get $point z] $power
            }
        }
        foreach state [dict get $data leakage] {
            set when [dict get $state when]
            set reference [util::mean [dict get $measured $when]]
            set library_power [dict get $state power]
            set bound [check_energy::leakage_bound $reference]
            set error [expr {$library_power - $reference}]
            lappend rows [dict create cell $cell class leakage arc - edge [expr {[llength [dict get $measured $when]] == 2 ? "held" : "driven"}] \
                slew 0.0 load 0.0 kind leakage table "leakage_power $when" library $library_power reference $reference \
                error $error bound $bound pass [expr {abs($error) <= $bound}]]
        }
    }
    puts [format "%-24s %-22s %-7s %10s %10s %10s %9s  %s" cell state output "library" reference error bound result]
    foreach row $rows {
        puts [format "%-24s %-22s %-7s %10.4f %10.4f %+10.4f %9.4f  %s" [dict get $row cell] \
            [lindex [dict get $row table] 1] [dict get $row edge] [expr {[dict get $row library] * 1e12}] \
            [expr {[dict get $row reference] * 1e12}] [expr {[dict get $row error] * 1e12}] \
            [expr {[dict get $row bound] * 1e12}] [expr {[dict get $row pass] ? "pass" : "MISS"}]]
    }
    puts "leakage in pW; bound: the worse of 5 % or 0.05 pW"
    return [list $rows $held_levels]
}

# Plots of error over bound per class, appended to the report; a leakage state past its
# bound then fails the check.
proc check_energy::write_histograms {corner_name rows leakage} {
    set path [accrue::report energy_$corner_name.md]
    set lines [histogram::write $corner_name [concat $rows $leakage]]
    util::write_file $path "[string trimright [util::read_file $path] \n]\n[join $lines \n]\n"
    set misses [lmap row $leakage {if {[dict get $row pass]} continue; string cat "[dict get $row cell] [dict get $row table]"}]
    if {[llength $misses]} {
        error "energy check failed: leakage misses its bound in [join $misses {, }]"
    }
}
