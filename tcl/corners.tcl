namespace eval corners {
    # The plates are sized and drawn at this corner alone, as a layout would be, and
    # every corner measures them as drawn.
    variable sizing tt_025C_1v80
    variable report reports/corners.md
    variable energy_slew 0.122474   ;# ns, a kit input transition, where the switches' energy is compared
}

proc corners::results_path {corner_name} {
    return [accrue::path build caps $corner_name corner.dict]
}

# The plated cells as drawn: each cell's plate class and side, read from its sized netlist.
# A netlist that draws no plate of its class (a planted fault that swaps the plate for
# other devices) has no plate to measure: it is named here and left out of the corner's
# figures, and corners::report, which needs every plate at every corner, then fails.
proc corners::plates {} {
    set plates {}
    foreach description [caps::plated_cells] {
        set cell [dict get $description name]
        set class [dict get $description plate class]
        if {![llength [measure::plate_sides $cell $class]]} {
            puts "$cell: its netlist draws no $class plate, so no drawn plate of it is measured"
            continue
        }
        lappend plates [dict create cell $cell class $class side [measure::plate_side $cell $class] \
            hold [measure::three_state $description] target [expr {[dict get $description plate target] * 1e15}]]
    }
    return $plates
}

# MEASUREMENT AT ONE CORNER
# Each class's ladder and fit, the C-V of the MOS gates, and each drawn plate: the bit
# plate by the ladder's AC bench at its own bias, a hold plate by the hold-plate bench
# over 13 levels at 1 kHz.
proc corners::measure {corner} {
    set corner_name [dict get $corner name]
    set jobs {}
    set decks {}
    foreach class [caps::class_names] {
        lappend jobs [list ladder $class]
        lappend decks [caps::deck $class $corner [dict get [caps::class $class] ladder] ladder]
    }
    foreach class {nfet_gate pfet_gate} {
        lappend jobs [list curve $class]
        lappend decks [cv::cv_deck $class $corner]
    }
    set plates [dict create]
    foreach plate [corners::plates] {
        dict set plates [dict get $plate cell] $plate
    }
    foreach plate [dict values $plates] {
        set class [dict get $plate class]
        set cell [dict get $plate cell]
        if {[dict get $plate hold]} {
            lappend jobs [list hold $cell]
            lappend decks [cv::hold_deck $cell [dict get [caps::class $class] device] [dict get $plate side] $corner]
        } else {
            lappend jobs [list plate $cell]
            lappend decks [caps::deck $class $corner [list [dict get $plate side]] "drawn $cell plate"]
        }
    }

    set classes [dict create]
    set curves [dict create]
    set drawn [dict create]
    foreach job $jobs result [run::decks $decks] {
        lassign $job kind name
        switch -- $kind {
            ladder {
                set sides [dict get [caps::class $name] ladder]
                set ladder [caps::plates_from $name $sides $result]
                dict set classes $name [dict create ladder $ladder \
                    fit [caps::fit $sides [lmap side $sides {dict get $ladder $side c}]]]
            }
            curve {
                dict set curves $name [cv::curve $name $cv::side $result]
            }
            plate {
                set plate [dict get $plates $name]
                set measured [caps::plates_from [dict get $plate class] [list [dict get $plate side]] $result]
                dict set drawn $name [dict merge $plate [dict create value [dict get [lindex [dict values $measured] 0] c]]]
            }
            hold {
                set plate [dict get $plates $name]
                set hold [cv::hold_plate $name [dict get [caps::class [dict get $plate class]] device] \
                    [dict get $plate side] 0 $result]
                set figures [cv::variation [dict get $hold levels] $cv::hold_bias]
                dict set drawn $name [dict merge $plate [dict create value [dict get $figures reference] \
                    variation [expr {100 * [dict get $figures variation]}] levels [dict get $hold levels]]]
            }
        }
    }
    set result [dict create corner $corner_name vdd [dict get $corner vdd] temp [dict get $corner temp] \
        section [kit::section $corner] classes $classes curves $curves plates $drawn commit [util::commit]]
    util::write_file [corners::results_path $corner_name] $result\n
    foreach name [dict keys $drawn] {
        set plate [dict get $drawn $name]
        puts [format "%s %s: drawn %s plate (%s um) %.4f fF%s" $name $corner_name [dict get $plate class] \
            [dict get $plate side] [dict get $plate value] \
            [expr {[dict exists $plate variation] ? [format ", %.3f %% over 0.3 to 1.5 V" [dict get $plate variation]] : ""}]]
    }
    return $result
}

# Every corner's library of a kit, {corner path ...}: the one built where there is one
# and else the committed one, with the sizing corner first. The kit is sky130 unless a
# corner of another is given. The Verilog models take their delays from these, and the
# timed paths of every corner run on them.
proc corners::libraries {{corner {}}} {
    set libraries {}
    set sizing $corners::sizing
    set kit {}
    if {$corner ne "" && [config::adapter $corner] ne "kit"} {
        set sizing [set [config::adapter $corner]::sizing_corner]
        set kit [dict get $corner kit]
    }
    set names [concat [list $sizing] [lsearch -all -inline -exact -not [config::corner_names $kit] $sizing]]
    foreach name $names {
        foreach path [list [check_energy::library_path $name] [accrue::path lib accrue_$name.lib]] {
            if {[file readable $path]} {
                lappend libraries $name $path
                break
            }
        }
    }
    if {[lindex $libraries 0] ne $sizing} {
        error "no library of $sizing, whose delays are the Verilog models' typical ones"
    }
    return $libraries
}

proc corners::read_results {corner_name} {
    set path [corners::results_path $corner_name]
    if {![file exists $path]} {
        error "no capacitor figures $path: run 'accrue caps --corner $corner_name' first"
    }
    set data [string trim [util::read_file $path]]
    if {[catch {dict size $data}] || ![dict exists $data plates] || ![dict exists $data classes]} {
        error "$path: garbled capacitor figures"
    }
    return $data
}

# REPORT
# One table across the corners that have been measured, in the order of the limits file,
# with each three-state output's capacitance from the corner's characterisation.
proc corners::report {} {
    variable report
    variable sizing
    set names {}
    set data [dict create]
    foreach name [config::corner_names] {
        if {[file exists [corners::results_path $name]]} {
            lappend names $name
            dict set data $name [corners::read_results $name]
        }
    }
    if {$sizing ni $names} {
        error "no capacitor figures at $sizing, the corner that every other is compared with"
    }
    foreach description [caps::plated_cells] {
        foreach name $names {
            if {![dict exists $data $name plates [dict get $description name]]} {
                error "no drawn plate of [dict get $description name] in the capacitor figures at $name"
            }
        }
    }
    set switches {}
    foreach cell [config::library_cells] {
        if {[measure::three_state [config::cell $cell]]} {
            lappend switches $cell
        }
    }
    set columns [join $names " | "]
    set rule [join [lrepeat [llength $names] ---:] |]
    set lines [list "## Plates and output capacitance" "" \
        "Written by `tclsh bin/accrue report corners` on [util::commit], from `bin/accrue caps` and `bin/accrue char` at each corner." \
        "The plates are sized and drawn at $sizing alone, as a layout is, and every corner measures them as drawn (`cells/sized/`)." \
        "In the combined models the ss and ff sections carry nominal resistors and capacitors, and the MIM card has no temperature term, so the MIM plates keep their value at every process and temperature corner." \
        "The pfet hold plate is a gate capacitor, so it moves with process and temperature." "" \
        "| figure | $columns |" "|---|$rule|"]
    lappend lines [corners::row "section" $names $data {apply {corner {dict get $corner section}}}]
    lappend lines [corners::row "VDD (V)" $names $data {apply {corner {util::fmt [dict get $corner vdd]}}}]
    lappend lines [corners::row "temperature (°C)" $names $data {apply {corner {util::fmt [dict get $corner temp]}}}]
    foreach class [caps::class_names] {
        foreach {term unit} {area fF/µm² edge fF/µm const fF} {
            lappend lines [corners::row "$class fit, $term ($unit)" $names $data \
                [list apply {{class term corner} {format %.6f [dict get $corner classes $class fit $term]}} $class $term]]
        }
    }
    foreach {class bias} {nfet_gate 0 nfet_gate 1.8 pfet_gate 0 pfet_gate 0.9 pfet_gate 1.8} {
        lappend lines [corners::row "$class, $cv::side µm square at $bias V (fF)" $names $data \
            [list corners::curve_value $class $bias]]
    }
    foreach cell [dict keys [dict get $data $sizing plates]] {
        set plate [dict get $data $sizing plates $cell]
        set what [expr {[dict get $plate hold] ? "hold plate at $cv::hold_bias V" : "plate"}]
        lappend lines [corners::row "$cell, drawn [dict get $plate class] $what (fF)" $names $data \
            [list apply {{cell corner} {format %.4f [dict get $corner plates $cell value]}} $cell]]
        lappend lines [corners::row "$cell, from $sizing (%)" $names $data \
            [list corners::change [dict get $data $sizing] $cell]]
        if {[dict get $plate hold]} {
            lappend lines [corners::row "$cell, variation from 0.3 to 1.5 V (%)" $names $data \
                [list apply {{cell corner} {format %.3f [dict get $corner plates $cell variation]}} $cell]]
        }
    }
    set libraries [corners::libraries]
    foreach cell $switches {
        set c_z {}
        set plate {}
        set internal {}
        foreach name $names {
            if {$cell in [config::left_out_cells $name]} {
                lappend c_z ""
                lappend plate ""
                lappend internal ""
                continue
            }
            set capacitance [corners::output_capacitance $cell $name]
            set vdd [dict get [config::corner $name] vdd]
            lappend c_z [expr {$capacitance * 1e15}]
            lappend plate [expr {$capacitance * $vdd * $vdd * 1e15}]
            lappend internal [corners::internal_energy $cell $name $libraries $capacitance]
        }
        set base [lsearch -exact $names $sizing]
        foreach {label values} [list "C_Z with the switch off (fF)" $c_z "C_Z·VDD², the net's switching energy with no load (fJ)" $plate \
                "internal energy of an A rise and fall at $corners::energy_slew ns with no load (fJ)" $internal] {
            set cells [lmap value $values {
                if {$value eq ""} {string cat "left out"} else {format %.4f $value}
            }]
            lappend lines "| $cell, $label | [join $cells { | }] |"
            set reference [lindex $values $base]
            set changes [lmap value $values {
                if {$value eq "" || $reference eq ""} {string cat "-"} else {format %+.3f [expr {100.0 * ($value - $reference) / $reference}]}
            }]
            lappend lines "| $cell, $label from $sizing (%) | [join $changes { | }] |"
        }
    }
    return [util::write_section [accrue::path $report] "# Corners" {plates paths} plates \
        "tclsh bin/accrue report corners" [join $lines \n]\n]
}

# PATHS
# The timed paths of every corner's library in one OpenSTA session, each against ngspice
# at its corner, as a section of the report. A path past the limit fails after it is written.
proc corners::paths {{corner {}}} {
    variable report
    set libraries {}
    foreach {name path} [corners::libraries] {
        dict set libraries $name $path
    }
    set judged [check_path::corners $libraries]
    set names [dict keys $libraries]
    set lines [list "## Timed paths at every corner" "" \
        "Written by `tclsh bin/accrue check corners` on [util::commit]." \
        "One OpenSTA session (`define_corners`, a library a corner, each built where there is one and else committed) times the paths of `[dict get [check_path::chain] verilog]` at every corner, and ngspice simulates the chain whole at each corner, as `bin/accrue check path` does at one.\
Every path must be within [util::fmt [expr {100 * $check_path::limit}]] % of ngspice. Each cell gives OpenSTA's delay, ngspice's delay and the error, in ns." "" \
        "| path | [join $names { | }] |" "|---|[join [lrepeat [llength $names] ---:] |]|"]
    set by_label [dict create]
    foreach row [dict get $judged rows] {
        set label [lindex [split [dict get $row label] /] 1]
        dict set by_label $label [dict get $row corner] $row
    }
    dict for {label rows} $by_label {
        set cells {}
        foreach name $names {
            set row [dict get $rows $name]
            lappend cells [format "%.4f / %.4f (%+.2f %%)" [expr {[dict get $row timed] * 1e9}] \
                [expr {[dict get $row simulated] * 1e9}] [expr {100 * [dict get $row error]}]]
        }
        set first [dict get $rows [lindex $names 0]]
        lappend lines [format "| %s, %s ns, %s fF | %s |" $label [util::fmt [expr {[dict get $first transition] * 1e9}]] \
            [util::fmt [expr {[dict get $first load] * 1e15}]] [join $cells { | }]]
    }
    set worst {}
    foreach name $names {
        set largest 0.0
        foreach row [dict get $judged rows] {
            if {[dict get $row corner] eq $name && abs([dict get $row error]) > abs($largest)} {
                set largest [dict get $row error]
            }
        }
        lappend worst [format "%s %+.2f %%" $name [expr {100 * $largest}]]
    }
    lappend lines "" "The worst error by corner: [join $worst {, }]."
    set path [util::write_section [accrue::path $report] "# Corners" {plates paths} paths \
        "tclsh bin/accrue check corners" [join $lines \n]\n]
    set misses [dict get $judged misses]
    if {[llength $misses]} {
        error "timed paths at every corner: [llength $misses] of [llength [dict get $judged rows]] miss [util::fmt [expr {100 * $check_path::limit}]] % ([join $misses {, }])"
    }
    return $path
}

# A table row: the command prefix gives each corner's cell from that corner's figures.
proc corners::row {label names data command} {
    set values [lmap name $names {{*}$command [dict get $data $name]}]
    return "| $label | [join $values { | }] |"
}

proc corners::curve_value {class bias corner} {
    set curve [dict get $corner curves $class]
    set index [lsearch -exact -real [dict get $curve biases] $bias]
    if {$index < 0} {
        error "[dict get $corner corner]: the $class C-V has no point at $bias V"
    }
    # cv::curve keeps its capacitances in fF
    return [format %.3f [lindex [dict get $curve c] $index]]
}

proc corners::change {reference cell corner} {
    set value [dict get $corner plates $cell value]
    set base [dict get $reference plates $cell value]
    return [format %+.3f [expr {100.0 * ($value - $base) / $base}]]
}

# The internal energy of an A rise and fall of a switch with the enable on and no external
# load, from the corner's library, or nothing where the library leaves the cell out.
proc corners::internal_energy {cell corner_name libraries c_z} {
    variable energy_slew
    if {![dict exists $libraries $corner_name]} {
        return ""
    }
    set library [liberty::read [dict get $libraries $corner_name] $cell]
    if {[catch {liberty::cell $library $cell} data]} {
        return ""
    }
    set enable [measure::enable_of [config::cell $cell]]
    set total 0.0
    foreach group [check_energy::power_groups $data [dict get $enable input] [lindex [dict get [config::cell $cell] outputs] 0]] {
        if {[dict get $group when] ne [dict get $enable on]} {
            continue
        }
        foreach kind {rise_power fall_power} {
            set table [dict get $group $kind]
            set total [expr {$total + [table::interpolate [dict get $table index_1] [dict get $table index_2] \
                [dict get $table values] [expr {$energy_slew * 1e-9}] $c_z]}]
        }
    }
    return [expr {$total * 1e15}]
}

# C_Z of a three-state cell at a corner, from its characterisation
proc corners::output_capacitance {cell corner_name} {
    set data [measure::read_result [measure::char_path $corner_name $cell] $cell]
    if {![dict exists $data output_capacitance mean]} {
        error "[measure::char_path $corner_name $cell]: no output capacitance"
    }
    return [dict get $data output_capacitance mean]
}
