source [file join [file dirname [info script]] common.tcl]

set corner [config::corner tt_025C_1v80]
set cell accrue_sample_pmos
set description [config::cell $cell]
set run::quiet 1
set run::jobs 2
unset -nocomplain ::env(ACCRUE_LAUNCHER)

proc plate_line {text} {
    set lines [regexp -all -inline -line {^Xplate\s.*$} $text]
    if {[llength $lines] != 1} {
        error "expected one Xplate line, found [llength $lines]"
    }
    return [lindex $lines 0]
}

proc sized_side {} {
    global cell
    set line [plate_line [util::read_file [accrue::path cells sized $cell.spice]]]
    if {![regexp {\mw=([0-9.]+)\s+l=([0-9.]+)\s*$} $line -> width length] || $width ne $length} {
        error "no square plate in '$line'"
    }
    return $width
}

# SIZING
test sample_pmos-1.1 {the cell's own plate key asks for one pfet_gate plate of 1500 fF at 0.9 V} -body {
    set requests [lsearch -all -inline -index 1 [caps::requested_plates $corner [caps::plated_cells $corner]] $cell]
    lmap request $requests {dict filter $request key class target use}
} -result {{class pfet_gate target 1500.0 use {sized netlist at 0.9 V}}}

test sample_pmos-1.2 {the committed plate is a 13.72 um square in the bin of L from 8 to 20.2 um, as built} -body {
    set side [sized_side]
    set results [string trim [util::read_file [caps::results_path tt_025C_1v80]]]
    set plate [lsearch -inline -index 1 [dict get $results plates] $cell]
    list [format %.3f $side] [expr {$side == [dict get $plate side]}] \
        [caps::check_bins pfet_gate $side sky130_fd_pr__pfet_01v8 [sky130::device_bins tt sky130_fd_pr__pfet_01v8]] \
        [dict get $plate pass] [expr {abs([dict get $plate measured] - 1500.0) <= 1.5}]
} -result {13.723 1 pshort_model.1 1 1}

test sample_pmos-1.3 {a pfet plate just past the last bin is refused, and one just inside is served} -body {
    list [catch {caps::check_sides pfet_gate 20.2 $corner} message] [string match {*past the model bins*20.2 um*} $message] \
        [caps::check_sides pfet_gate 20.19 $corner]
} -result {1 1 20.19}

test sample_pmos-1.4 {the gate sits on Z with source, drain and n-well on VGND, one instance and no multiplier} -body {
    set line [plate_line [util::read_file [accrue::path cells sized $cell.spice]]]
    list [lrange $line 0 5] [regexp -nocase {\m(mult|m)\s*=} $line]
} -result {{Xplate VGND Z VGND VGND sky130_fd_pr__pfet_01v8} 0}

test sample_pmos-1.5 {a template without the plate field and a plate of an unknown class are refused} -setup {
    set saved_root $accrue::root
    set folder [file join [tcltest::temporaryDirectory] cells]
    file mkdir $folder
} -body {
    set text [string map {{{plate_side}} 13.7} [util::read_file [accrue::path cells $cell.spice]]]
    util::write_file [file join $folder $cell.spice] $text
    set accrue::root [tcltest::temporaryDirectory]
    catch {caps::write_netlist $description 13.7 tt_025C_1v80} missing
    set accrue::root $saved_root
    catch {caps::requested_plates $corner [list [dict replace $description plate {class pfet target 1.5e-12}]]} unknown
    list $missing [string match {unknown capacitor class 'pfet'*} $unknown]
} -cleanup {
    set accrue::root $saved_root
    file delete -force $folder
} -result [list "cells/$cell.spice has no {plate_side} field" 1]

# Z CAPACITANCE
# C_Z is the charge that takes Z from 0 to VDD over VDD. A second simulation runs the
# sized gate alone by the AC method from 0 to 1.8 V in 50 mV steps, and Simpson's rule
# gives the plate's charge over the swing. The pass devices add their junctions and
# overlaps on Z, so C_Z must lie above the plate's figure by less than 1 %. The AC
# value at 0.9 V lies about 6 % higher, so a C_Z taken at one bias fails as well.
proc simpson {step values} {
    set count [llength $values]
    if {$count < 3 || $count % 2 == 0} {
        error "Simpson's rule needs an odd count of points, got $count"
    }
    set sum [expr {[lindex $values 0] + [lindex $values end]}]
    for {set index 1} {$index < $count - 1} {incr index} {
        set sum [expr {$sum + ($index % 2 ? 4.0 : 2.0) * [lindex $values $index]}]
    }
    return [expr {$sum * $step / 3.0}]
}

test sample_pmos-2.1 {Simpson's rule on a cubic against its closed form} -body {
    set values [lmap x {0 0.5 1.0 1.5 2.0} {expr {$x ** 3 + 2.0 * $x}}]
    list [simpson 0.5 $values] [catch {simpson 0.5 {1 2}}]
} -result {8.0 1}

test sample_pmos-2.2 {C_Z of the written library against the plate's C-V integral from 0 to 1.8 V} -body {
    set side [sized_side]
    set step 0.05
    set points {}
    for {set index 0} {$index <= 36} {incr index} {
        lappend points [dict create label p$index params [list side $side bias [format %.2f [expr {$index * $step}]]]]
    }
    set deck [deck::make [dict create template cap_cv corner $corner label "$cell plate C-V" \
        fields [dict create device sky130_fd_pr__pfet_01v8 instance [caps::instance pfet_gate Xcap gate] \
            oxide_path m.xcap.msky130_fd_pr__pfet_01v8 oxide_names {toxe epsrox}] points $points]]
    set result [lindex [run::decks [list $deck]] 0]
    set values [lmap index [lsearch -all [lrepeat 37 x] x] {dict get $result p${index}_c}]
    set vdd [dict get $corner vdd]
    set swing [expr {[simpson $step $values] / $vdd}]
    set at_half [lindex $values 18]

    set library [liberty::read [liberty::library_path tt_025C_1v80] $cell]
    set c_z [dict get [liberty::cell $library $cell] pins Z capacitance]
    set excess [expr {($c_z - $swing) / $c_z}]
    set summary [format "C_Z %.2f fF, plate over the swing %.2f fF, plate at 0.9 V %.2f fF" \
        [expr {$c_z * 1e15}] [expr {$swing * 1e15}] [expr {$at_half * 1e15}]]
    if {$excess < 0 || $excess > 0.01} {
        error "$summary: C_Z lies [format %+.3f [expr {100 * $excess}]] % from the plate"
    }
    list [expr {abs($c_z - $swing) < abs($at_half - $swing) / 4}] [expr {abs($at_half / 1.5e-12 - 1) < 1e-3}]
} -result {1 1}

test sample_pmos-2.3 {Z's rising and falling charge agree within 0.1 %, and C_Z is their mean to seven digits} -body {
    set char [measure::read_result [accrue::path build char tt_025C_1v80 $cell.dict] $cell]
    set capacitance [dict get $char output_capacitance]
    list [expr {abs([dict get $capacitance rise] / [dict get $capacitance fall] - 1) < 1e-3}] \
        [expr {[dict get $char outputs Z capacitance] == [grid::round [expr {([dict get $capacitance rise] + [dict get $capacitance fall]) / 2.0}]]}]
} -result {1 1}

# AREA
# The driver is sky130_fd_sc_hd__buf_2, 1.84 by 2.72 um (5.0048 um2) in the kit's LEF.
proc plate_area {name lines {class pfet_gate}} {
    set folder [file join [tcltest::temporaryDirectory] area_root]
    file mkdir [file join $folder build cells]
    util::write_file [file join $folder build cells $name.spice] \
        ".subckt $name A EN VGND VNB VPB VPWR Z\n[join $lines \n]\n.ends\n"
    set saved $accrue::root
    set accrue::root $folder
    try {
        return [measure::area [dict create name $name kit sky130hd source netlist driver sky130_fd_sc_hd__buf_2 \
            plate [list class $class target 1.5e-12]]]
    } finally {
        set accrue::root $saved
        file delete -force $folder
    }
}

set pass_line "Xpass_p drive enable_b Z VPB sky130_fd_pr__pfet_01v8 w=3e+06u l=150000u"

test sample_pmos-3.1 {a MOS plate is placed beside the driver: 5.0048 + (10 + 0.79)^2 um2, the pass pfet not taken for it} -body {
    format %.4f [plate_area tmos [list $pass_line "Xplate VGND Z VGND VGND sky130_fd_pr__pfet_01v8 w=10 l=10"]]
} -result 121.4289

test sample_pmos-3.2 {a MIM plate is placed over the driver, and the larger of (side + 0.28)^2 and the driver wins either way} -body {
    list [format %.4f [plate_area tmim {"Xplate Z VGND sky130_fd_pr__cap_mim_m3_1 w=10 l=10"} cap_mim_m3_1]] \
        [format %.4f [plate_area tmim {"Xplate Z VGND sky130_fd_pr__cap_mim_m3_1 w=1 l=1"} cap_mim_m3_1]]
} -result {105.6784 5.0048}

test sample_pmos-3.3 {the built cell's area is the driver's plus the sized gate grown by the decap gate margin} -body {
    set side [measure::plate_side $cell pfet_gate]
    list [expr {$side == [sized_side]}] \
        [expr {abs([measure::area $description] - (5.0048 + ($side + 0.79) ** 2)) < 1e-9}]
} -result {1 1}

test sample_pmos-3.4 {a netlist with no square gate of the class's device, or with two, fails} -body {
    list [catch {plate_area tnone [list $pass_line]} none] $none \
        [catch {plate_area ttwo [list "Xa VGND Z VGND VGND sky130_fd_pr__pfet_01v8 w=10 l=10" \
            "Xb VGND Z VGND VGND sky130_fd_pr__pfet_01v8 w=12 l=12"]} two] [string match {*2 square*} $two]
} -match glob -result {1 {*0 square sky130_fd_pr__pfet_01v8 gates where one pfet_gate plate is expected} 1 1}

# INTEGRATION
test sample_pmos-4.1 {Gear with half the step cap, abstol 1e-13 A and chgtol 1e-19 C here, the MIM switch by the trapezoidal rule at its own abstol, and a cell with no settings of its own at the deck's} -body {
    list [measure::options $description] [measure::step_cap $description] \
        [measure::options [config::cell accrue_sample_mim]] [measure::step_cap [config::cell accrue_sample_mim]] \
        [measure::options [config::cell sky130_fd_sc_hd__ebufn_2]]
} -result {{.options reltol=1e-4 trtol=1 chgtol=1e-19 gmin=1e-15 abstol=1e-13 rshunt=1e+15 method=gear} 5e-11 {.options reltol=1e-4 trtol=1 chgtol=1e-20 gmin=1e-15 abstol=1e-13 rshunt=1e+15} 1e-10 {.options reltol=1e-4 trtol=1 chgtol=1e-20 gmin=1e-15 abstol=1e-15 rshunt=1e+15}}

test sample_pmos-4.5 {an abstol or a chgtol that is not a positive number fails} -body {
    list [catch {measure::options [dict replace $description abstol tiny]} one] $one \
        [catch {measure::options [dict replace $description abstol 0]}] \
        [catch {measure::options [dict replace $description chgtol -1e-19]} two] $two
} -result {1 {cells/accrue_sample_pmos.tcl: abstol 'tiny' is not a positive number of amperes} 1 1 {cells/accrue_sample_pmos.tcl: chgtol '-1e-19' is not a positive number of coulombs}}

test sample_pmos-4.2 {an unknown method is refused} -body {
    measure::options [dict replace $description method euler]
} -returnCodes error -result "cells/$cell.tcl: method 'euler' is neither trap nor gear"

test sample_pmos-4.3 {the energy reference runs this cell by Gear at abstol 1e-14 A, the MIM switch by the trapezoidal rule at 1e-14 A, and a cell with no hold plate at the deck's own options} -body {
    list [check_energy::options $description] [check_energy::options [config::cell accrue_sample_mim]] \
        [expr {[check_energy::options [config::cell sky130_fd_sc_hd__ebufn_2]] eq $deck::options}]
} -result {{.options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-14 method=gear} {.options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-14} 1}

# The hidden-power decks of the reference once took the deck's own options, and at
# ss_100C_1v60 the EN deck of this cell stopped by the trapezoidal rule on enable_b.
test sample_pmos-4.6 {the reference's hidden-power decks run this cell by Gear at abstol 1e-14 A, and accrue_sample_mim by the trapezoidal rule at 1e-14 A} -body {
    set lines {}
    foreach name [list $cell accrue_sample_mim] {
        set data [liberty::cell [liberty::read [liberty::library_path tt_025C_1v80] $name] $name]
        set deck [check_energy::hidden_deck $name $corner [lindex [check_energy::hidden_arcs $data] 0]]
        lappend lines [lsearch -inline -regexp [split [dict get $deck text] \n] {^\.options}]
    }
    set lines
} -result {{.options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-14 method=gear} {.options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-14}}

test sample_pmos-4.4 {deck options with no abstol of 1e-15 to raise fail for this cell} -setup {
    set saved $deck::options
    set deck::options ".options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-16"
} -body {
    check_energy::options $description
} -cleanup {
    set deck::options $saved
} -returnCodes error -match glob -result {*set no abstol of 1e-15 to raise*}

# The energy reference's EN-to-Z deck at the unseen slew of 14.8 ps, as bin/accrue check
# energy writes it. At 0.367 pF of external load the deck stops at abstol 1e-15 A. At
# 1.16 fF it runs both ways, and the supplied charges of each half agree within 1 aC,
# 1.8 aJ at 1.8 V, under a thousandth of the check's 2 fJ bound.
proc enable_reference {external abstol} {
    global cell corner
    set library [liberty::read [liberty::library_path tt_025C_1v80] $cell]
    set data [liberty::cell $library $cell]
    set arc [lindex [check_energy::three_state_arcs $data] 1]
    if {[dict get $arc kind] ne "enable"} {
        error "the second three-state arc of $cell is no enable arc"
    }
    set deck [check_energy::deck $cell $corner $arc [list [list 1.4828722e-11 [expr {[dict get $arc c_z] + $external}]]]]
    set options [check_energy::options [config::cell $cell]]
    dict set deck text [string map [list $options [string map [list abstol=1e-14 abstol=$abstol] $options]] [dict get $deck text]]
    return $deck
}

test sample_pmos-5.1 {at abstol 1e-15 A the EN-to-Z reference at 0.367 pF stops with a step too small} -body {
    catch {run::decks [list [enable_reference 0.366664266e-12 1e-15]]} message
    string match {*Timestep too small*} $message
} -result 1

test sample_pmos-5.2 {at 1.16 fF the reference runs at both abstol values, and the supplied charges agree within 1 aC} -body {
    lassign [run::decks [list [enable_reference 1.159216e-15 1e-15] [enable_reference 1.159216e-15 1e-14]]] fine raised
    set worst 0.0
    foreach name [dict keys $fine *_supplied] {
        set worst [expr {max($worst, abs([dict get $fine $name] - [dict get $raised $name]))}]
    }
    list [llength [dict keys $fine *_supplied]] [expr {$worst < 1e-18}]
} -result {4 1}

# DISABLE DECKS
test sample_pmos-6.1 {the disable table runs this cell by Gear at its own abstol, and the check at the energy reference's options with the cell's own larger abstol} -body {
    set pins [disable::pins $description]
    list [dict get [disable::fields $description $pins $corner] options] \
        [dict get [disable::fields [config::cell accrue_sample_mim] [disable::pins [config::cell accrue_sample_mim]] $corner] options] \
        [regexp -line {^\.options .* abstol=1e-13 method=gear$} [dict get [check_disable::pull_deck $description \
            [measure::netlist $cell] $corner {1.4828722e-11} {0.0} 1.418058e-12] text]] \
        [check_disable::pull_options [dict remove $description abstol]] \
        [check_disable::pull_options [dict replace $description abstol 1e-16]]
} -result {{.options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-13 method=gear} {.options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-13} 1 {.options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-14 method=gear} {.options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-14 method=gear}}

test sample_pmos-6.3 {the pull check's options with no abstol in the reference fail} -setup {
    set saved $deck::options
    set deck::options ".options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15"
} -body {
    check_disable::pull_options [config::cell accrue_sample_mim]
} -cleanup {
    set deck::options $saved
} -returnCodes error -match glob -result {*set no abstol*}

# A rail copy pulled to VDD through 1 ohm stops at its first step at abstol 1e-15 A,
# so the check's measures fail, and at 1e-14 A the deck runs.
test sample_pmos-6.2 {the pull check's deck stops at abstol 1e-15 A and runs at 1e-14 A} -body {
    set found {}
    foreach abstol {1e-15 1e-14} {
        set deck [check_disable::pull_deck $description [measure::netlist $cell] $corner {1.4828722e-11} {0.0} 1.418058e-12]
        dict set deck text [regsub -line {(^\.options .*)\mabstol=\S+} [dict get $deck text] "\\1abstol=$abstol"]
        set code [catch {run::decks [list $deck]} message]
        set stopped 0
        if {$code && [regexp {^(\S+/deck\.sp):} $message -> path]} {
            set stopped [string match {*Timestep too small; initial timepoint*} [util::read_file [file join [file dirname $path] out.log]]]
        }
        lappend found $code $stopped
    }
    set found
} -result {1 1 0 0}

cleanupTests
