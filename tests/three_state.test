source [file join [file dirname [info script]] common.tcl]

set corner [dict create name tt_025C_1v80 vdd 1.8 temp 25]
set switch [config::cell accrue_sample_mim]
set ebufn [config::cell sky130_fd_sc_hd__ebufn_2]

# INDEXING BY TOTAL NET CAPACITANCE
test three_state-1.1 {the Z index runs from C_Z to C_Z + the drive limit, the external loads past the first by ratio} -body {
    set loads [grid::net_loads 1.5e-12 0.5e-12]
    set external [lmap load $loads {expr {$load - 1.5e-12}}]
    list [llength $loads] [lindex $loads 0] [lindex $loads 1] [lindex $loads end] \
        [format %.4f [expr {[lindex $external 2] / [lindex $external 1]}]] \
        [format %.4f [expr {[lindex $external end] / [lindex $external end-1]}]]
} -result {7 1.5e-12 1.501581e-12 2e-12 3.1626 3.1623}

test three_state-1.2 {the bench's external load is the index less C_Z, and an index below C_Z is refused} -body {
    list [format %.4g [measure::external_load 1.5005e-12 1.5e-12]] \
        [measure::external_load 1.5e-12 1.5e-12] \
        [catch {measure::external_load 1.4999e-12 1.5e-12} message] $message
} -result {5e-16 0.0 1 {load index 1.4999e-12 F is below the output's own 1.5e-12 F: a three-state output's tables are indexed by total net capacitance}}

test three_state-1.3 {a C_Z that is not a positive number, or not rounded to seven digits, fails} -body {
    list [catch {grid::net_loads 0 0.5e-12}] [catch {grid::net_loads nan 0.5e-12}] [catch {grid::net_loads 1e-15 0.5e-12}] \
        [catch {grid::net_loads 1.5014512e-12 0.5e-12} message] $message [lindex [grid::net_loads 1.501451e-12 0.5e-12] 0]
} -result {1 1 0 1 {output capacitance 1.5014512e-12 F is not rounded to seven digits} 1.501451e-12}

test three_state-1.7 {a bare point runs at 0 F in its row, and in decks of its own only where the cell sets bare_alone} -body {
    set pairs [list {2e-11 1.5e-12} {1e-11 1.6e-12} {1e-11 1.5e-12} {2e-11 1.6e-12}]
    set together [measure::chunks $pairs 1.5e-12]
    set chunks [measure::chunks $pairs 1.5e-12 1]
    set description [config::cell accrue_sample_mim]
    set bare [measure::load_fields Z [measure::arc_points $description [lindex $chunks 0] 1.5e-12] {rise fall}]
    set loaded [measure::load_fields Z [measure::arc_points $description [lindex $chunks 1] 1.5e-12] {on off}]
    list $together $chunks [dict get $bare load] [dict get $bare load_measures] [dict get $loaded load] \
        [llength [split [dict get $loaded load_measures] \n]] [regexp {integ i\(vprobe\)} [dict get $loaded load_measures]]
} -result {{{{1e-11 1.5e-12} {1e-11 1.6e-12} {2e-11 1.5e-12} {2e-11 1.6e-12}}} {{{1e-11 1.5e-12} {2e-11 1.5e-12}} {{1e-11 1.6e-12} {2e-11 1.6e-12}}} {* no external load} {let q_load_rise = 0
let q_load_fall = 0} {Vprobe Z load 0
Cload load 0 'cload'} 2 1}

test three_state-1.8 {a deck that mixes points with and without an external load has the load and probe, at 0 F for the bare point} -body {
    set description [config::cell accrue_sample_mim]
    set points [measure::arc_points $description {{1e-11 1.5e-12} {1e-11 1.6e-12}} 1.5e-12]
    list [dict get [measure::load_fields Z $points {rise fall}] load] [dict get [lindex $points 0] params cload]
} -result {{Vprobe Z load 0
Cload load 0 'cload'} 0.0}

test three_state-1.9 {bare_alone is 0 or 1} -body {
    list [measure::bare_alone {name a}] [measure::bare_alone {name a bare_alone 1}] \
        [catch {measure::bare_alone {name a bare_alone yes}} message] $message
} -result {0 1 1 {cells/a.tcl: bare_alone is 'yes', not 0 or 1}}

# Z at 3 fF and 1.6 V, the cell leaking -20 pA with Z low and -30 pA with Z high through
# the ramp source: the charge of each half is C*VDD plus that leakage, the low level up
# to the ramp's midpoint and the high level after it (hand sums below).
proc z_result {{extra 0.0}} {
    set ta $measure::ta
    set ramp $measure::z_ramp
    set window $measure::z_window
    set c 3e-15
    set vdd 1.6
    set low -2e-11
    set high -3e-11
    set leak_rise [expr {$low * ($ta + $ramp / 2) + $high * ($window - $ramp / 2)}]
    set leak_fall [expr {$high * $ramp / 2 + $low * ($window - $ramp / 2)}]
    set result {}
    foreach label {a0 a1} {
        dict set result ${label}_q_rise [expr {-$c * $vdd + $leak_rise}]
        dict set result ${label}_q_fall [expr {$c * $vdd + $leak_fall}]
        dict set result ${label}_q_tail_rise [expr {$high * $window / 2 + $extra}]
        dict set result ${label}_q_tail_fall [expr {$low * $window / 2}]
        dict set result ${label}_i_low $low
        dict set result ${label}_i_high $high
        dict set result ${label}_i_low_end $low
    }
    return $result
}

test three_state-1.10 {the output capacitance leaves the held levels' leakage out, and a tail past that leakage by more than 0.05 fC fails} -body {
    set hot {name ss_100C_1v60 vdd 1.6 temp 100}
    set steady [measure::z_capacitance [z_result] $hot cell]
    set close [catch {measure::z_capacitance [z_result 0.04e-15] $hot cell}]
    set past [catch {measure::z_capacitance [z_result 0.06e-15] $hot cell} message]
    list [format %.6f [expr {[dict get $steady rise] * 1e15}]] [format %.6f [expr {[dict get $steady fall] * 1e15}]] \
        $close $past [string match {cell output capacitance (a0, rise): 6e-17 C still flows*} $message]
} -result {3.000000 3.000000 0 1 1}

# A three-state cell for the Liberty writer, on any grid.
proc sample_cell {first {rise 1.5004e-12} {fall 1.4996e-12}} {
    set slews {1e-11 1.5e-9}
    set loads [list $first 2.0e-12]
    set table {{1e-9 2e-9} {3e-9 4e-9}}
    set outputs [dict create Z [dict create function A three_state !EN max_capacitance 2e-12]]
    if {$rise ne ""} {
        dict set outputs Z rise_capacitance $rise
        dict set outputs Z fall_capacitance $fall
    }
    return [dict create name tsample area 757 pg_pins {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} \
        inputs {A {rise_capacitance 1.3e-15 fall_capacitance 1.3e-15 max_transition 1.5e-9}
                EN {rise_capacitance 4.1e-15 fall_capacitance 4.1e-15 max_transition 1.5e-9}} \
        outputs $outputs leakage {{when "!A&EN" power 8e-12} {when "A&EN" power 6e-12}} \
        arcs [list [dict create related A pin Z sense positive_unate type combinational when EN \
            index_1 $slews index_2 $loads cell_rise $table cell_fall $table \
            rise_transition $table fall_transition $table rise_power $table fall_power $table]]]
}

test three_state-1.4 {the writer refuses a Z table whose first index lies below Z's own capacitance} -body {
    set path [file join [tcltest::temporaryDirectory] below.lib]
    list [catch {liberty::write $path accrue_below $corner [list [sample_cell 1.4999e-12]]} message] \
        [file exists $path] $message
} -result {1 0 {cell tsample pin Z arc A to Z (combinational): index_2 starts at 1.4999 pF, below the output's own 1.5 pF; a three-state output's tables are indexed by total net capacitance}}

test three_state-1.5 {a first index just above Z's own capacitance is written} -body {
    set path [file join [tcltest::temporaryDirectory] above.lib]
    liberty::write $path accrue_above $corner [list [sample_cell 1.5001e-12]]
    set summary [liberty::cell [liberty::read $path] tsample]
    list [dict get $summary pins Z capacitance] [dict get $summary pins Z three_state]
} -cleanup {
    file delete $path
} -result {1.5e-12 !EN}

test three_state-1.6 {a three-state output without a capacitance is refused} -body {
    liberty::write [file join [tcltest::temporaryDirectory] bare.lib] accrue_bare $corner [list [sample_cell 1.5005e-12 ""]]
} -returnCodes error -result {cell tsample pin Z is a three-state output with no capacitance}

test three_state-1.7 {Z written with its mean capacitance alone carries no rise or fall capacitance and bounds its index} -body {
    set cell [sample_cell 1.5005e-12 ""]
    dict set cell outputs Z capacitance 1.5e-12
    set path [file join [tcltest::temporaryDirectory] mean.lib]
    liberty::write $path accrue_mean $corner [list $cell]
    set pin [dict get [liberty::cell [liberty::read $path] tsample] pins Z]
    dict set cell outputs Z capacitance 1.5006e-12
    list [dict get $pin capacitance] [dict exists $pin rise_capacitance] [dict exists $pin fall_capacitance] \
        [catch {liberty::write $path accrue_mean $corner [list $cell]}]
} -cleanup {
    file delete $path
} -result {1.5e-12 0 0 1}

test three_state-1.8 {a capacitance beside rise and fall capacitances is refused} -body {
    set cell [sample_cell 1.5005e-12]
    dict set cell outputs Z capacitance 1.5e-12
    liberty::write [file join [tcltest::temporaryDirectory] both.lib] accrue_both $corner [list $cell]
} -returnCodes error -result {cell tsample pin Z gives capacitance with rise_capacitance or fall_capacitance}

# DESCRIPTIONS
test three_state-2.1 {the enable pin, its level and the when strings of either setting} -body {
    set switch_enable [measure::enable_of $switch]
    set ebufn_enable [measure::enable_of $ebufn]
    lmap enable [list $switch_enable $ebufn_enable] {
        dict map {key value} [dict filter $enable key pin level on off input enable_sense disable_sense] {set value}
    }
} -result {{pin EN level 1 on EN off !EN input A enable_sense positive_unate disable_sense negative_unate} {pin TE_B level 0 on !TE_B off TE_B input A enable_sense negative_unate disable_sense positive_unate}}

test three_state-2.2 {a description without its enable key fails} -body {
    measure::enable_of [dict remove $switch enable]
} -returnCodes error -result {cells/accrue_sample_mim.tcl: a three-state cell sets no 'enable'}

test three_state-2.3 {a three_state string that the enable level contradicts fails} -body {
    list [catch {measure::enable_of [dict replace $switch three_state {Z EN}]} message] $message \
        [catch {measure::enable_of [dict replace $switch enable_level high]} message] $message
} -result {1 {cells/accrue_sample_mim.tcl: three_state of Z is 'EN', where enable EN at 1 gives '!EN'} 1 {cells/accrue_sample_mim.tcl: enable_level is 'high', not 0 or 1}}

test three_state-2.4 {an enable that is not an input fails} -body {
    list [catch {measure::enable_of [dict replace $switch enable OE]} message] $message
} -result {1 {cells/accrue_sample_mim.tcl: the enable OE must be one of exactly two inputs (A EN)}}

test three_state-2.5 {a two-input cell that is not three-state is refused before any run} -body {
    set folder [file join [tcltest::temporaryDirectory] garbled]
    file mkdir [file join $folder cells]
    set text [string map {"set three_state {Z !EN}" ""} [util::read_file [accrue::path cells accrue_sample_mim.tcl]]]
    util::write_file [file join $folder cells accrue_sample_mim.tcl] $text
    set saved $accrue::root
    set accrue::root $folder
    try {
        measure::characterise accrue_sample_mim $corner
    } finally {
        set accrue::root $saved
        file delete -force $folder
    }
} -returnCodes error -result {cells/accrue_sample_mim.tcl: 2 inputs and no 'three_state': only buffers, inverters and three-state cells are characterised}

# ENABLE EVENTS
# Printed charges of one enable and disable pair of accrue_sample_mim, in fC: the
# 1.5 pF net charges from VPWR, its plate returns through VGND, and the external
# 10 fF load returns through the probe.
proc enable_result {high {z_begin {}} {extra {}}} {
    set c_z 1500.0
    set external 18.0
    if {$high} {
        set charges [dict create vpwr_on [expr {-($c_z * 1.8 + $external + 10.0)}] vgnd_on [expr {$c_z * 1.8 + 10.0}] \
            load_on $external vpwr_off -5.0 vgnd_off 5.0 load_off 0.0]
        set start 0.0
    } else {
        set charges [dict create vpwr_on -7.0 vgnd_on [expr {7.0 + $external}] load_on [expr {-$external}] \
            vpwr_off -3.0 vgnd_off 3.0 load_off 0.0]
        set start 1.8
    }
    set result [dict create p1_delay 6e-9 p1_slew 1e-8 p1_tw 1.2e-7 p1_settled 1 \
        p1_z_begin [expr {$z_begin eq "" ? $start : $z_begin}]]
    foreach half {on off} {
        foreach source {vpwr vgnd load vpb vnb in en} {
            set value [expr {[dict exists $charges ${source}_$half] ? [dict get $charges ${source}_$half] : 0.0}]
            dict set result p1_q_${source}_$half [expr {$value * 1e-15}]
        }
    }
    return [dict merge $result $extra]
}

proc quiet_states {} {
    set states {}
    foreach state {s0 s1 off00 off01 off10 off11} {
        dict set states $state [dict create i_supply 0.0]
    }
    return $states
}

proc enable_energies {high args} {
    set enable [measure::enable_of $::switch]
    set point [measure::enable_point [enable_result $high {*}$args] p1 $::corner [quiet_states] 1.5e-12 $high $enable 1e-10 10e-15]
    return [dict map {key value} [dict filter $point key energy_*] {format %.3f [expr {$value * 1e15}]}]
}

test three_state-3.1 {a rising Z leaves the whole net's charge to switching power} -body {
    enable_energies 1
} -result {energy_on_rise 18.000 energy_off_high 9.000}

test three_state-3.2 {a falling Z keeps its supply charge as internal energy} -body {
    enable_energies 0
} -result {energy_on_fall 12.600 energy_off_low 5.400}

test three_state-3.3 {an enable event that starts from the driven rail instead of the opposite one is refused} -body {
    list [catch {enable_energies 1 1.8} message] [string match "*starts at 1.8 V, not at the opposite rail (0 V)*" $message] \
        [catch {enable_energies 0 0.0} message] [string match "*starts at 0 V, not at the opposite rail (1.8 V)*" $message]
} -result {1 1 1 1}

test three_state-3.4 {the start level is held within 0.1 % of VDD} -body {
    list [catch {enable_energies 1 0.00181}] [catch {enable_energies 1 0.00179}] \
        [catch {enable_energies 0 1.79819}] [catch {enable_energies 0 1.79821}]
} -result {1 0 1 0}

test three_state-3.5 {an external load charge 0.11 % short on the enable edge fails and 0.09 % passes} -body {
    set codes {}
    foreach share {0.9989 0.9991} {
        set load [expr {18.0 * $share}]
        set extra [dict create p1_q_load_on [expr {$load * 1e-15}] \
            p1_q_vpwr_on [expr {-(1500.0 * 1.8 + $load + 10.0) * 1e-15}]]
        lappend codes [catch {enable_energies 1 {} $extra}]
    }
    set codes
} -result {1 0}

test three_state-3.6 {charges that close to 0.28 fC over the pair fail, and 0.27 fC passes} -body {
    set codes {}
    foreach residual {0.28 -0.28 0.27 -0.27} {
        lappend codes [catch {enable_energies 0 {} [dict create p1_q_en_on [expr {$residual * 1e-15}]]}]
    }
    set codes
} -result {1 1 0 0}

test three_state-3.7 {a data arc leaves C_Z*VDD to switching power on its charging edge only} -body {
    set result [dict create p1_delay_in_rise 6e-9 p1_delay_in_fall 3e-9 p1_slew_in_rise 1e-8 p1_slew_in_fall 4e-9 \
        p1_tw 1.2e-7 p1_settled 1]
    foreach half {rise fall} supplied [list [expr {2700.0 + 18.0 + 11.0}] 10.0] load {18.0 -18.0} {
        dict set result p1_q_vpwr_$half [expr {-$supplied * 1e-15}]
        dict set result p1_q_load_$half [expr {$load * 1e-15}]
        foreach source {vpb vnb in} {
            dict set result p1_q_${source}_$half 0.0
        }
    }
    dict set result p1_q_vgnd_rise [expr {(2700.0 + 11.0) * 1e-15}]
    dict set result p1_q_vgnd_fall [expr {(10.0 + 18.0) * 1e-15}]
    set states [dict create s0 {i_supply 0.0} s1 {i_supply 0.0}]
    set point [measure::arc_point $result p1 $corner $states 1e-10 10e-15 1 [expr {1.5e-12 * 1.8}]]
    list [format %.3f [expr {[dict get $point energy_in_rise] * 1e15}]] [format %.3f [expr {[dict get $point energy_in_fall] * 1e15}]]
} -result {19.800 18.000}

test three_state-3.8 {the enable pin's charge is read by its own edge: EN rises on, TE_B falls on} -body {
    set extra [dict create p1_q_en_on -7.2e-15 p1_q_en_off 7.38e-15 p1_q_vgnd_on [expr {(2700.0 + 10.0 + 7.2) * 1e-15}] \
        p1_q_vgnd_off [expr {(5.0 - 7.38) * 1e-15}]]
    set switch_point [measure::enable_point [enable_result 1 {} $extra] p1 $corner [quiet_states] 1.5e-12 1 \
        [measure::enable_of $switch] 1e-10 10e-15]
    set ebufn_point [measure::enable_point [enable_result 1 {} $extra] p1 $corner [quiet_states] 1.5e-12 1 \
        [measure::enable_of $ebufn] 1e-10 10e-15]
    lmap point [list $switch_point $ebufn_point] {
        list [format %.2f [expr {[dict get $point cen_rise] * 1e15}]] [format %.2f [expr {[dict get $point cen_fall] * 1e15}]]
    }
} -result {{4.00 4.10} {-4.10 -4.00}}

# FIGURES AGAINST A SECOND SIMULATION
# These read the tt library that `make lib` wrote.
set tt [config::corner tt_025C_1v80]
set library [liberty::read [liberty::library_path tt_025C_1v80]]

# Charge over swing equals the mean of the small-signal capacitance over the swing,
# which an AC sweep of Z with the enable off gives without any transient.
proc swept_capacitance {cell netlist label data} {
    set description [config::cell $cell]
    set enable [measure::enable_of $description]
    set off [expr {(1 - [dict get $enable level]) * 1.8}]
    set points {}
    for {set step 0} {$step <= 18} {incr step} {
        lappend points [dict create label p$step params [list vin [expr {$step * 0.1}]]]
    }
    set instance [join [list "Vdata [dict get $enable input] 0 [expr {$data * 1.8}]" \
        "Venable [dict get $enable pin] 0 $off" [measure::instance $description]] \n]
    return [deck::make [dict create template pin_cap_ac corner $::tt points $points \
        label "$cell Z by AC $label, data $data" \
        netlist $netlist fields [dict create cell $cell input Z instance $instance]]]
}

# The mean over the swing by the trapezoid rule, and then over both data levels.
proc sweep_mean {results} {
    set means {}
    foreach result $results {
        set sum 0.0
        for {set step 0} {$step <= 18} {incr step} {
            set weight [expr {$step == 0 || $step == 18 ? 0.5 : 1.0}]
            set sum [expr {$sum + $weight * [dict get $result p${step}_c]}]
        }
        lappend means [expr {$sum / 18.0}]
    }
    return [util::mean $means]
}

# The hand sum takes the plate's own capacitance from the capacitor stage and the
# switch's junctions and overlaps from a sweep of the netlist without its plate.
test three_state-4.1 {C_Z of accrue_sample_mim against an AC sweep, and against the plate plus the switch's junctions} -body {
    set netlist [measure::netlist accrue_sample_mim]
    set bare [regsub -line {^Xplate .*$} $netlist {}]
    set results [run::decks [list [swept_capacitance accrue_sample_mim $netlist whole 0] \
        [swept_capacitance accrue_sample_mim $netlist whole 1] \
        [swept_capacitance accrue_sample_mim $bare "without plate" 0] \
        [swept_capacitance accrue_sample_mim $bare "without plate" 1]]]
    set swept [sweep_mean [lrange $results 0 1]]
    set junctions [sweep_mean [lrange $results 2 3]]
    set plate {}
    foreach record [dict get [string trim [util::read_file [caps::results_path tt_025C_1v80]]] plates] {
        if {[dict get $record cell] eq "accrue_sample_mim"} {
            set plate [expr {[dict get $record measured] * 1e-15}]
        }
    }
    set c_z [dict get [liberty::cell $library accrue_sample_mim] pins Z capacitance]
    list [expr {abs($c_z - $swept) < 1e-3 * $swept}] [expr {abs($c_z - ($plate + $junctions)) < 1e-3 * $c_z}] \
        [format %.1f [expr {$plate * 1e15}]] [expr {$junctions > 0.5e-15 && $junctions < 5e-15}]
} -result {1 1 1500.0 1}

# The rise and fall charges of ebufn_2's Z differ by 3 %, so the bound is 5 %.
test three_state-4.2 {C_Z of ebufn_2 against an AC sweep} -body {
    set netlist [measure::netlist sky130_fd_sc_hd__ebufn_2]
    set swept [sweep_mean [run::decks [list [swept_capacitance sky130_fd_sc_hd__ebufn_2 $netlist whole 0] \
        [swept_capacitance sky130_fd_sc_hd__ebufn_2 $netlist whole 1]]]]
    set c_z [dict get [liberty::cell $library sky130_fd_sc_hd__ebufn_2] pins Z capacitance]
    list [expr {abs($c_z - $swept) < 0.05 * $swept}] [format %.1f [expr {$swept * 1e15}]]
} -result {1 2.9}

# The switch is buf_2 driving its hold plate through a transmission gate, so with the
# whole net's charge removed both edges hold buf_2's own energy into the same net plus
# what the gate's own channel and drive-side junctions draw. Those are at most 10 fF
# (0.75 um^2 of gate at 8.3 fF/um^2 and two drains of the 1.46 fF that C_Z less the
# plate leaves), or 32 fJ, while the hold plate alone is 4.86 pJ.
test three_state-4.3 {the switch's energy against buf_2's into the same net, from a second simulation} -body {
    set switch_cell [liberty::cell $library accrue_sample_mim]
    foreach entry [dict get $switch_cell power] {
        if {[dict get $entry related] eq "A"} {
            set power $entry
        }
    }
    set rise_table [dict get $power rise_power]
    set fall_table [dict get $power fall_power]
    set slew 1.22474e-10
    set load [lindex [dict get $rise_table index_2] 0]
    set cell sky130_fd_sc_hd__buf_2
    set description [config::cell $cell]
    set states [measure::levels [lindex [run::decks [list [measure::levels_deck $cell $tt]]] 0] $tt $description]
    set buffer [dict get [measure::simulate_points $cell $tt $states "switch net" 0.0 [list [list $slew $load]]] \
        [grid::key $slew $load]]
    set extra {}
    foreach kind {rise fall} table [list $rise_table $fall_table] {
        set switch_energy [table::interpolate [dict get $table index_1] [dict get $table index_2] [dict get $table values] $slew $load]
        lappend extra [expr {($switch_energy - [dict get $buffer energy_in_$kind]) * 1e15}]
    }
    list [lmap value $extra {expr {$value > 0.0 && $value < 32.4}}] [format %.2f [expr {$load * 1e12}]]
} -result {{1 1} 1.50}

cleanupTests
