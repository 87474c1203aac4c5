source [file join [file dirname [info script]] common.tcl]

# Signoff writes each bench run's deck with the models of its corner. Ours loads
# the combined library's section for the corner, which must hold the same lines.
# The bit plate row is held at the tt corners only, so signoff sim exits 1 at
# the RC corners; the run itself must still have printed the plate.
proc signoff_header {corner_name} {
    set root [accrue::path]
    set path [accrue::path build signoff accrue.sim.bit_plate spec bit_plate $corner_name run.sp]
    file delete $path
    catch {exec sh -c {cd "$1" && signoff sim signoff/accrue.toml bit_plate --corner "$2" 2>&1} sh $root $corner_name} output
    if {![regexp "bit_plate $corner_name: plate_ff=\\S+" $output]} {
        error "signoff sim bit_plate at $corner_name printed no plate: $output"
    }
    set lines {}
    set temp {}
    foreach line [split [util::read_file $path] \n] {
        if {[regexp {^\.(param|include)\s} $line] && $temp eq ""} {
            lappend lines [string trim $line]
        }
        if {[regexp {^\.temp\s+(\S+)} $line -> temp]} {
            break
        }
    }
    if {$temp eq "" || ![llength $lines]} {
        error "$path: no model lines or no .temp"
    }
    return [dict create lines $lines temp $temp]
}

proc our_header {corner_name} {
    set corner [config::corner $corner_name]
    set deck [deck::make [dict create template tests/cases/levels.sp corner $corner points {} \
        fields {cell x instance x inputs x input_current x levels {}}]]
    set text [dict get $deck text]
    if {![regexp -line {^\.lib\s+(\S+)\s+(\S+)$} $text -> lib section]
        || ![regexp -line {^\.temp\s+(\S+)$} $text -> temp]} {
        error "our $corner_name deck has no .lib or .temp line"
    }
    return [dict create lib $lib lines [sky130::section_lines $section] temp $temp]
}

foreach {case corner_name kind} {
    1 tt_100C_1v80 temperature
    2 ss_n40C_1v60 process
    3 ff_100C_1v95 process
    4 hh_025C_1v80 {resistors and capacitors high}
    5 ll_025C_1v80 {resistors and capacitors low}
} {
    test corners-1.$case "the $kind corner $corner_name loads the files and temperature that signoff loads" -body {
        set theirs [signoff_header $corner_name]
        set ours [our_header $corner_name]
        list [expr {[dict get $ours lib] eq [sky130::model_lib]}] \
             [expr {[dict get $ours lines] eq [dict get $theirs lines]}] \
             [expr {double([dict get $ours temp]) == double([dict get $theirs temp])}]
    } -result {1 1 1}
}

foreach {case corner_name kind} {
    7 ss_100C_1v60 process
    8 ff_n40C_1v95 process
} {
    test corners-1.$case "the $kind corner $corner_name loads the files and temperature that signoff loads" -body {
        set theirs [signoff_header $corner_name]
        set ours [our_header $corner_name]
        list [expr {[dict get $ours lib] eq [sky130::model_lib]}] \
             [expr {[dict get $ours lines] eq [dict get $theirs lines]}] \
             [expr {double([dict get $ours temp]) == double([dict get $theirs temp])}]
    } -result {1 1 1}
}

test corners-1.6 {the header comparison tells two corners apart} -body {
    expr {[dict get [our_header hh_025C_1v80] lines] eq [dict get [signoff_header ll_025C_1v80] lines]}
} -result 0

# TEMPERATURE AND SUPPLY ACROSS A SESSION
# A 1 kOhm resistor with tc1 = 0.01 and a 1 MOhm one from the supply to ground. The
# second point alters the second resistor and resets, and both points must still run
# at the corner's temperature and supply: at -40 C the first resistor is 330 Ohm where
# at ngspice's 27 C it would be 1 kOhm.
foreach {case corner_name} {1 ss_n40C_1v60 2 ff_100C_1v95} {
    test corners-3.$case "$corner_name: temperature and supply hold across alterparam and reset" -setup {
        set folder [file join [tcltest::temporaryDirectory] temp_[pid]]
        file mkdir $folder
        set ::env(ACCRUE_CACHE) $folder
        set run::quiet 1
    } -body {
        set corner [config::corner $corner_name]
        set deck [deck::make [dict create template tests/cases/temp_reset.sp corner $corner label "temperature $corner_name" \
            points [list [dict create label p1 params {other 0}] [dict create label p2 params {other 1e6}]]]]
        set result [lindex [run::decks [list $deck]] 0]
        set vdd [dict get $corner vdd]
        set resistor [expr {1e3 * (1.0 + 0.01 * ([dict get $corner temp] - 27.0))}]
        set expected {}
        foreach other {0 1e6} {
            lappend expected [expr {$vdd / $resistor + $vdd / ($other + 1e6)}]
        }
        set errors {}
        foreach label {p1 p2} value $expected {
            lappend errors [expr {abs([dict get $result ${label}_i_supply] / $value - 1.0) < 1e-6}]
        }
        set errors
    } -cleanup {
        set run::quiet 0
        unset ::env(ACCRUE_CACHE)
        file delete -force $folder
    } -result {1 1}
}

# THE DRAWN PLATES AT OTHER CORNERS
# The ss and ff sections carry nominal capacitors, so the drawn MIM plates read what the
# card's formula gives for their sides, computed in Tcl from the card of that section.
foreach {case corner_name cell} {1 ss_100C_1v60 accrue_bitcap_buf 2 ff_n40C_1v95 accrue_sample_mim} {
    test corners-4.$case "$corner_name: the drawn plate of $cell equals the card's value for its side" -body {
        set corner [config::corner $corner_name]
        set side [measure::plate_side $cell cap_mim_m3_1]
        set run::quiet 1
        set result [lindex [run::decks [list [caps::deck cap_mim_m3_1 $corner [list $side] "drawn $cell plate"]]] 0]
        set run::quiet 0
        set measured [dict get [caps::plates_from cap_mim_m3_1 [list $side] $result] $side c]
        set card [caps::card_value [sky130::card cap_mim_m3_1 $corner] $side]
        list [expr {abs($measured / $card - 1.0) < 1e-6}] [format %.2f $card]
    } -result [list 1 [dict get {accrue_bitcap_buf 20.00 accrue_sample_mim 1500.00} $cell]]
}

# The pfet hold plate at a new corner by the AC bench at 1 kHz and 0.9 V, and again by
# the charge that a 20 mV step about 0.9 V draws over 1 us.
test corners-4.3 {ff_n40C_1v95: the pfet hold plate by the AC current equals the charge of a small step} -body {
    set corner [config::corner ff_n40C_1v95]
    set side [measure::plate_side accrue_sample_pmos pfet_gate]
    set step [deck::make [dict create template tests/cases/plate_charge.sp corner $corner label "pfet plate charge" \
        fields [dict create side [util::fmt $side] instance [caps::instance pfet_gate Xplate top]] \
        points [list [dict create label p1 params {}]]]]
    set run::quiet 1
    lassign [run::decks [list [cv::hold_deck accrue_sample_pmos pfet_gate $side $corner] $step]] ac charge
    set run::quiet 0
    set by_ac [dict get [cv::hold_plate pfet pfet_gate $side 0 $corner $ac] levels 0.9]
    set by_charge [expr {[dict get $charge p1_c] * 1e15}]
    puts [format "pfet hold plate at ff_n40C_1v95: %.3f fF by the AC current, %.3f fF by the step's charge" $by_ac $by_charge]
    expr {abs($by_ac / $by_charge - 1.0) < 2e-3}
} -result 1

# HEADERS
# Each committed library's header against the kit's Liberty of the same corner: units,
# thresholds, nom_* values, operating conditions and voltage_map.
# Numbers are compared as numbers (the kit writes 1.8000000000 where we write 1.8); the
# operating conditions are the default group of each; every rail of our voltage_map must
# stand in the kit's with the same value (the kit's has rails that our cells lack).
proc same_value {one two} {
    if {[string is double -strict $one] && [string is double -strict $two]} {
        return [expr {$one == $two}]
    }
    if {[llength $one] > 1 && [llength $one] == [llength $two]} {
        foreach a $one b $two {
            if {![same_value $a $b]} {
                return 0
            }
        }
        return 1
    }
    return [expr {$one eq $two}]
}

proc header_differences {ours kit} {
    set differ {}
    dict for {key value} [dict remove $kit path library] {
        if {![dict exists $ours $key]} {
            lappend differ $key
            continue
        }
        set mine [dict get $ours $key]
        switch -- $key {
            operating_conditions {
                set name [dict get $kit default_operating_conditions]
                if {![dict exists $mine $name]} {
                    lappend differ $key
                    continue
                }
                dict for {attribute setting} [dict get $value $name] {
                    if {![dict exists $mine $name $attribute] || ![same_value [dict get $mine $name $attribute] $setting]} {
                        lappend differ "$key $attribute"
                    }
                }
            }
            voltage_map {
                dict for {rail volts} $mine {
                    if {![dict exists $value $rail] || ![same_value $volts [dict get $value $rail]]} {
                        lappend differ "$key $rail"
                    }
                }
            }
            default {
                if {![same_value $mine $value]} {
                    lappend differ $key
                }
            }
        }
    }
    return $differ
}

test corners-5.0 {the header comparison finds a rail, a condition and a unit that differ, and passes numbers written apart} -body {
    set kit [dict create path k library kit time_unit 1ns capacitive_load_unit {1.0000000000 pf} nom_voltage 1.8 \
        default_operating_conditions c operating_conditions {c {voltage 1.8000000000 temperature 25.0}} voltage_map {VPWR 1.8 VGND 0.0 KAPWR 1.8}]
    set ours [dict create path o library ours time_unit 1ns capacitive_load_unit {1 pf} nom_voltage 1.80 \
        default_operating_conditions c operating_conditions {c {voltage 1.8 temperature 25}} voltage_map {VPWR 1.8 VGND 0}]
    list [header_differences $ours $kit] \
        [header_differences [dict replace $ours voltage_map {VPWR 1.8 VGND 0 VPB 1.8}] $kit] \
        [header_differences [dict replace $ours operating_conditions {c {voltage 1.6 temperature 25}}] $kit] \
        [header_differences [dict replace $ours capacitive_load_unit {1 ff} time_unit 1ps] $kit]
} -result {{} {{voltage_map VPB}} {{operating_conditions voltage}} {time_unit capacitive_load_unit}}

foreach {case corner_name} {1 tt_100C_1v80 2 ss_100C_1v60 3 ss_n40C_1v60 4 ff_100C_1v95 5 ff_n40C_1v95} {
    test corners-5.$case "the header of lib/accrue_$corner_name.lib is the kit's of that corner" -body {
        set ours [liberty::header_of [accrue::path lib accrue_$corner_name.lib] $sky130::supplies]
        set kit [liberty::kit_header $corner_name]
        list [dict get $ours library] [expr {[dict get $ours nom_voltage] == [dict get [config::corner $corner_name] vdd]}] \
            [expr {[dict get $ours nom_temperature] == [dict get [config::corner $corner_name] temp]}] [header_differences $ours $kit]
    } -result [list accrue_$corner_name 1 1 {}]
}

# PLATE ROWS AT THE RC CORNERS
# The rows of signoff/accrue.toml that hold each drawn plate to the card's value at hh
# and ll: their bounds are that value within 1 %, computed here from the card, and the
# plate simulated at the corner lies between them.
proc spec_row {name} {
    foreach row [dict get [config::read_toml [accrue::path signoff accrue.toml]] spec] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "signoff/accrue.toml has no spec row $name"
}

test corners-6.0 {the limits reader takes one-line arrays and inline tables, and fails on a garbled item} -body {
    set path [file join [tcltest::temporaryDirectory] arrays.toml]
    util::write_file $path "\[\[corner\]\]\nlib = \[\"a.lib\", \"b.lib\"\]\nat = {vdd = 1.8, name = \"x\"}\nsteps = \[1, 2.5\]\n"
    set read [config::read_toml $path]
    set found [list [dict get [lindex [dict get $read corner] 0] lib] [dict get [lindex [dict get $read corner] 0] at] \
        [dict get [lindex [dict get $read corner] 0] steps]]
    foreach bad {{lib = ["a" "b"]} {lib = [x]} {at = {vdd = }} {at = {vdd = 1 temp = 2}}} {
        util::write_file $path "$bad\n"
        lappend found [catch {config::read_toml $path} message] [lindex [split $message :] end]
    }
    file delete $path
    set found
} -result {{a.lib b.lib} {vdd 1.8 name x} {1 2.5} 1 { cannot read the array item at '"a" "b"'} 1 { cannot read the array item at 'x'} 1 { cannot read the table item at 'vdd ='} 1 { cannot read the table item at 'vdd = 1 temp = 2'}}

foreach {case row corner_name cell scale} {
    1 bit_plate_hh hh_025C_1v80 accrue_bitcap_buf 1.0
    2 bit_plate_ll ll_025C_1v80 accrue_bitcap_buf 1.0
    3 hold_plate_value_hh hh_025C_1v80 accrue_sample_mim 1e-3
    4 hold_plate_value_ll ll_025C_1v80 accrue_sample_mim 1e-3
} {
    test corners-6.$case "the row $row holds the drawn plate of $cell within 1 % of the $corner_name card's value" -body {
        set corner [config::corner $corner_name]
        set side [measure::plate_side $cell cap_mim_m3_1]
        set card [expr {[caps::card_value [sky130::card cap_mim_m3_1 $corner] $side] * $scale}]
        set spec [spec_row $row]
        set run::quiet 1
        set result [lindex [run::decks [list [caps::deck cap_mim_m3_1 $corner [list $side] "drawn $cell plate"]]] 0]
        set run::quiet 0
        set simulated [expr {[dict get [caps::plates_from cap_mim_m3_1 [list $side] $result] $side c] * $scale}]
        list [expr {abs([dict get $spec min] / (0.99 * $card) - 1.0) < 1e-5}] \
            [expr {abs([dict get $spec max] / (1.01 * $card) - 1.0) < 1e-5}] \
            [dict get $spec corners] [expr {abs($simulated / $card - 1.0) < 1e-6}] \
            [expr {$simulated > [dict get $spec min] && $simulated < [dict get $spec max]}]
    } -result [list 1 1 $corner_name 1 1]
}

# CELLS WITHOUT R OR C DEVICES AT THE RC CORNERS
# hh and ll carry tt's transistors and move only resistors and capacitors, which the kit
# cells and the MOS plate lack, so the same points give the same figures to every digit.
foreach {case cell} {1 sky130_fd_sc_hd__inv_1 2 accrue_sample_pmos} {
    test corners-7.$case "$cell gives the same figures at hh_025C_1v80 and ll_025C_1v80 as at tt_025C_1v80" -setup {
        set run::quiet 1
    } -body {
        set description [config::cell $cell]
        set c_z [expr {[measure::three_state $description] ? 1.418058e-12 : 0.0}]
        set pairs [list [list 0.053e-9 [expr {$c_z + 5e-15}]] [list 0.65e-9 [expr {$c_z + 0.1e-12}]]]
        set results {}
        foreach corner_name {tt_025C_1v80 hh_025C_1v80 ll_025C_1v80} {
            set corner [config::corner $corner_name]
            if {[measure::three_state $description]} {
                set enable [measure::enable_of $description]
                set states [dict create s0 [list [dict get $enable input] 0 [dict get $enable pin] [dict get $enable level]] \
                    s1 [list [dict get $enable input] 1 [dict get $enable pin] [dict get $enable level]]]
                set levels [lindex [run::decks [list [measure::states_deck $cell $corner $states]]] 0]
            } else {
                set levels [lindex [run::decks [list [measure::levels_deck $cell $corner]]] 0]
            }
            set states [measure::levels $levels $corner $description]
            set deck [measure::arc_deck $cell $corner $states [measure::arc_points $description $pairs $c_z] rc]
            lappend results [list $levels [lindex [run::decks [list $deck]] 0]]
        }
        list [expr {[lindex $results 0] eq [lindex $results 1]}] [expr {[lindex $results 0] eq [lindex $results 2]}] \
            [dict size [lindex $results 0 1]]
    } -cleanup {
        set run::quiet 0
    } -result [list 1 1 [expr {$cell eq "accrue_sample_pmos" ? 40 : 40}]]
}

# CORNERS NO SECTION SERVES
test corners-8.1 {the report reads a C-V point by its bias, 0 V as well, in the curve's fF, and a bias that the curve lacks fails} -body {
    set corner [dict create corner tt_025C_1v80 curves [dict create nfet_gate [dict create biases {0.0 0.1 1.8} c {220.4189 230.5 787.7969}]]]
    list [corners::curve_value nfet_gate 0 $corner] [corners::curve_value nfet_gate 1.8 $corner] \
        [catch {corners::curve_value nfet_gate 0.9 $corner} message] $message
} -result {220.419 787.797 1 {tt_025C_1v80: the nfet_gate C-V has no point at 0.9 V}}

# A netlist with no plate of its class, as the planted fault mos_hold_plate draws,
# leaves that cell out of the corner's plates with a line that names it; two plates
# stop the measurement. The netlists' square devices are stubbed, by cell, and the
# design plates follow at their sized sides.
proc with_plate_sides {sides body} {
    rename measure::plate_sides saved_plate_sides
    set ::plate_sides $sides
    proc measure::plate_sides {cell class} {
        return [dict get $::plate_sides $cell]
    }
    try {
        uplevel 1 $body
    } finally {
        rename measure::plate_sides {}
        rename saved_plate_sides measure::plate_sides
    }
}

test corners-9.1 {a netlist with no plate of its class is named and left out, two plates fail} -setup {
    set tt [config::corner tt_025C_1v80]
} -body {
    set sides {accrue_bitcap_buf 3.0 accrue_sample_mim {} accrue_sample_pmos 13.7}
    with_plate_sides $sides {
        set cells [lmap plate [caps::drawn_plates $tt] {dict get $plate name}]
    }
    dict set sides accrue_sample_mim {27.2 27.2}
    with_plate_sides $sides {
        set code [catch {caps::drawn_plates $tt} message]
    }
    list $cells $code [string map [list [accrue::path build cells] BUILD] $message]
} -output {accrue_sample_mim: its netlist draws no cap_mim_m3_1 plate, so no drawn plate of it is measured
} -result {{accrue_bitcap_buf accrue_sample_pmos cap_mim_m3_2 nfet_gate} 1 {BUILD/accrue_sample_mim.spice: 2 square sky130_fd_pr__cap_mim_m3_1 gates where one cap_mim_m3_1 plate is expected}}

test corners-2.1 {a corner name that the limits file lacks fails} -body {
    config::corner nokit_025C_1v80
} -returnCodes error -result {unknown corner 'nokit_025C_1v80': signoff/accrue.limits.toml has no such [[corner]]}

test corners-2.2 {a corner whose process no section serves fails} -body {
    sky130::section [dict create name nokit_025C_1v80 process nokit res nominal cap nominal]
} -returnCodes error -result {corner nokit_025C_1v80: no section serves process 'nokit'}

test corners-2.3 {a corner that varies capacitors with other than tt devices fails} -body {
    sky130::section [dict create name ss_hh process ss res high cap high]
} -returnCodes error -result {corner ss_hh: the kit varies resistors and capacitors only with tt devices}

test corners-2.4 {a corner with a garbled resistor setting fails} -body {
    sky130::section [dict create name tt_hx process tt res high cap middling]
} -returnCodes error -result {corner tt_hx: res 'high' and cap 'middling' must each be high or low}

test corners-2.5 {a section that the library lacks fails} -body {
    sky130::section_lines nokit
} -returnCodes error -match glob -result {*sky130.lib.spice has no section 'nokit'}

test corners-2.6 {every corner of the limits file is served by a section} -body {
    lmap name [config::corner_names sky130hd] {sky130::section [config::corner $name]}
} -result {tt tt ss ss ff ff hh ll}

test corners-2.7 {the made-up corner nokit_n40C_1v60 stops char, caps and lib with a clear error and writes nothing} -body {
    set results {}
    foreach command {char caps lib} {
        set code [catch {exec [info nameofexecutable] [accrue::path bin accrue] $command --corner nokit_n40C_1v60 2>@1} output]
        lappend results $code [string match "*unknown corner 'nokit_n40C_1v60'*" $output]
    }
    lappend results [file exists [accrue::path build char nokit_n40C_1v60]] [file exists [accrue::path build lib nokit_n40C_1v60]] \
        [file exists [accrue::path build caps nokit_n40C_1v60]]
} -result {1 1 1 1 1 1 0 0 0}

cleanupTests
