source [file join [file dirname [info script]] common.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set header_case [file join $cases liberty_header.lib]

close [file tempfile folder]
file delete $folder
file mkdir $folder

# SYNTHETIC CELLS
# Delay and energy surfaces with a cross term, so that no table is a plane.
proc surface {slews loads base per_slew per_load cross} {
    lmap slew $slews {
        lmap load $loads {
            expr {$base + $per_slew * $slew + $per_load * $load + $cross * $slew * $load}
        }
    }
}

set supplies {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
set slews_2 {2e-11 4e-10}
set loads_3 {5e-16 1.2e-14 3.2e-13}
set slews_3 {1e-11 1.5e-10 1.5e-9}
set loads_2 {1.5005e-12 1.8e-12}

set buffer [dict create name tbuf area 5.0048 pg_pins $supplies \
    inputs {A {rise_capacitance 1.81e-15 fall_capacitance 1.64e-15 max_transition 1.5e-9}} \
    outputs {X {function "A" max_capacitance 3.2e-13 three_state ""}} \
    leakage {{when "!A" power 5.61e-12} {when "A" power 2.27e-12}} \
    arcs [list [dict create related A pin X sense positive_unate type combinational \
        index_1 $slews_2 index_2 $loads_3 \
        cell_rise [surface $slews_2 $loads_3 6.7e-11 0.12 3300.0 2.1e9] \
        cell_fall [surface $slews_2 $loads_3 8.9e-11 0.25 1700.0 1.3e9] \
        rise_transition [surface $slews_2 $loads_3 1.7e-11 0.02 4700.0 3.0e8] \
        fall_transition [surface $slews_2 $loads_3 1.8e-11 0.03 2200.0 4.0e8] \
        rise_power [surface $slews_2 $loads_3 1.16e-14 -2e-6 0.3 1.0e-3] \
        fall_power [surface $slews_2 $loads_3 1.41e-14 1e-6 -1.2 -2.0e-3]]]]

set switch [dict create name tsw area 61.3 pg_pins $supplies \
    inputs {A {rise_capacitance 1.9e-15 fall_capacitance 1.7e-15 max_transition 1.5e-9}
            EN {rise_capacitance 4.4e-15 fall_capacitance 3.8e-15 max_transition 1.5e-9}} \
    outputs {Z {function "A" max_capacitance 5e-13 three_state "!EN"
                rise_capacitance 1.5004e-12 fall_capacitance 1.4996e-12
                note "Tables are indexed by total net capacitance."}} \
    leakage {{when "!A&EN" power 2.4e-12} {when "A&EN" power 4.0e-12}
             {when "!A&!EN&!Z" power 1.1e-12} {when "A&!EN&Z" power 1.3e-12}} \
    arcs [list \
        [dict create related A pin Z sense positive_unate type combinational \
            index_1 $slews_3 index_2 $loads_2 \
            cell_rise [surface $slews_3 $loads_2 9e-11 0.2 310.0 1e8] \
            cell_fall [surface $slews_3 $loads_2 8e-11 0.3 280.0 2e8] \
            rise_transition [surface $slews_3 $loads_2 1e-10 0.05 900.0 3e8] \
            fall_transition [surface $slews_3 $loads_2 1.1e-10 0.04 850.0 2e8] \
            rise_power [surface $slews_3 $loads_2 3.1e-14 1e-5 0.01 1e-3] \
            fall_power [surface $slews_3 $loads_2 2.7e-14 2e-5 0.02 -1e-3]] \
        [dict create related EN pin Z sense positive_unate type three_state_enable \
            index_1 $slews_3 index_2 $loads_2 when "A" \
            cell_rise [surface $slews_3 $loads_2 1.2e-10 0.2 330.0 1e8] \
            cell_fall [surface $slews_3 $loads_2 1.3e-10 0.3 290.0 2e8] \
            rise_transition [surface $slews_3 $loads_2 1.4e-10 0.05 910.0 3e8] \
            fall_transition [surface $slews_3 $loads_2 1.5e-10 0.04 860.0 2e8] \
            rise_power [surface $slews_3 $loads_2 4.1e-14 1e-5 0.01 1e-3] \
            fall_power [surface $slews_3 $loads_2 3.7e-14 2e-5 0.02 -1e-3]] \
        [dict create related EN pin Z sense negative_unate type three_state_disable \
            index_1 $slews_3 index_2 "" \
            cell_rise {3.2e-11 4.7e-11 6.1e-11} cell_fall {6.9e-11 7.4e-11 8.8e-11} \
            rise_transition 0.0 fall_transition 0.0]] \
    hidden [list \
        [dict create pin A when "!EN" index_1 $slews_3 \
            rise_power {1.2e-15 1.3e-15 2.6e-15} fall_power {1.1e-15 1.25e-15 2.4e-15}] \
        [dict create pin EN when "!A" index_1 $slews_3 \
            rise_power {3.2e-15 3.3e-15 4.6e-15} fall_power {3.1e-15 3.25e-15 4.4e-15}]]]

set decap [dict create name tdecap area 201.2 pg_pins $supplies leakage {{power 3.3e-11}}]

set corner {name tt_025C_1v80 vdd 1.8 temp 25}
set library_path [file join $folder accrue_test.lib]
liberty::write $library_path accrue_test $corner [list $buffer $switch $decap]
set library [liberty::read $library_path]

# COMPARISON
# Numbers agree to 1e-9 relative, text exactly, lists element by element.
proc same {expected actual} {
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        return [expr {abs($expected - $actual) <= 1e-9 * max(abs($expected), abs($actual))}]
    }
    if {$expected eq $actual} {
        return 1
    }
    if {[llength $expected] < 2 || [llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![same $want $got]} {
            return 0
        }
    }
    return 1
}

proc differences {cell summary} {
    foreach key {inputs outputs arcs hidden} {
        if {![dict exists $cell $key]} {
            dict set cell $key {}
        }
    }
    set found {}
    set check {{label expected actual} {
        upvar 1 found found
        if {![same $expected $actual]} {
            lappend found "$label: wrote '$expected', read '$actual'"
        }
    }}
    apply $check area [dict get $cell area] [dict get $summary area]
    apply $check pg_pins [dict get $cell pg_pins] [dict get $summary pg_pins]

    # leakage
    set powers {}
    foreach state [dict get $cell leakage] read [dict get $summary leakage] {
        set when [expr {[dict exists $state when] ? [dict get $state when] : ""}]
        apply $check "leakage when" $when [dict get $read when]
        apply $check "leakage $when" [dict get $state power] [dict get $read power]
        lappend powers [dict get $state power]
    }
    apply $check cell_leakage_power [util::mean $powers] [dict get $summary cell_leakage_power]

    # pins
    set pins [dict get $summary pins]
    dict for {pin attributes} [dict merge [dict get $cell inputs] [dict get $cell outputs]] {
        dict for {key value} $attributes {
            if {$key eq "three_state" && $value eq ""} {
                apply $check "$pin three_state" 0 [dict exists $pins $pin three_state]
                continue
            }
            if {$key eq "note"} {
                continue
            }
            apply $check "$pin $key" $value [dict get $pins $pin $key]
        }
        if {[dict exists $attributes rise_capacitance]} {
            apply $check "$pin capacitance" \
                [expr {([dict get $attributes rise_capacitance] + [dict get $attributes fall_capacitance]) / 2.0}] \
                [dict get $pins $pin capacitance]
        }
    }

    # arcs
    foreach arc [dict get $cell arcs] {
        set label "[dict get $arc related]-[dict get $arc pin] [dict get $arc type]"
        set timing [lsearch -all -inline [dict get $summary timing] "*related [dict get $arc related] *type [dict get $arc type]*"]
        apply $check "$label timing groups" 1 [llength $timing]
        set timing [lindex $timing 0]
        apply $check "$label sense" [dict get $arc sense] [dict get $timing sense]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set table [dict get $timing $kind]
            if {[string is double -strict [dict get $arc $kind]]} {
                apply $check "$label $kind" [dict get $arc $kind] [dict get $table values]
                continue
            }
            apply $check "$label $kind index_1" [dict get $arc index_1] [dict get $table index_1]
            if {[dict get $arc index_2] eq ""} {
                apply $check "$label $kind has index_2" 0 [dict exists $table index_2]
            } else {
                apply $check "$label $kind index_2" [dict get $arc index_2] [dict get $table index_2]
            }
            apply $check "$label $kind values" [dict get $arc $kind] [dict get $table values]
        }
        if {![dict exists $arc rise_power]} {
            continue
        }
        set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
        set power {}
        foreach entry [dict get $summary power] {
            if {[dict get $entry related] eq [dict get $arc related] && [dict get $entry when] eq $when} {
                lappend power $entry
            }
        }
        apply $check "$label internal_power groups" 1 [llength $power]
        foreach kind {rise_power fall_power} {
            set table [dict get [lindex $power 0] $kind]
            apply $check "$label $kind index_1" [dict get $arc index_1] [dict get $table index_1]
            apply $check "$label $kind index_2" [dict get $arc index_2] [dict get $table index_2]
            apply $check "$label $kind values" [dict get $arc $kind] [dict get $table values]
        }
    }

    # hidden power
    foreach entry [dict get $cell hidden] read [dict get $summary hidden] {
        apply $check "hidden pin" [dict get $entry pin] [dict get $read pin]
        apply $check "hidden when" [dict get $entry when] [dict get $read when]
        foreach kind {rise_power fall_power} {
            apply $check "hidden $kind index_1" [dict get $entry index_1] [dict get $read $kind index_1]
            apply $check "hidden $kind values" [dict get $entry $kind] [dict get $read $kind values]
        }
    }
    return $found
}

# ROUND TRIP
test liberty-1.1 {the written library holds its three cells} -body {
    liberty::cells $library
} -result {tbuf tsw tdecap}

test liberty-1.2 {a buffer reads back with every value} -body {
    differences $buffer [liberty::cell $library tbuf]
} -result {}

test liberty-1.3 {a three-state switch reads back with every value} -body {
    differences $switch [liberty::cell $library tsw]
} -result {}

test liberty-1.4 {a decap strip has pg_pins, area and leakage only} -body {
    set summary [liberty::cell $library tdecap]
    list [differences $decap $summary] [dict get $summary pins] [dict get $summary timing] \
        [dict get $summary power] [dict get $summary hidden] [dict size [dict get $summary pg_pins]]
} -result {{} {} {} {} {} 4}

# The kit's decap cells give VPWR and VGND their wells as related_bias_pin, and the wells a
# physical_connection, with no pin group and no when on the one leakage state.
test liberty-1.9 {a decap strip's group holds area, one leakage state without when and four pg_pins} -body {
    set group [liberty::child $library cell tdecap]
    set pg_pins {}
    foreach pin [liberty::children $group pg_pin] {
        lappend pg_pins [dict get $pin name] [dict get $pin attributes]
    }
    set states [liberty::children $group leakage_power]
    list [lsort -unique [lmap child [dict get $group groups] {dict get $child type}]] \
        [llength $states] [liberty::has [lindex $states 0] when] [liberty::attribute $group area] \
        [liberty::attribute $group cell_leakage_power] [liberty::attribute [lindex $states 0] value] $pg_pins
} -result {{leakage_power pg_pin} 1 0 201.2 0.033 0.033 {VPWR {pg_type primary_power voltage_name VPWR related_bias_pin VPB} VGND {pg_type primary_ground voltage_name VGND related_bias_pin VNB} VPB {pg_type nwell voltage_name VPB physical_connection device_layer} VNB {pg_type pwell voltage_name VNB physical_connection device_layer}}}

test liberty-1.10 {a nil leakage is written as 0 and reads back as 0} -body {
    set path [file join $folder nil.lib]
    liberty::write $path accrue_nil $corner [list [dict replace $decap name tnil leakage {{power 0.0}}]]
    set summary [liberty::cell [liberty::read $path] tnil]
    list [regexp -all {(cell_leakage_power|value) : 0;} [util::read_file $path]] \
        [dict get $summary cell_leakage_power] [dict get $summary leakage]
} -result {2 0.0 {{when {} power 0.0}}}

test liberty-1.5 {the file carries time in ns, capacitance in pF and energy in pJ} -body {
    set text [util::read_file $library_path]
    list [regexp {rise_capacitance : 0.00181;} $text] \
        [regexp {max_transition : 1.5;} $text] \
        [regexp {index_1 \("0.02, 0.4"\)} $text] \
        [regexp {index_2 \("0.0005, 0.012, 0.32"\)} $text] \
        [regexp {value : 0.00561;} $text] \
        [regexp {values \("0.0012, 0.0013, 0.0026"\)} $text]
} -result {1 1 1 1 1 1}

test liberty-1.6 {a 0.1 % change survives the number format} -body {
    set cell [dict replace $buffer name tnudge area [expr {5.0048 * 1.001}]]
    set path [file join $folder nudge.lib]
    liberty::write $path accrue_nudge $corner [list $cell]
    set area [dict get [liberty::cell [liberty::read $path] tnudge] area]
    list [same [expr {5.0048 * 1.001}] $area] [same 5.0048 $area]
} -result {1 0}

test liberty-1.7 {liberty::table picks one table by pin, related pin, type and when} -body {
    list [same $slews_3 [dict get [liberty::table $library tsw Z cell_rise -related EN -type three_state_disable] index_1]] \
        [llength [dict get [liberty::table $library tsw Z rise_power -related EN -when A] values]] \
        [same {1.1e-15 1.25e-15 2.4e-15} [dict get [liberty::table $library tsw A fall_power -when !EN] values]]
} -result {1 3 1}

test liberty-1.8 {an ambiguous liberty::table call fails} -body {
    liberty::table $library tsw Z cell_rise -related EN
} -returnCodes error -match glob -result {*tsw pin Z has 2 cell_rise tables matching*}

# LEAKAGE
test liberty-2.1 {cell_leakage_power is the mean of unequal states in either order} -body {
    set forward [dict replace $decap name tforward leakage {{when "A" power 1e-9} {when "!A" power 4e-9}}]
    set backward [dict replace $decap name tbackward leakage {{when "!A" power 4e-9} {when "A" power 1e-9}}]
    set path [file join $folder leakage.lib]
    liberty::write $path accrue_leakage $corner [list $forward $backward]
    set read [liberty::read $path]
    list [regexp -all {cell_leakage_power : 2.5;} [util::read_file $path]] \
        [same 2.5e-9 [dict get [liberty::cell $read tforward] cell_leakage_power]] \
        [same 2.5e-9 [dict get [liberty::cell $read tbackward] cell_leakage_power]]
} -result {2 1 1}

# TEMPLATES
proc template_summary {library} {
    set result {}
    foreach type {lu_table_template power_lut_template} {
        foreach group [liberty::children $library $type] {
            set variables {}
            foreach key {variable_1 variable_2} {
                if {[liberty::has $group $key]} {
                    lappend variables [liberty::attribute $group $key]
                }
            }
            lappend result [dict get $group name] $variables
        }
    }
    return $result
}

test liberty-3.1 {one template per grid size, named by size} -body {
    template_summary $library
} -result {del_1_2_3 {input_net_transition total_output_net_capacitance} del_1_3 input_net_transition del_1_3_2 {input_net_transition total_output_net_capacitance} pwr_1_2_3 {input_transition_time total_output_net_capacitance} pwr_1_3 input_transition_time pwr_1_3_2 {input_transition_time total_output_net_capacitance}}

test liberty-3.2 {a table cites the template of its own size} -body {
    set text [util::read_file $library_path]
    list [regexp -all {cell_rise \("del_1_2_3"\)} $text] [regexp -all {cell_rise \("del_1_3_2"\)} $text] \
        [regexp -all {cell_rise \("del_1_3"\)} $text] \
        [regexp -all {rise_power \("pwr_1_3"\)} $text] [regexp -all {rise_transition \("scalar"\)} $text]
} -result {1 2 1 2 1}

test liberty-3.3 {a table by input transition alone has no index_2} -body {
    set text [util::read_file $library_path]
    regexp {timing_type : "three_state_disable";\s+cell_rise \("del_1_3"\) \{\s+index_1 \("([^"]*)"\);\s+values \("([^"]*)"\);\s+\}} $text -> index values
    list $index $values
} -result {{0.01, 0.15, 1.5} {0.032, 0.047, 0.061}}

test liberty-3.4 {an output's note is a comment inside its pin group} -body {
    regexp -all {pin \("Z"\) \{\n            /\* Tables are indexed by total net capacitance. \*/\n            direction : "output";} \
        [util::read_file $library_path]
} -result 1

# HEADER CHECKS
test liberty-4.1 {the kit header for tt_025C_1v80 parses} -body {
    set header [liberty::kit_header tt_025C_1v80]
    list [dict get $header time_unit] [dict get $header nom_voltage] [dict get $header capacitive_load_unit] \
        [dict get $header default_operating_conditions] [dict get $header voltage_map VPWR]
} -result {1ns 1.8 {1.0000000000 pf} tt_025C_1v80 1.8}

test liberty-4.2 {the fixture header parses and stops at the first cell group} -body {
    set header [liberty::header_of $header_case $sky130::supplies]
    list [dict get $header library] [dict get $header nom_temperature] \
        [dict get $header operating_conditions typical temperature] [dict keys [dict get $header voltage_map]]
} -result {liberty_header 25.0 25.0 {VPWR VGND VPB VNB VSS}}

test liberty-4.3 {a corner that matches the fixture header writes a library} -body {
    set path [file join $folder fixture.lib]
    liberty::write $path accrue_fixture {name typical vdd 1.8 temp 25} [list $decap] [liberty::header_of $header_case $sky130::supplies]
    set read [liberty::read $path]
    list [liberty::attribute $read default_operating_conditions] [liberty::attribute [lindex [liberty::children $read operating_conditions] 0] voltage]
} -result {typical 1.8}

test liberty-4.4 {nom_voltage 1.8 against vdd 1.79 fails and writes nothing} -body {
    set path [file join $folder low_vdd.lib]
    set code [catch {liberty::write $path accrue_low {name typical vdd 1.79 temp 25} [list $decap] \
        [liberty::header_of $header_case $sky130::supplies]} message]
    list $code [file exists $path] [string match "*nom_voltage is 1.8 V where the corner has vdd 1.79 V*" $message]
} -result {1 0 1}

test liberty-4.5 {a temperature mismatch fails} -body {
    liberty::write [file join $folder hot.lib] accrue_hot {name typical vdd 1.8 temp 27} [list $decap] \
        [liberty::header_of $header_case $sky130::supplies]
} -returnCodes error -match glob -result {*liberty_header.lib does not match corner typical: nom_temperature is 25 C where the corner has temp 27 C*}

# A copy of the fixture with one line changed, in the scratch folder.
proc variant {name from to} {
    set text [util::read_file $::header_case]
    if {[string first $from $text] < 0} {
        error "the fixture has no '$from'"
    }
    set path [file join $::folder $name.lib]
    util::write_file $path [string map [list $from $to] $text]
    return $path
}

proc check_variant {name from to} {
    set header [liberty::header_of [variant $name $from $to] $sky130::supplies]
    liberty::check_header $header {name typical vdd 1.8 temp 25}
}

test liberty-4.6 {a 10 % slew threshold fails} -body {
    check_variant slew10 {slew_lower_threshold_pct_rise : 20.0} {slew_lower_threshold_pct_rise : 10.0}
} -returnCodes error -match glob -result {*slew_lower_threshold_pct_rise is 10, not 20*}

test liberty-4.7 {a 40 % delay threshold fails} -body {
    check_variant delay40 {output_threshold_pct_fall : 50.0} {output_threshold_pct_fall : 40.0}
} -returnCodes error -match glob -result {*output_threshold_pct_fall is 40, not 50*}

test liberty-4.8 {a slew derate other than 1 fails} -body {
    check_variant derate {slew_derate_from_library : 1.0} {slew_derate_from_library : 0.6}
} -returnCodes error -match glob -result {*slew_derate_from_library is 0.6, not 1*}

test liberty-4.9 {a picosecond time unit fails} -body {
    check_variant ps {time_unit : "1ns"} {time_unit : "1ps"}
} -returnCodes error -match glob -result {*time_unit is '1ps', not 1ns*}

test liberty-4.10 {a femtofarad load unit fails} -body {
    check_variant ff {capacitive_load_unit (1.0, "pf")} {capacitive_load_unit (1.0, "ff")}
} -returnCodes error -match glob -result {*capacitive_load_unit is (1.0, ff), not (1, pf)*}

test liberty-4.11 {a microwatt leakage unit fails: leakage is written in 1nW (sky130) or 1pW (SG13G2)} -body {
    check_variant uw {leakage_power_unit : "1nW"} {leakage_power_unit : "1uW"}
} -returnCodes error -match glob -result {*leakage_power_unit is '1uW', not 1nW or 1pW*}

test liberty-4.11a {a garbled leakage unit fails} -body {
    check_variant garbled {leakage_power_unit : "1nW"} {leakage_power_unit : "one nW"}
} -returnCodes error -match glob -result {*leakage_power_unit is 'one nW', not 1nW or 1pW*}

# A leakage of 40.66 pW: 0.04066 in a 1nW header and 40.66 in a 1pW one, a factor of 1000
# by hand; each library read back gives the same watts.
test liberty-4.11b {a 1pW header writes leakage 1000 times its 1nW figure, and both read back as the same watts} -body {
    set cell [dict create name leaky area 1.0 pg_pins {VPWR primary_power VGND primary_ground} \
        leakage [list [dict create power 40.66e-12]]]
    set found {}
    foreach {name unit} {nw 1nW pw 1pW} {
        set path [file join $folder leak_$name.lib]
        set header [liberty::header_of [variant head_$name {leakage_power_unit : "1nW"} "leakage_power_unit : \"$unit\""] $sky130::supplies]
        liberty::write $path accrue_$name {name typical vdd 1.8 temp 25} [list $cell] $header
        regexp {cell_leakage_power : (\S+);} [util::read_file $path] -> written
        set read [dict get [lindex [dict get [liberty::cell [liberty::read $path] leaky] leakage] 0] power]
        lappend found $written [format %.4g $read]
    }
    set found
} -result {0.04066 4.066e-11 40.66 4.066e-11}

test liberty-4.12 {a header without nom_voltage fails naming the file} -body {
    liberty::header_of [variant no_nom {nom_voltage : 1.8;} {}] $sky130::supplies
} -returnCodes error -match glob -result {*no_nom.lib: the library header has no nom_voltage}

test liberty-4.13 {a header without a VPB voltage_map fails} -body {
    liberty::header_of [variant no_vpb {voltage_map ("VPB", 1.8);} {}] $sky130::supplies
} -returnCodes error -match glob -result {*no_vpb.lib: the library header has no voltage_map (VPB)}

test liberty-4.14 {a header whose default operating conditions are not defined fails} -body {
    liberty::header_of [variant no_conditions {default_operating_conditions : "typical";} \
        {default_operating_conditions : "slow";}] $sky130::supplies
} -returnCodes error -match glob -result {*no_conditions.lib: the library header has no operating_conditions (slow)}

# PARSER ERRORS
test liberty-5.1 {a garbled line fails with its line number} -body {
    liberty::read [file join $cases liberty_garbled.lib]
} -returnCodes error -match glob -result {*liberty_garbled.lib:7: cannot read 'capacitance = 0.002;'}

test liberty-5.2 {an unclosed group fails} -body {
    liberty::parse "library (x) \{\n  cell (a) \{\n    area : 1;\n\}\n" memory.lib
} -returnCodes error -result {memory.lib: library (x) at line 1 is not closed at the end of the file}

test liberty-5.3 {a stray closing brace fails with its line number} -body {
    liberty::parse "library (x) \{\n\}\n\}\n" memory.lib
} -returnCodes error -result {memory.lib:3: text after the library group}

test liberty-5.4 {an unterminated string fails with its line number} -body {
    liberty::parse "library (x) \{\n  index_1 (\"1, 2);\n\}\n" memory.lib
} -returnCodes error -result {memory.lib:2: cannot read 'index_1 ("1, 2);'}

test liberty-5.5 {a table value that is not a number fails with its line} -body {
    set text [string map {{values ("0.0012, 0.0013, 0.0026")} {values ("0.0012, 0.0O13, 0.0026")}} \
        [util::read_file $library_path]]
    liberty::cell [liberty::parse $text memory.lib] tsw
} -returnCodes error -match glob -result {memory.lib:*: rise_power values: '0.0O13' is not a number}

test liberty-5.6 {continued values lines and comments are joined} -body {
    set read [liberty::parse "library (x) \{ /* one\n two */ a : 1 ; b (\"1, 2\", \\\n \"3, 4\");\n\}" memory.lib]
    list [dict get $read attributes] [lindex [dict get $read complex] 0]
} -result {{a 1} {b {{1, 2} {3, 4}} 2}}

# WRITER ERRORS
test liberty-6.1 {a short table row fails and leaves no library} -body {
    set arc [lindex [dict get $buffer arcs] 0]
    dict set arc cell_fall {{1e-10 2e-10 3e-10} {1e-10 2e-10}}
    set path [file join $folder short.lib]
    set code [catch {liberty::write $path accrue_short $corner [list [dict replace $buffer arcs [list $arc]]]} message]
    list $code $message [file exists $path] [glob -nocomplain -directory $folder short.lib*]
} -result {1 {cell tbuf arc A to X (combinational) cell_fall: table row 2 has 2 values for 3 index_2 points} 0 {}}

test liberty-6.2 {a delay table without its transition table fails} -body {
    set arc [dict remove [lindex [dict get $buffer arcs] 0] rise_transition]
    liberty::write [file join $folder no_slew.lib] accrue_short $corner [list [dict replace $buffer arcs [list $arc]]]
} -returnCodes error -result {cell tbuf arc A to X (combinational) has cell_rise but no rise_transition}

test liberty-6.3 {an arc from a pin that is not an input fails} -body {
    set arc [dict replace [lindex [dict get $buffer arcs] 0] related B]
    liberty::write [file join $folder no_pin.lib] accrue_short $corner [list [dict replace $buffer arcs [list $arc]]]
} -returnCodes error -result {cell tbuf arc B to X (combinational): B is not an input of the cell}

test liberty-6.4 {a cell without leakage states fails} -body {
    liberty::write [file join $folder no_leakage.lib] accrue_short $corner [list [dict replace $decap leakage {}]]
} -returnCodes error -result {cell tdecap has no leakage states}

# KIT LIBERTY
test liberty-7.1 {the kit buf_2 reads with its pins, tables and leakage states} -body {
    set kit [liberty::read [sky130::liberty tt_025C_1v80] sky130_fd_sc_hd__buf_2]
    set summary [liberty::cell $kit sky130_fd_sc_hd__buf_2]
    set cell_rise [liberty::table $kit sky130_fd_sc_hd__buf_2 X cell_rise -related A]
    set rise_power [liberty::table $kit sky130_fd_sc_hd__buf_2 X rise_power -related A]
    set capacitance [dict get $summary pins A capacitance]
    list [liberty::cells $kit] [dict get $summary pins A direction] \
        [expr {$capacitance > 1e-16 && $capacitance < 1e-13}] \
        [llength [dict get $cell_rise index_1]] [llength [dict get $cell_rise values]] \
        [llength [lindex [dict get $rise_power values] 0]] [same 1e-11 [lindex [dict get $cell_rise index_1] 0]] \
        [lmap state [dict get $summary leakage] {dict get $state when}] [dict keys [dict get $summary pg_pins]]
} -result {sky130_fd_sc_hd__buf_2 input 1 7 7 7 1 {A !A} {VGND VNB VPB VPWR}}

# TOOLS
test liberty-8.1 {OpenSTA reads the written library without a warning} -body {
    util::need_tool sta
    set script [file join $folder read.tcl]
    util::write_file $script [join [list "read_liberty [list $library_path]" \
        {puts "cells [llength [get_lib_cells accrue_test/*]]"}] \n]\n
    set output [exec sta -no_init -exit $script 2>@1]
    list [regexp -all -line {^cells 3$} $output] [regexp -nocase {warning|error} $output]
} -result {1 0}

test liberty-8.2 {Yosys reads the written library} -body {
    util::need_tool yosys
    set output [exec yosys -p "read_liberty -lib [list $library_path]" 2>@1]
    list [regexp {Imported 3 cell types} $output] [regexp -nocase {warning|error} $output]
} -result {1 0}

# OpenSTA looks the buffer's cell_rise up at each point, and table::interpolate
# must give the same value to float precision (inside the grid and beyond it).
test liberty-8.3 {OpenSTA interpolates as table::interpolate does} -body {
    util::need_tool sta
    util::write_file [file join $folder top.v] \
        "module top (in, out);\n  input in;\n  output out;\n  tbuf u1 (.A(in), .X(out));\nendmodule\n"
    set points {{0.1 0.05} {0.35 0.2} {0.01 0.0002} {0.9 0.5} {0.03 0.006}}
    set lines [list "read_liberty [list $library_path]" "read_verilog [list [file join $folder top.v]]" "link_design top"]
    foreach point $points {
        lassign $point slew load
        lappend lines "set_input_transition $slew \[get_ports in\]" "set_load $load \[get_ports out\]" \
            "puts \"point $slew $load\"" "report_dcalc -from u1/A -to u1/X -digits 8"
    }
    set script [file join $folder lookup.tcl]
    util::write_file $script [join $lines \n]\n
    set output [exec sta -no_init -exit $script 2>@1]
    set arc [lindex [dict get $buffer arcs] 0]
    set index_1 [lmap value [dict get $arc index_1] {expr {$value * 1e9}}]
    set index_2 [lmap value [dict get $arc index_2] {expr {$value * 1e12}}]
    set values [lmap row [dict get $arc cell_rise] {lmap value $row {expr {$value * 1e9}}}]
    set misses {}
    foreach point $points {
        lassign $point slew load
        set start [string first "point $slew $load\n" $output]
        if {$start < 0 || ![regexp {Table value = (\S+)} [string range $output $start end] -> sta_value]} {
            lappend misses "$point: no table value in the report"
            continue
        }
        set ours [table::interpolate $index_1 $index_2 $values $slew $load]
        if {abs($sta_value - $ours) > 1e-6 * abs($ours)} {
            lappend misses "$point: OpenSTA $sta_value, table::interpolate $ours"
        }
    }
    set misses
} -result {}

# VERILOG MODELS
proc model_source {name paths} {
    set path [file join $::folder $name.v]
    util::write_file $path [join [list "// Test model." "module tsw (A, EN, Z);" "  bufif1 (Z, A, EN);" "  specify" \
        {*}[lmap line $paths {string cat "    " $line}] "  endspecify" "endmodule"] \n]\n
    return $path
}

proc specify_lines {path} {
    lsearch -all -inline -regexp [split [util::read_file $path] \n] {=>}
}

# The test tables have three input transitions and two loads, so the entry is the
# third transition and the second load.
test liberty-9.1 {the six-delay form of an enable path takes 01, 10, 0z, z1, 1z and z0 from the enable and disable tables} -setup {
    set saved $liberty::specify_point
    set liberty::specify_point {2 1}
} -body {
    set source [model_source six {"(A => Z) = (1.0, 1.0);" "(EN => Z) = (1.0, 1.0, 1.0, 1.0, 1.0, 1.0);"}]
    set path [liberty::write_verilog [list [liberty::cell $library tsw]] $source [file join $folder six_out.v]]
    set slew 1.5e-9
    set load 1.8e-12
    set a_rise [expr {9e-11 + 0.2 * $slew + 310.0 * $load + 1e8 * $slew * $load}]
    set a_fall [expr {8e-11 + 0.3 * $slew + 280.0 * $load + 2e8 * $slew * $load}]
    set en_rise [expr {1.2e-10 + 0.2 * $slew + 330.0 * $load + 1e8 * $slew * $load}]
    set en_fall [expr {1.3e-10 + 0.3 * $slew + 290.0 * $load + 2e8 * $slew * $load}]
    set expected [list [format "(A => Z) = (%.4f, %.4f);" [expr {$a_rise * 1e9}] [expr {$a_fall * 1e9}]] \
        [format "(EN => Z) = (%.4f, %.4f, 0.0610, %.4f, 0.0880, %.4f);" [expr {$en_rise * 1e9}] [expr {$en_fall * 1e9}] \
            [expr {$en_rise * 1e9}] [expr {$en_fall * 1e9}]]]
    list [expr {[lmap line [specify_lines $path] {string trim $line}] eq $expected}] [lindex $expected 1]
} -cleanup {
    set liberty::specify_point $saved
} -result {1 {(EN => Z) = (1.0143, 1.1025, 0.0610, 1.0143, 0.0880, 1.1025);}}

test liberty-9.2 {a path whose table is left out of the library keeps no delay} -setup {
    set saved $liberty::specify_point
    set liberty::specify_point {2 1}
} -body {
    set summary [liberty::cell $library tsw]
    set timing [lmap group [dict get $summary timing] {
        if {[dict get $group type] eq "three_state_disable"} {
            dict unset group cell_fall
        }
        set group
    }]
    dict set summary timing $timing
    set source [model_source left_out {"(A => Z) = (1.0, 1.0);" "(EN => Z) = (1.0, 1.0, 1.0, 1.0, 1.0, 1.0);"}]
    set path [liberty::write_verilog [list $summary] $source [file join $folder left_out_out.v]]
    lsearch -inline [split [util::read_file $path] \n] {*(EN => Z)*}
} -cleanup {
    set liberty::specify_point $saved
} -result {    // (EN => Z) has no delay, because three_state_disable cell_fall is left out of the library}

test liberty-9.3 {a model without the enable path of a three-state cell fails} -setup {
    set saved $liberty::specify_point
    set liberty::specify_point {2 1}
} -body {
    set source [model_source short {"(A => Z) = (1.0, 1.0);"}]
    liberty::write_verilog [list [liberty::cell $library tsw]] $source [file join $folder short_out.v]
} -cleanup {
    set liberty::specify_point $saved
} -returnCodes error -match glob -result {*short.v: specify paths A => Z for the timing arcs A => Z, EN => Z}

test liberty-9.4 {an enable path in the two-delay form fails, because the cell has no combinational arc from EN} -setup {
    set saved $liberty::specify_point
    set liberty::specify_point {2 1}
} -body {
    set source [model_source two {"(A => Z) = (1.0, 1.0);" "(EN => Z) = (1.0, 1.0);"}]
    liberty::write_verilog [list [liberty::cell $library tsw]] $source [file join $folder two_out.v]
} -cleanup {
    set liberty::specify_point $saved
} -returnCodes error -result {tsw: no combinational timing arc from EN to Z}

test liberty-9.5 {a specify entry past the table's size fails} -body {
    set source [model_source big {"(A => Z) = (1.0, 1.0);" "(EN => Z) = (1.0, 1.0, 1.0, 1.0, 1.0, 1.0);"}]
    liberty::write_verilog [list [liberty::cell $library tsw]] $source [file join $folder big_out.v]
} -returnCodes error -result {tsw: the cell_rise table from A to Z is smaller than 3 by 4}

# A cell's data at another corner: every timing table scaled by factor.
proc scaled_cell {data factor} {
    set timing {}
    foreach group [dict get $data timing] {
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            if {[dict exists $group $kind values]} {
                set values [dict get $group $kind values]
                if {[dict exists $group $kind index_2]} {
                    set values [lmap row $values {lmap value $row {expr {$value * $factor}}}]
                } else {
                    set values [lmap value $values {expr {$value * $factor}}]
                }
                dict set group $kind values $values
            }
        }
        lappend timing $group
    }
    return [dict replace $data timing $timing]
}

# The typical A to Z entries are those of liberty-9.1: 0.9483 ns rising, 1.0345 ns falling.
test liberty-9.6 {over several corners each delay is min:typ:max, typ from the first corner, whatever the others' order} -setup {
    set saved $liberty::specify_point
    set liberty::specify_point {2 1}
} -body {
    set typical [liberty::cell $library tsw]
    set source [model_source triplet {"(A => Z) = (1.0, 1.0);" "(EN => Z) = (1.0, 1.0, 1.0, 1.0, 1.0, 1.0);"}]
    set lines {}
    foreach others [list [list [scaled_cell $typical 0.5] [scaled_cell $typical 2.0]] \
                         [list [scaled_cell $typical 2.0] [scaled_cell $typical 0.5]]] {
        set path [liberty::write_verilog [concat [list $typical] $others] $source [file join $folder triplet_out.v]]
        lappend lines [string trim [lindex [specify_lines $path] 0]]
    }
    list [lindex $lines 0] [expr {[lindex $lines 0] eq [lindex $lines 1]}]
} -cleanup {
    set liberty::specify_point $saved
} -result {{(A => Z) = (0.4741:0.9483:1.8965, 0.5173:1.0345:2.0691);} 1}

test liberty-9.7 {a corner that leaves a table out gives no value to that delay's triplet} -setup {
    set saved $liberty::specify_point
    set liberty::specify_point {2 1}
} -body {
    set typical [liberty::cell $library tsw]
    set slow [scaled_cell $typical 2.0]
    dict set slow timing [lmap group [dict get $slow timing] {
        if {[dict get $group type] eq "combinational"} {
            dict unset group cell_fall
        }
        set group
    }]
    set source [model_source partial {"(A => Z) = (1.0, 1.0);" "(EN => Z) = (1.0, 1.0, 1.0, 1.0, 1.0, 1.0);"}]
    set path [liberty::write_verilog [list $typical $slow [scaled_cell $typical 0.5]] $source [file join $folder partial_out.v]]
    string trim [lindex [specify_lines $path] 0]
} -cleanup {
    set liberty::specify_point $saved
} -result {(A => Z) = (0.4741:0.9483:1.8965, 0.5173:1.0345:1.0345);}

# WHEN STRINGS
test liberty-10.1 {when strings select the state} -body {
    list [liberty::when_true "!A" {A 0}] [liberty::when_true "!A" {A 1}] \
         [liberty::when_true "A & !EN" {A 1 EN 0}] [liberty::when_true "(A | B) & !C" {A 0 B 1 C 1}]
} -result {1 0 1 0}

test liberty-10.2 {a when string naming an unknown pin or garbled fails} -body {
    list [catch {liberty::when_true "!Q" {A 0}}] [catch {liberty::when_true "A && B" {A 1 B 1}}] \
         [catch {liberty::when_true "" {A 1}}]
} -result {1 1 1}

file delete -force $folder
cleanupTests
