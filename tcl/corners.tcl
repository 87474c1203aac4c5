namespace eval corners {
    variable report reports/corners.md
    variable energy_slew 0.122474   ;# ns, a kit input transition, where the switches' energy is compared
}

# Every corner's library of a corner's kit, {corner path ...}: the one built where there is
# one and else the committed one, with the kit's sizing corner first. The Verilog models
# take their delays from these, and the timed paths of every corner run on them.
proc corners::libraries {corner} {
    set libraries {}
    set sizing [set [config::adapter $corner]::sizing_corner]
    set names [concat [list $sizing] [lsearch -all -inline -exact -not [config::corner_names [dict get $corner kit]] $sizing]]
    foreach name $names {
        foreach path [list [liberty::library_path $name] [accrue::path lib accrue_$name.lib]] {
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

# REPORT
# One table across the corners of a kit that have been measured, in the order of its
# limits file, with each three-state output's capacitance from the corner's
# characterisation.
proc corners::report {corner} {
    variable report
    set adapter [config::adapter $corner]
    set sizing [set ${adapter}::sizing_corner]
    set names {}
    set data [dict create]
    foreach name [config::corner_names [dict get $corner kit]] {
        if {[file exists [caps::corner_path $name]]} {
            lappend names $name
            dict set data $name [caps::read_corner $name]
        }
    }
    if {$sizing ni $names} {
        error "no capacitor figures at $sizing, the corner that every other is compared with"
    }
    foreach description [caps::plated_cells $corner] {
        foreach name $names {
            if {![dict exists $data $name plates [dict get $description name]]} {
                error "no drawn plate of [dict get $description name] in the capacitor figures at $name"
            }
        }
    }
    set switches {}
    foreach cell [config::library_cells $corner] {
        if {[measure::three_state [config::cell $cell]]} {
            lappend switches $cell
        }
    }
    set columns [join $names " | "]
    set rule [join [lrepeat [llength $names] ---:] |]
    set lines [list "## Plates and output capacitance" "" \
        "Written by `tclsh bin/accrue report corners` on [util::commit], from `bin/accrue caps` and `bin/accrue char` at each corner." \
        "The plates are sized and drawn at $sizing alone, as a layout is, and every corner measures them as drawn (`cells/sized/`)." \
        [set ${adapter}::corners_note] \
        "A MOS hold plate is a gate capacitor, so it moves with process and temperature." "" \
        "| figure | $columns |" "|---|$rule|"]
    lappend lines [corners::row "section" $names $data {apply {corner {dict get $corner section}}}]
    lappend lines [corners::row "VDD (V)" $names $data {apply {corner {util::fmt [dict get $corner vdd]}}}]
    lappend lines [corners::row "temperature (°C)" $names $data {apply {corner {util::fmt [dict get $corner temp]}}}]
    foreach class [caps::class_names $corner] {
        foreach {term unit} {area fF/µm² edge fF/µm const fF} {
            lappend lines [corners::row "$class fit, $term ($unit)" $names $data \
                [list apply {{class term corner} {format %.6f [dict get $corner classes $class fit $term]}} $class $term]]
        }
    }
    foreach class [caps::cv_classes $corner] {
        set biases [cv::biases $class]
        set bias [util::fmt [dict get [caps::class $class] bias]]
        foreach each [lsort -unique -real [list [lindex $biases 0] $bias [lindex $biases end]]] {
            lappend lines [corners::row "$class, $cv::side µm square at [util::fmt $each] V (fF)" $names $data \
                [list corners::curve_value $class $each]]
        }
    }
    set hold_bias [expr {[cv::has_hold $corner] ? [util::fmt [cv::hold_setting $corner bias]] : ""}]
    foreach cell [dict keys [dict get $data $sizing plates]] {
        set plate [dict get $data $sizing plates $cell]
        set what [expr {[dict get $plate hold] ? "hold plate at $hold_bias V" : "plate"}]
        lappend lines [corners::row "$cell, drawn [dict get $plate class] $what (fF)" $names $data \
            [list apply {{cell corner} {format %.4f [dict get $corner plates $cell value]}} $cell]]
        lappend lines [corners::row "$cell, from $sizing (%)" $names $data \
            [list corners::change [dict get $data $sizing] $cell]]
        if {[dict get $plate hold]} {
            lappend lines [corners::row "$cell, variation from [cv::level_span $corner] (%)" $names $data \
                [list apply {{cell corner} {format %.3f [dict get $corner plates $cell variation]}} $cell]]
        }
    }
    set libraries [corners::libraries $corner]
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
proc corners::paths {corner} {
    variable report
    set libraries {}
    foreach {name path} [corners::libraries $corner] {
        dict set libraries $name $path
    }
    set judged [check_path::corners $libraries]
    set names [dict keys $libraries]
    set lines [list "## Timed paths at every corner" "" \
        "Written by `tclsh bin/accrue check corners` on [util::commit]." \
        "One OpenSTA session (`define_corners`, a library a corner, each built where there is one and else committed) times the paths of `[dict get [check_path::chain $corner] verilog]` at every corner, and ngspice simulates the chain whole at each corner, as `bin/accrue check path` does at one.\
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
