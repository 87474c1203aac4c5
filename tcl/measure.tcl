namespace eval measure {
    variable ta 1e-11           ;# ramp start in every arc deck
    variable settle_fraction 1e-3
    variable q_settle 0.05e-15
    variable doubling_limit 6
    # A step cap of 0.1 ns keeps the trapezoidal rule from ringing in the branch
    # currents over long flat tails (0.5 ns already leaves 0.06 fC of noise in a doubling).
    variable max_step 1e-10
    variable probe_tolerance 1e-3
    variable gmin_tolerance 0.01
}

# NETLISTS
proc measure::netlist {cell} {
    set description [config::cell $cell]
    if {[dict get $description source] eq "kit"} {
        set text [kit::subckt $cell]
        return [measure::check_netlist $description $text [kit::cell_spice] [kit::subckt_line $cell]]
    }
    set path [accrue::path build cells $cell.spice]
    if {![file exists $path]} {
        error "no sized netlist $path: run 'accrue caps' first"
    }
    return [measure::check_netlist $description [util::read_file $path] $path]
}

# The subcircuit must carry exactly the ports of its description, in order, and
# end with .ends. Continuation lines are joined first. first_line places a text
# cut from a larger file at its own line numbers.
proc measure::check_netlist {description text path {first_line 1}} {
    set cell [dict get $description name]
    set line_number [expr {$first_line - 1}]
    set statements {}
    foreach line [split $text \n] {
        incr line_number
        if {[string match +* $line] && [llength $statements]} {
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
        } else {
            lappend statements [list $line_number $line]
        }
    }
    set found 0
    foreach statement $statements {
        lassign $statement line_number line
        if {!$found && [regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            if {$name ne $cell} {
                error "$path:$line_number: subcircuit '$name' where $cell was expected"
            }
            set ports [list {*}$ports]
            if {[string map {= {}} $ports] ne $ports} {
                set ports [lrange $ports 0 [lsearch -glob $ports *=*]-1]
            }
            if {$ports ne [dict get $description ports]} {
                error "$path:$line_number: ports '$ports' differ from the description's '[dict get $description ports]'"
            }
            set found $line_number
        } elseif {$found && [regexp -nocase {^\.ends\M} $line]} {
            return $text
        } elseif {$found && [regexp -nocase {^\.subckt\s} $line]} {
            error "$path:$line_number: a .subckt line inside $cell, whose .ends is missing"
        }
    }
    if {$found} {
        error "$path:$found: subcircuit $cell has no .ends"
    }
    error "$path: no .subckt line for $cell"
}

proc measure::instance {description} {
    return "Xdut [dict get $description ports] [dict get $description name]"
}

proc measure::node_names {description} {
    set names [lmap pin [dict get $description outputs] {string tolower $pin}]
    foreach node [dict get $description nodes] {
        lappend names xdut.[string tolower $node]
    }
    return $names
}

# LEVELS AND LEAKAGE
# One operating point per input state, at the deck's gmin and tenfold below it.
# Returns a dict by state label (s0: input low, s1: input high).
proc measure::levels_deck {cell corner} {
    set description [config::cell $cell]
    set input [lindex [dict get $description inputs] 0]
    set nodes [measure::node_names $description]
    set lines {}
    set names {}
    set index 0
    foreach node $nodes {
        incr index
        lappend lines "let {p}_level_$index = v($node)" "print {p}_level_$index"
        lappend names level_$index
    }
    set vdd [dict get $corner vdd]
    return [deck::make [dict create template levels corner $corner \
        label "$cell [dict get $corner name] levels" \
        netlist [measure::netlist $cell] \
        fields [dict create cell $cell instance [measure::instance $description] \
            inputs "Vin $input 0 'vin'" input_current i(vin) levels [join $lines \n]] \
        point_names $names \
        points [list [dict create label s0 params {vin 0}] \
                     [dict create label s1 params [list vin $vdd]]]]]
}

proc measure::levels {result corner description} {
    variable gmin_tolerance
    set vdd [dict get $corner vdd]
    set states [dict create]
    set count [llength [measure::node_names $description]]
    foreach state {s0 s1} {
        set supply [expr {-([dict get $result ${state}_i_vpwr] + [dict get $result ${state}_i_vpb])}]
        set lower [expr {-([dict get $result ${state}_i_vpwr_low_gmin] + [dict get $result ${state}_i_vpb_low_gmin])}]
        if {abs($lower - $supply) > $gmin_tolerance * abs($supply)} {
            error "[dict get $description name] state $state: leakage moves from [util::fmt $supply] A to [util::fmt $lower] A with gmin cut tenfold"
        }
        set levels {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend levels [dict get $result ${state}_level_$index]
        }
        dict set states $state [dict create i_supply $supply power [expr {$vdd * $supply}] \
            i_in [dict get $result ${state}_i_in] levels $levels]
    }
    return $states
}

# ARCS
proc measure::settle_lines {nodes levels vdd half} {
    variable settle_fraction
    set lines {}
    set index 0
    foreach node $nodes level $levels {
        incr index
        if {$half eq "rise"} {
            lappend lines "  meas tran level_$index find v($node) at=\$&t_mid"
        } else {
            lappend lines "  let level_$index = v($node)\[last\]"
        }
        lappend lines "  if abs(level_$index - ([util::fmt $level])) > [util::fmt [expr {$settle_fraction * $vdd}]]" \
            "    let ok = 0" "  end"
    }
    return [join $lines \n]
}

proc measure::arc_deck {cell corner states points {label base} {max_step {}}} {
    variable ta
    variable q_settle
    variable doubling_limit
    if {$max_step eq ""} {
        set max_step $::measure::max_step
    }
    set description [config::cell $cell]
    set input [lindex [dict get $description inputs] 0]
    set output [lindex [dict get $description outputs] 0]
    set vdd [dict get $corner vdd]
    set nodes [measure::node_names $description]
    set positive [expr {[dict get $description unate] eq "positive"}]
    set fields [dict create cell $cell input $input output $output \
        instance [measure::instance $description] side_inputs "" \
        ta [util::fmt $ta] \
        half [util::fmt [expr {0.5 * $vdd}]] low [util::fmt [expr {0.2 * $vdd}]] high [util::fmt [expr {0.8 * $vdd}]] \
        edge_in_rise [expr {$positive ? "rise" : "fall"}] edge_in_fall [expr {$positive ? "fall" : "rise"}] \
        i_leak_high [util::fmt [dict get $states s1 i_supply]] \
        i_leak_low [util::fmt [dict get $states s0 i_supply]] \
        q_settle [util::fmt $q_settle] doubling_limit $doubling_limit max_step [util::fmt $max_step] \
        settle_rise [measure::settle_lines $nodes [dict get $states s1 levels] $vdd rise] \
        settle_fall [measure::settle_lines $nodes [dict get $states s0 levels] $vdd fall]]
    return [deck::make [dict create template arc corner $corner fields $fields \
        label "$cell [dict get $corner name] $input-$output $label" \
        netlist [measure::netlist $cell] points $points]]
}

# From the printed charges of one point to delays, slews and energies.
# Charges are ngspice branch integrals: positive into the source's + terminal.
proc measure::arc_point {result label corner states slew cload {positive 1}} {
    variable ta
    variable probe_tolerance
    set vdd [dict get $corner vdd]
    foreach name {delay_in_rise delay_in_fall slew_in_rise slew_in_fall tw settled
                  q_vpwr_rise q_vpwr_fall q_vpb_rise q_vpb_fall q_vgnd_rise q_vgnd_fall
                  q_vnb_rise q_vnb_fall q_in_rise q_in_fall q_load_rise q_load_fall} {
        set value($name) [dict get $result ${label}_$name]
    }
    if {$value(settled) != 1} {
        error "point $label (slew [util::fmt $slew] s, load [util::fmt $cload] F) did not settle within $::measure::doubling_limit doublings"
    }
    set tw $value(tw)
    set ramp [expr {$slew / 0.6}]

    # load charge
    foreach half {rise fall} {
        set load($half) [expr {max($value(q_load_$half), 0.0)}]
    }
    set expected [expr {$cload * $vdd}]
    set charging [expr {$positive ? "rise" : "fall"}]
    foreach half {rise fall} {
        set wanted [expr {$half eq $charging ? $expected : 0.0}]
        if {abs($load($half) - $wanted) > $probe_tolerance * $expected} {
            error "point $label (slew [util::fmt $slew] s, load [util::fmt $cload] F): load charge [util::fmt $load($half)] C on the input $half, where [util::fmt $wanted] C (C_load*VDD or none) is due within 0.1 %"
        }
    }

    # energy per half, less the leakage of the state before and after the input crosses 50 %
    set leak_low [dict get $states s0 i_supply]
    set leak_high [dict get $states s1 i_supply]
    foreach half {rise fall} before [list $leak_low $leak_high] after [list $leak_high $leak_low] {
        set supplied [expr {-($value(q_vpwr_$half) + $value(q_vpb_$half))}]
        set leakage [expr {$vdd * ($before * $ramp / 2.0 + $after * ($tw - $ramp / 2.0))}]
        set energy($half) [measure::internal_energy $supplied $load($half) $vdd $leakage]
    }

    # charge balance over the pair
    set balance 0.0
    foreach source {vpwr vpb vgnd vnb in load} {
        set balance [expr {$balance + $value(q_${source}_rise) + $value(q_${source}_fall)}]
    }
    set bound [measure::balance_bound $energy(rise) $energy(fall) $vdd]
    if {abs($balance) > $bound} {
        error "point $label (slew [util::fmt $slew] s, load [util::fmt $cload] F): charges over the rise and fall pair close to [util::fmt $balance] C, past [util::fmt $bound] C"
    }
    return [dict create \
        delay_in_rise $value(delay_in_rise) delay_in_fall $value(delay_in_fall) \
        slew_in_rise $value(slew_in_rise) slew_in_fall $value(slew_in_fall) \
        energy_in_rise $energy(rise) energy_in_fall $energy(fall) \
        cin_rise [expr {-$value(q_in_rise) / $vdd}] cin_fall [expr {$value(q_in_fall) / $vdd}] \
        balance $balance tw $tw]
}

proc measure::internal_energy {supplied load_charge vdd leakage} {
    return [expr {$vdd * ($supplied - $load_charge) - $leakage}]
}

# A quarter of the energy bound (the worse of 5 % or 2 fJ) divided by VDD.
proc measure::balance_bound {energy_rise energy_fall vdd} {
    set smaller [expr {min(abs($energy_rise), abs($energy_fall))}]
    set energy_bound [expr {max(2e-15, 0.05 * $smaller)}]
    return [expr {$energy_bound / 4.0 / $vdd}]
}

# CHARACTERISATION
# Slews in rising order, and loads rising within each slew, so that a row can carry its window.
proc measure::point_order {pairs} {
    set pairs [lsort -real -index 1 $pairs]
    return [lsort -real -index 0 $pairs]
}

# The points of one deck. Labels count from p1, and the first point of a deck starts its own window.
proc measure::arc_points {description pairs} {
    set window [dict get $description window]
    set per_farad [dict get $description window_per_farad]
    set points {}
    set index 0
    set previous_slew {}
    foreach pair $pairs {
        lassign $pair slew load
        set shortest [measure::round_up [expr {2.0 * $slew / 0.6}]]
        set estimate [measure::round_up [expr {$window + $per_farad * $load}]]
        set carry [expr {$slew == $previous_slew}]
        set previous_slew $slew
        lappend points [dict create label p[incr index] \
            params [list slew $slew cload $load tw $shortest] \
            vars [list tw_min $shortest tw_start $estimate carry $carry]]
    }
    return $points
}

proc measure::simulate_points {cell corner states label pairs} {
    if {[llength $pairs] == 0} {
        return {}
    }
    set pairs [measure::point_order $pairs]
    set description [config::cell $cell]
    set positive [expr {[dict get $description unate] eq "positive"}]
    set decks {}
    set chunks {}
    for {set start 0} {$start < [llength $pairs]} {incr start $grid::chunk} {
        set chunk [lrange $pairs $start [expr {$start + $grid::chunk - 1}]]
        lappend chunks $chunk
        lappend decks [measure::arc_deck $cell $corner $states [measure::arc_points $description $chunk] "$label [llength $decks]"]
    }
    set measured {}
    foreach chunk $chunks deck $decks result [run::decks $decks] {
        set index 0
        foreach pair $chunk {
            lassign $pair slew load
            incr index
            dict set measured [grid::key $slew $load] \
                [measure::arc_point $result p$index $corner $states $slew $load $positive]
        }
    }
    return $measured
}

proc measure::characterise {cell corner} {
    variable round_label
    set description [config::cell $cell]
    set corner_name [dict get $corner name]
    set levels_result [lindex [run::decks [list [measure::levels_deck $cell $corner]]] 0]
    set states [measure::levels $levels_result $corner $description]

    set slews [grid::slews]
    set loads [grid::loads [dict get $description max_capacitance]]
    set table [grid::refine [list measure::simulate_points $cell $corner $states grid] $slews $loads]

    # pin capacitance: charge over swing, the mean over the base grid
    set rise {}
    set fall {}
    foreach slew $slews {
        foreach load $loads {
            set point [dict get $table points [grid::key $slew $load]]
            lappend rise [dict get $point cin_rise]
            lappend fall [dict get $point cin_fall]
        }
    }
    set input [lindex [dict get $description inputs] 0]
    set output [lindex [dict get $description outputs] 0]
    set positive [expr {[dict get $description unate] eq "positive"}]
    set out_rise [expr {$positive ? "in_rise" : "in_fall"}]
    set out_fall [expr {$positive ? "in_fall" : "in_rise"}]
    set arc [dict create related $input pin $output \
        sense [expr {$positive ? "positive_unate" : "negative_unate"}] type combinational \
        index_1 [dict get $table index_1] index_2 [dict get $table index_2] \
        cell_rise [grid::table $table delay_$out_rise] cell_fall [grid::table $table delay_$out_fall] \
        rise_transition [grid::table $table slew_$out_rise] fall_transition [grid::table $table slew_$out_fall] \
        rise_power [grid::table $table energy_$out_rise] fall_power [grid::table $table energy_$out_fall] \
        misses [dict get $table misses] rounds [dict get $table rounds]]
    set arc [measure::leave_out $cell $arc [dict create \
        delay_$out_rise {cell_rise rise_transition} slew_$out_rise {cell_rise rise_transition} \
        delay_$out_fall {cell_fall fall_transition} slew_$out_fall {cell_fall fall_transition} \
        energy_$out_rise rise_power energy_$out_fall fall_power]]
    set max_slew [lindex [dict get $table index_1] end]
    set extra {}
    if {[dict exists $description note]} {
        dict set extra note [dict get $description note]
    }
    return [dict create {*}$extra name $cell corner $corner_name area [measure::area $description] \
        pg_pins {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} \
        inputs [dict create $input [dict create rise_capacitance [util::mean $rise] \
            fall_capacitance [util::mean $fall] max_transition $max_slew]] \
        outputs [dict create $output [dict create function [dict get $description function $output] \
            max_capacitance [lindex [dict get $table index_2] end] three_state ""]] \
        leakage [list [dict create when "!$input" power [dict get $states s0 power]] \
                      [dict create when $input power [dict get $states s1 power]]] \
        arcs [list $arc] hidden {} states $states]
}

# Kit cells take the LEF area. A macro takes the larger of its driver's LEF area
# and the MIM bottom plate's footprint (side plus 0.14 um of met3 enclosure each way),
# because the plate is placed over the driver.
proc measure::area {description} {
    if {[dict get $description source] eq "kit"} {
        return [kit::cell_area [dict get $description name]]
    }
    set area [kit::cell_area [dict get $description driver]]
    if {[dict exists $description plate]} {
        set side [measure::plate_side [dict get $description name]]
        set area [expr {max($area, ($side + 0.28) ** 2)}]
    }
    return $area
}

proc measure::plate_side {cell} {
    set path [accrue::path build cells $cell.spice]
    set text [util::read_file $path]
    if {![regexp -nocase {sky130_fd_pr__cap_mim_m3_1\s.*?\mw\s*=\s*([0-9.eE+-]+)} $text -> side]} {
        error "$path: no cap_mim_m3_1 plate width"
    }
    return $side
}

# Windows carry three significant digits, so that six doublings print exactly.
proc measure::round_up {value} {
    set scale [expr {10.0 ** (floor(log10($value)) - 2)}]
    return [expr {ceil($value / $scale - 1e-9) * $scale}]
}

# REPORTS
# The options line against a 0.1 ps step cap, on one fast point where the step matters most.
proc measure::step_report {corner} {
    set cell sky130_fd_sc_hd__buf_2
    set corner_name [dict get $corner name]
    set description [config::cell $cell]
    set levels [lindex [run::decks [list [measure::levels_deck $cell $corner]]] 0]
    set states [measure::levels $levels $corner $description]
    set slew 0.01e-9
    set load 0.5e-15
    set point [dict create label p1 params [list slew $slew cload $load tw 4e-10] \
        vars [list tw_min 4e-10 tw_start 4e-10 carry 0]]
    set results {}
    foreach step [list $::measure::max_step 1e-13] {
        set deck [measure::arc_deck $cell $corner $states [list $point] "step [util::fmt $step]" $step]
        lappend results [measure::arc_point [lindex [run::decks [list $deck]] 0] p1 $corner $states $slew $load]
    }
    lassign $results ours fine
    set lines [list "# Time step at $corner_name" "" \
        "Written by `bin/accrue report step --corner $corner_name` on [util::commit]." \
        "One point of $cell (0.01 ns input transition, 0.5 fF) runs twice in decks/arc.sp: with the deck's step cap of [util::fmt [expr {$::measure::max_step * 1e9}]] ns and with a 0.1 ps cap, both under the common options line `$::deck::options`." "" \
        "| quantity | step cap [util::fmt [expr {$::measure::max_step * 1e9}]] ns | step cap 0.1 ps | difference |" "|---|---:|---:|---:|"]
    foreach {name unit label} {delay_in_rise 1e12 {delay, output rising (ps)} delay_in_fall 1e12 {delay, output falling (ps)}
                                 slew_in_rise 1e12 {slew, output rising (ps)} slew_in_fall 1e12 {slew, output falling (ps)}
                                 energy_in_rise 1e15 {energy, output rising (fJ)} energy_in_fall 1e15 {energy, output falling (fJ)}} {
        set a [expr {[dict get $ours $name] * $unit}]
        set b [expr {[dict get $fine $name] * $unit}]
        lappend lines [format "| %s | %.4f | %.4f | %+.4f |" $label $a $b [expr {$a - $b}]]
    }
    set path [accrue::path reports step_$corner_name.md]
    util::write_file $path [join $lines \n]\n
    return $path
}

# A table whose midpoints still miss when an axis is full is left out of the
# library, with the worst miss kept for its pending row. A delay goes with its
# transition, because OpenSTA wants both of an edge.
proc measure::leave_out {cell arc tables_of} {
    set left_out {}
    foreach miss [dict get $arc misses] {
        lassign $miss quantity slew load error
        foreach table [dict get $tables_of $quantity] {
            if {![dict exists $left_out $table] || $error > [lindex [dict get $left_out $table] 2]} {
                dict set left_out $table [list $slew $load $error $quantity]
            }
        }
    }
    dict for {table worst} $left_out {
        lassign $worst slew load error quantity
        puts [format "%s %s-%s: %s left out, %s misses its midpoint by %.3g at %.4g ns, %.4g pF" $cell \
            [dict get $arc related] [dict get $arc pin] $table $quantity $error [expr {$slew * 1e9}] [expr {$load * 1e12}]]
        dict unset arc $table
    }
    dict set arc left_out $left_out
    return $arc
}

# Every table left out must stand on signoff/pending as arc:CELL/RELATED-PIN/TABLE.
proc measure::check_left_out {data pending_path} {
    set rows [config::pending_rows $pending_path]
    set missing {}
    foreach arc [dict get $data arcs] {
        dict for {table worst} [dict get $arc left_out] {
            set key "arc:[dict get $data name]/[dict get $arc related]-[dict get $arc pin]/$table"
            if {![dict exists $rows $key]} {
                lappend missing $key
            }
        }
    }
    if {[llength $missing]} {
        error "tables left out of the library with no row in $pending_path: [join $missing {, }]"
    }
}
