source [file join [file dirname [info script]] common.tcl]

# Each reported figure against a second simulation or a hand calculation, on the
# tt library that `make lib` wrote.
set corner [config::corner tt_025C_1v80]
set library [liberty::read [liberty::library_path tt_025C_1v80]]
set buffer [liberty::cell $library sky130_fd_sc_hd__buf_2]
set bit [liberty::cell $library accrue_bitcap_buf]

proc power_table {data kind} {
    return [dict get [lindex [dict get $data power] 0] $kind]
}

proc at {table slew load} {
    return [table::interpolate [dict get $table index_1] [dict get $table index_2] [dict get $table values] $slew $load]
}

# The bit buffer is the kit buffer with the plate inside, so its rising edge holds
# the plate's C*VDD^2 on top of the buffer's own energy at the plate's extra load.
test figures-1.1 {bit buffer energy is the buffer's at 20 fF more, plus the plate's C*VDD^2 on a rise} -body {
    set slew 0.1e-9
    set load 0.5e-15
    set plate 20e-15
    set rise [at [power_table $bit rise_power] $slew $load]
    set expected_rise [expr {[at [power_table $buffer rise_power] $slew [expr {$load + $plate}]] + $plate * 1.8 * 1.8}]
    set fall [at [power_table $bit fall_power] $slew $load]
    set expected_fall [at [power_table $buffer fall_power] $slew [expr {$load + $plate}]]
    list [expr {abs($rise - $expected_rise) < 0.02 * $expected_rise}] \
         [expr {abs($fall - $expected_fall) < 0.02 * $expected_fall}] \
         [format %.0f [expr {$rise * 1e15}]]
} -result {1 1 74}

# Charge over swing is a state function, so it equals the mean of the small-signal
# capacitance over the swing, which an AC sweep gives without any transient.
test figures-2.1 {pin capacitance of A against an AC sweep over the swing} -body {
    set points {}
    for {set step 0} {$step <= 18} {incr step} {
        lappend points [dict create label p$step params [list vin [expr {$step * 0.1}]]]
    }
    set description [config::cell sky130_fd_sc_hd__buf_2]
    set deck [deck::make [dict create template pin_cap_ac corner $corner points $points \
        label "buf_2 input capacitance" netlist [measure::netlist sky130_fd_sc_hd__buf_2] \
        fields [dict create cell sky130_fd_sc_hd__buf_2 input A instance [measure::instance $description]]]]
    set result [lindex [run::decks [list $deck]] 0]
    set sum 0.0
    for {set step 0} {$step <= 18} {incr step} {
        set weight [expr {$step == 0 || $step == 18 ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * [dict get $result p${step}_c]}]
    }
    set second [expr {$sum / 18.0}]
    set first [dict get $buffer pins A capacitance]
    list [expr {abs($first - $second) < 0.05 * $second}] [format %.2f [expr {$second * 1e15}]]
} -result {1 1.35}

test figures-3.1 {leakage of the A low state against a DC sweep of VPWR} -body {
    set description [config::cell sky130_fd_sc_hd__buf_2]
    set deck [deck::make [dict create template leakage_dc corner $corner \
        label "buf_2 leakage, A low" netlist [measure::netlist sky130_fd_sc_hd__buf_2] \
        fields [dict create cell sky130_fd_sc_hd__buf_2 input A level 0 instance [measure::instance $description]]]]
    dict set deck expect {power}
    set second [dict get [lindex [run::decks [list $deck]] 0] power]
    set first [check_energy::leakage_for [dict get $buffer leakage] {A 0}]
    set other [check_energy::leakage_for [dict get $buffer leakage] {A 1}]
    list [expr {abs($first - $second) < 0.01 * $second}] [expr {abs($other - $second) > 0.2 * $second}]
} -result {1 1}

# Four drivers on one top plate. Held at ground, bit 1 pays its own energy and the
# plate's C*VDD^2. Floating, bit 1 sees 20 fF in series with the other three plates
# (15 fF), and bits that rise together leave their plates uncharged.
test figures-4.1 {top plate energies against the series-capacitance hand sum} -body {
    set cases [check_energy::top_plate_case $corner]
    set held [lindex [dict get $cases held_one energies] 0]
    set own [expr {$held - 20e-15 * 1.8 * 1.8}]
    set one [lindex [dict get $cases floating_one energies] 0]
    set expected_one [expr {$own + 15e-15 * 1.8 * 1.8}]
    set all [lindex [dict get $cases floating_all energies] 0]
    list [expr {abs($one - $expected_one) < 0.02 * $expected_one}] \
         [expr {abs($all - $own) < 0.15 * $own}] \
         [format %.2f [dict get $cases floating_one v_top]]
} -result {1 1 0.45}

cleanupTests
