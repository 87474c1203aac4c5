# THE CAPACITOR STAGE OF A KIT WITH ONE LINEAR MIM CARD
# The same AC method as on sky130 (1 MHz, the current's magnitude over 2*pi*f*V): a
# square ladder at each corner, the three-term fit with its width bias, the plates sized
# at the kit's sizing corner within caps::plate_limit and simulated at every corner, the
# fit played back at unseen sides, each term's ratio to the sizing corner against the
# card's, and the bit plate at the kit's temperatures against the card's temperature
# terms. The adapter (kits/) gives the plate's deck line, the ladder, the plates and the
# card; nothing here names a kit.
namespace eval kit_caps {
    variable ratio_tolerance 0.005   ;# of the card's ratio, for the area and edge terms
    variable const_limit 0.01        ;# fF: the card has no constant term
    variable playback_limit 1e-3     ;# relative miss of the fit, or the card, at a side
}

proc kit_caps::deck {corner sides label} {
    set adapter [config::adapter $corner]
    set points {}
    set index 0
    foreach side $sides {
        lappend points [dict create label p[incr index] params [list side $side]]
    }
    return [deck::make [dict create template cap_plate corner $corner \
        label "[set ${adapter}::plate_class] [dict get $corner name] $label" \
        fields [dict create label $label instance [${adapter}::plate_instance]] points $points]]
}

# Each side's capacitance in fF, from a deck's result
proc kit_caps::values {corner sides result} {
    set plates [caps::plates_from [dict get $corner name] $sides $result]
    return [lmap side $sides {dict get $plates $side c}]
}

# Each term's ratio to the sizing corner's against the card's, and the constant term,
# which the card does not have. fits and cards: dicts by corner name.
proc kit_caps::ratio_rows {fits cards sizing} {
    variable ratio_tolerance
    variable const_limit
    foreach name [list $sizing] {
        if {![dict exists $fits $name] || ![dict exists $cards $name]} {
            error "no fit or card at the sizing corner $sizing"
        }
    }
    set rows {}
    dict for {name fit} $fits {
        if {![dict exists $cards $name]} {
            error "no card at $name"
        }
        if {$name ne $sizing} {
            foreach term {area edge} {
                set measured [expr {[dict get $fit $term] / [dict get $fits $sizing $term]}]
                set expected [expr {[dict get $cards $name $term] / [dict get $cards $sizing $term]}]
                set error [expr {$measured / $expected - 1.0}]
                lappend rows [dict create corner $name term $term measured $measured expected $expected \
                    error $error bound $ratio_tolerance pass [expr {abs($error) <= $ratio_tolerance}]]
            }
        }
        set const [dict get $fit const]
        lappend rows [dict create corner $name term const measured $const expected 0.0 \
            error $const bound $const_limit pass [expr {abs($const) <= $const_limit}]]
    }
    return $rows
}

# corners: corner dicts of one kit, its sizing corner among them. The stage writes its
# report and the plated cells' netlists; with judge set, a figure past its bound fails
# (bin/accrue check caps), and without it the misses are only returned (bin/accrue caps,
# so that a sizing fault reaches signoff's bit-plate row).
proc kit_caps::stage {corners {judge 1}} {
    variable playback_limit
    set adapter [config::adapter [lindex $corners 0]]
    set sizing [set ${adapter}::sizing_corner]
    set ladder [set ${adapter}::ladder]
    set unseen [set ${adapter}::unseen]
    set by_name [dict create]
    foreach corner $corners {
        if {[config::adapter $corner] ne $adapter} {
            error "corner [dict get $corner name] is of another kit than [dict get [lindex $corners 0] name]"
        }
        dict set by_name [dict get $corner name] $corner
    }
    if {![dict exists $by_name $sizing]} {
        error "the capacitor stage of this kit sizes its plates at $sizing, which is not among the corners given"
    }

    # ladders and unseen sides at every corner
    set decks {}
    dict for {name corner} $by_name {
        lappend decks [kit_caps::deck $corner $ladder ladder] [kit_caps::deck $corner $unseen unseen]
    }
    set fits [dict create]
    set cards [dict create]
    set playback {}
    foreach {ladder_result unseen_result} [run::decks $decks] name [dict keys $by_name] {
        set corner [dict get $by_name $name]
        set fit [caps::fit $ladder [kit_caps::values $corner $ladder $ladder_result]]
        dict set fits $name $fit
        dict set cards $name [${adapter}::card_of $corner]
        foreach side $unseen value [kit_caps::values $corner $unseen $unseen_result] {
            set predicted [caps::evaluate $fit $side]
            set error [expr {$predicted / $value - 1.0}]
            lappend playback [dict create corner $name side $side device $value fit $predicted error $error \
                pass [expr {abs($error) <= $playback_limit}]]
        }
    }

    # plates sized at the sizing corner, then simulated at every corner and at the
    # kit's temperatures
    set sides [dict create]
    foreach {plate target} [set ${adapter}::plates] {
        dict set sides $plate [caps::size [dict get $fits $sizing] $target]
    }
    set decks {}
    set runs {}
    dict for {name corner} $by_name {
        lappend decks [kit_caps::deck $corner [dict values $sides] plates]
        lappend runs [list $name [dict get $corner temp]]
    }
    set bit [lindex [dict values $sides] 0]
    foreach temp [set ${adapter}::temperatures] {
        lappend decks [kit_caps::deck [dict replace [dict get $by_name $sizing] temp $temp] [list $bit] "plates at $temp C"]
        lappend runs [list $sizing $temp]
    }
    set plates {}
    foreach run $runs result [run::decks $decks] {
        lassign $run name temp
        set corner [dict replace [dict get $by_name $name] temp $temp]
        set names [expr {$temp == [dict get $by_name $name temp] ? [dict keys $sides] : [list [lindex [dict keys $sides] 0]]}]
        set drawn [lmap plate $names {dict get $sides $plate}]
        foreach plate $names side $drawn value [kit_caps::values $corner $drawn $result] {
            set card [${adapter}::card_value [dict get $cards $name] $side $temp]
            set error [expr {$value / $card - 1.0}]
            set row [dict create corner $name temp $temp plate $plate side $side value $value card $card \
                error $error pass [expr {abs($error) <= $playback_limit}]]
            if {$name eq $sizing && $temp == [dict get $by_name $name temp]} {
                set target [dict get [set ${adapter}::plates] $plate]
                dict set row target $target
                dict set row target_error [expr {$value / $target - 1.0}]
                dict set row pass [expr {[dict get $row pass] && abs($value / $target - 1.0) <= $caps::plate_limit}]
            }
            lappend plates $row
        }
    }
    # each plated cell's netlist, drawn with its plate's side
    set netlists {}
    foreach {cell plate} [set ${adapter}::plated_cells] {
        set target [expr {[dict get [set ${adapter}::plates] $plate] * 1e-15}]
        lappend netlists [caps::write_netlist [dict create name $cell plate [dict create class [set ${adapter}::plate_class] target $target]] \
            [dict get $sides $plate] $sizing]
    }
    set ratios [kit_caps::ratio_rows $fits $cards $sizing]
    set path [kit_caps::write_report $adapter $sizing $fits $cards $sides $playback $plates $ratios]
    set misses {}
    foreach row [concat $playback $plates $ratios] {
        if {![dict get $row pass]} {
            lappend misses [dict get $row corner]/[expr {[dict exists $row term] ? [dict get $row term] : [dict exists $row plate] ? "[dict get $row plate] plate at [dict get $row temp] C" : "[dict get $row side] um"}]
        }
    }
    if {$judge && [llength $misses]} {
        error "capacitor stage: [llength $misses] figures miss their bounds ([join $misses {, }]); see $path"
    }
    return [dict create fits $fits sides $sides plates $plates ratios $ratios playback $playback report $path \
        netlists $netlists misses $misses]
}

proc kit_caps::write_report {adapter sizing fits cards sides playback plates ratios} {
    set names [dict keys $fits]
    set lines [list "# Capacitor stage on [set ${adapter}::plate_class]" "" \
        "Written by `tclsh bin/accrue caps [join [lmap name $names {string cat "--corner $name"}]]` on [util::commit], from our own ngspice runs: each plate by its AC current at 1 MHz, as on sky130. The decks load the kit's models as signoff's decks for this kit do (`kits/`)." "" \
        "## Fits" "" \
        "A square ladder of [join [set ${adapter}::ladder] {, }] um at each corner, fitted by least squares as area·s² + edge·s + const (fF, s in um). The width bias is the side that the fit adds to the drawn one beside the card's own perimeter density, (4·CJSW − edge) / (2·area) as on sky130 (`caps::card_bias`); the edge share is the edge term's part of the bit plate at its drawn side." "" \
        "| corner | area (fF/um²) | edge (fF/um) | const (fF) | width bias (um) | edge share of the bit plate | card: area | card: edge (4·CJSW) |" "|---|---:|---:|---:|---:|---:|---:|---:|"]
    set bit_side [lindex [dict values $sides] 0]
    foreach name $names {
        set fit [dict get $fits $name]
        set card [dict get $cards $name]
        set share [expr {[dict get $fit edge] * $bit_side / [caps::evaluate $fit $bit_side]}]
        lappend lines [format "| %s | %.6f | %.6f | %+.5f | %+.6f | %.3f %% | %.6f | %.6f |" $name [dict get $fit area] [dict get $fit edge] \
            [dict get $fit const] [caps::card_bias $fit [dict get $card perimeter]] [expr {100 * $share}] [dict get $card area] [dict get $card edge]]
    }
    lappend lines "" "## Ratios to $sizing" "" \
        "The card takes only the area density from the cap section (CJ = cap_carea); the perimeter density CJSW stays, and the card has no constant term. Each measured ratio stands beside the card's; a ratio passes within [util::fmt [expr {100 * $kit_caps::ratio_tolerance}]] % of the card's, and the constant within [util::fmt $kit_caps::const_limit] fF of 0." "" \
        "| corner | term | measured | card | error | bound | result |" "|---|---|---:|---:|---:|---:|---|"
    foreach row $ratios {
        if {[dict get $row term] eq "const"} {
            lappend lines [format "| %s | const | %+.5f fF | 0 | %+.5f fF | %.3f fF | %s |" [dict get $row corner] \
                [dict get $row measured] [dict get $row error] [dict get $row bound] [expr {[dict get $row pass] ? "pass" : "MISS"}]]
        } else {
            lappend lines [format "| %s | %s | %.6f | %.6f | %+.4f %% | %.2f %% | %s |" [dict get $row corner] [dict get $row term] \
                [dict get $row measured] [dict get $row expected] [expr {100 * [dict get $row error]}] \
                [expr {100 * [dict get $row bound]}] [expr {[dict get $row pass] ? "pass" : "MISS"}]]
        }
    }
    lappend lines "" "## Plates" "" \
        "Each plate is sized at $sizing from its fit, simulated at every corner, and compared with the card's own value for the drawn side (area·s² + 4·CJSW·s, times 1 + TC1·dT + TC2·dT² with dT from TNOM = [util::fmt [dict get $cards $sizing tnom]] °C; TC1 = [util::fmt [dict get $cards $sizing tc1]], TC2 = [util::fmt [dict get $cards $sizing tc2]]). At $sizing the plate must also meet its target within [util::fmt [expr {100 * $caps::plate_limit}]] %, and every plate the card within [util::fmt [expr {100 * $kit_caps::playback_limit}]] %." "" \
        "| plate | side (um) | corner | temperature (°C) | simulated (fF) | card (fF) | error | target error | result |" "|---|---:|---|---:|---:|---:|---:|---:|---|"
    foreach row $plates {
        lappend lines [format "| %s | %.6f | %s | %s | %.4f | %.4f | %+.4f %% | %s | %s |" [dict get $row plate] [dict get $row side] \
            [dict get $row corner] [util::fmt [dict get $row temp]] [dict get $row value] [dict get $row card] \
            [expr {100 * [dict get $row error]}] \
            [expr {[dict exists $row target_error] ? [format "%+.4f %%" [expr {100 * [dict get $row target_error]}]] : "-"}] \
            [expr {[dict get $row pass] ? "pass" : "MISS"}]]
    }
    lappend lines "" "## Playback" "" \
        "The fit of each corner against the device at sides between the ladder's rungs, which the fit never saw; bound [util::fmt [expr {100 * $kit_caps::playback_limit}]] %." "" \
        "| corner | side (um) | device (fF) | fit (fF) | error | result |" "|---|---:|---:|---:|---:|---|"
    foreach row $playback {
        lappend lines [format "| %s | %s | %.4f | %.4f | %+.5f %% | %s |" [dict get $row corner] [util::fmt [dict get $row side]] \
            [dict get $row device] [dict get $row fit] [expr {100 * [dict get $row error]}] [expr {[dict get $row pass] ? "pass" : "MISS"}]]
    }
    set path [accrue::report [set ${adapter}::report]]
    util::write_file $path [join $lines \n]\n
    return $path
}
