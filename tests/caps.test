source [file join [file dirname [info script]] common.tcl]

set run::jobs 2
set run::quiet 1
set ladder_sides {1 2 5 10 20 30}

proc exact_values {sides} {
    return [lmap side $sides {expr {2.0 * ($side + 0.15) ** 2}}]
}

proc signs {values} {
    return [lmap value $values {expr {$value > 0 ? "+" : ($value < 0 ? "-" : "0")}}]
}

proc write_results {plates} {
    set channel [file tempfile path]
    puts $channel [dict create corner tt_025C_1v80 vdd 1.8 plates $plates]
    close $channel
    return $path
}

# FIT
test caps-1.1 {the fit recovers exact terms with residuals near zero} -body {
    set fit [caps::fit $ladder_sides [exact_values $ladder_sides]]
    set worst [tcl::mathfunc::max {*}[lmap residual [dict get $fit residuals] {expr {abs($residual)}}]]
    list [format %.9f [dict get $fit area]] [format %.9f [dict get $fit edge]] \
        [format %.9f [dict get $fit const]] [expr {$worst < 1e-9}] [llength [dict get $fit residuals]]
} -result {2.000000000 0.600000000 0.045000000 1 6}

test caps-1.2 {unequal noise on two plates gives the expected residual signs} -body {
    set values [exact_values $ladder_sides]
    lset values 2 [expr {[lindex $values 2] + 0.05}]
    lset values 4 [expr {[lindex $values 4] - 0.2}]
    set fit [caps::fit $ladder_sides $values]
    list [signs [dict get $fit residuals]] [expr {abs([tcl::mathop::+ {*}[dict get $fit residuals]]) < 1e-9}]
} -result {{- - + + - +} 1}

test caps-1.3 {the three-plate solve has no spare degree of freedom} -body {
    set fit [caps::fit {1 10 20} [exact_values {1 10 20}]]
    list [format %.6f [dict get $fit edge]] [dict get $fit dof] [dict exists $fit se_area]
} -result {0.600000 0 0}

test caps-1.4 {fewer than three distinct sides fail the fit} -body {
    caps::fit {1 1 2 2} {2.645 2.645 9.245 9.245}
} -returnCodes error -result {fit: three terms need at least three distinct sides, got 2}

test caps-1.5 {a garbled value fails the fit} -body {
    caps::fit {1 2 5} {2.645 9.2x5 53.045}
} -returnCodes error -result {fit value: '9.2x5' is not a number}

# SIZING
test caps-2.1 {inverting the exact fit sizes a 20 fF plate} -body {
    set side [caps::size {area 2.0 edge 0.6 const 0.045} 20]
    expr {abs($side - 3.012278) < 1e-6}
} -result 1

test caps-2.2 {a target with no positive side fails} -body {
    caps::size {area 2.0 edge 0.6 const 0.045} 0.01
} -returnCodes error -result {size: no positive side gives 0.01 fF}

test caps-2.3 {a target below every real root fails} -body {
    caps::size {area 2.0 edge 0.6 const 0.045} -5
} -returnCodes error -result {size: no side gives -5 fF (no real root)}

# SIDE CHECK
test caps-3.1 {the MIM ladder sides are accepted} -body {
    caps::check_sides cap_mim_m3_1 $ladder_sides
} -result {1 2 5 10 20 30}

test caps-3.2 {sides outside the MIM range are refused} -body {
    lmap side {0 -2 31 abc} {
        catch {caps::check_sides cap_mim_m3_1 [list $side]} message
        set message
    }
} -result {{cap_mim_m3_1: side 0 um is not positive} {cap_mim_m3_1: side -2 um is not positive} {cap_mim_m3_1: side 31 um is past the class limit of 30 um} {cap_mim_m3_1: side 'abc' is not a number}}

test caps-3.3 {a refused side stops the deck before it is written} -body {
    caps::deck cap_mim_m3_1 [config::corner tt_025C_1v80] {1 31} ladder
} -returnCodes error -result {cap_mim_m3_1: side 31 um is past the class limit of 30 um}

test caps-3.4 {an unknown class is refused} -body {
    caps::check_sides varactor {1}
} -returnCodes error -match glob -result {unknown capacitor class 'varactor'*}

# PLATE CHECK
test caps-4.1 {the plate check holds at 0.099 % and misses at 0.101 %, both ways} -body {
    lmap percent {0.099 -0.099 0.101 -0.101} {
        caps::plate_passes [caps::plate_error [expr {20.0 * (1 + $percent / 100)}] 20.0]
    }
} -result {1 1 0 0}

test caps-4.2 {caps::check passes plates inside the limit} -setup {
    set path [write_results {{cell accrue_bitcap_buf class cap_mim_m3_1 target 20.0 side 3.01227766 measured 20.0198 re_im 0.0 error 0.00099 pass 1}}]
} -body {
    caps::check [config::corner tt_025C_1v80] $path
} -cleanup {
    file delete $path
} -match glob -output {accrue_bitcap_buf*pass*} -result 1

test caps-4.3 {caps::check raises on a plate past the limit} -setup {
    set path [write_results {{cell accrue_bitcap_buf class cap_mim_m3_1 target 20.0 side 3.162278 measured 21.94 re_im 0.0 error 0.097 pass 0}}]
} -body {
    caps::check [config::corner tt_025C_1v80] $path
} -cleanup {
    file delete $path
} -match glob -output {*MISS*} -returnCodes error -result {capacitor check at tt_025C_1v80: accrue_bitcap_buf misses 20.000000 fF by +9.7000 %*}

test caps-4.4 {the 20 fF plate stores 64.8 fJ at 1.8 V} -body {
    expr {abs([caps::energy 20.0 1.8] - 64.8) < 1e-9}
} -result 1

# NETLIST TEMPLATE
test caps-5.1 {the bit-plate template carries the description's ports} -body {
    set description [config::cell accrue_bitcap_buf]
    set text [deck::fill [util::read_file [accrue::path cells accrue_bitcap_buf.spice]] {plate_side 3} cells/accrue_bitcap_buf.spice]
    measure::check_netlist $description $text cells/accrue_bitcap_buf.spice
    list [dict get $description plate] [regexp {Xplate Y VGND sky130_fd_pr__cap_mim_m3_1 w=3 l=3} $text]
} -result {{class cap_mim_m3_1 target 20e-15} 1}

# NGSPICE
# A private cache makes the ladder run in ngspice rather than come back from build/cache.
test caps-6.1 {the real ladder at tt gives 1818.045 fF for the 30 um plate} -setup {
    set cache [file join [accrue::path build] test-caps-cache-[pid]]
    set ::env(ACCRUE_CACHE) $cache
} -body {
    set values [caps::ladder cap_mim_m3_1 [config::corner tt_025C_1v80]]
    list [dict keys $values] [expr {abs([dict get $values 30] / 1818.045 - 1) < 1e-4}]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $cache
} -result {{1 2 5 10 20 30} 1}

cleanupTests
