source [file join [file dirname [info script]] common.tcl]

# The checks below judge their own cases, not the project's listed misses.
set config::pending_file [file join [tcltest::temporaryDirectory] pending_empty_[pid]]
close [open $config::pending_file w]

set run::jobs 2
set run::quiet 1
set ladder_sides {1 2 5 10 20 30}
set corner [config::corner tt_025C_1v80]

proc exact_values {sides} {
    return [lmap side $sides {expr {2.0 * ($side + 0.15) ** 2}}]
}

proc signs {values} {
    return [lmap value $values {expr {$value > 0 ? "+" : ($value < 0 ? "-" : "0")}}]
}

proc write_text {text} {
    set channel [file tempfile path]
    puts $channel $text
    close $channel
    return $path
}

# The sizing corner's results with these plates
proc sizing_results {plates} {
    return [dict create corner tt_025C_1v80 vdd 1.8 plates $plates classes {}]
}

proc playback_point {side device played} {
    return [dict create class cap_mim_m3_1 side $side device $device device_re_im 0.0 played $played \
        evaluated $played error [playback::relative_error $played $device] pass 1]
}

# A corner's figures: the exact MIM fit and card, the drawn plates given, and playback points
proc corner_figures {points {plates {}} {corner_name tt_025C_1v80}} {
    set card {area 2.0 edge 0.6 const 0.045 perimeter 0.0}
    return [dict create corner $corner_name vdd 1.8 temp 25 temperatures {} plates $plates \
        classes [dict create cap_mim_m3_1 [dict create fit {area 2.0 edge 0.6 const 0.045} card $card]] \
        playback [dict create corner $corner_name limit 1e-3 \
            classes [dict create cap_mim_m3_1 [dict create area 2.0 edge 0.6 const 0.045 points $points]]]]
}

# A fit of area 2 and edge 0.6 whose discriminant is the given value, with equal
# independent standard errors on the three terms
proc bias_fit {discriminant {se 1e-13}} {
    set variance [expr {$se * $se}]
    return [dict create area 2.0 edge 0.6 const [expr {(0.36 - $discriminant) / 8.0}] \
        covariance [list [list $variance 0 0] [list 0 $variance 0] [list 0 0 $variance]]]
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
    list [format %.6f [dict get $fit edge]] [dict get $fit dof] [dict exists $fit se_area] [dict exists $fit covariance]
} -result {0.600000 0 0 0}

test caps-1.4 {fewer than three distinct sides fail the fit} -body {
    caps::fit {1 1 2 2} {2.645 2.645 9.245 9.245}
} -returnCodes error -result {fit: three terms need at least three distinct sides, got 2}

test caps-1.5 {a garbled value fails the fit} -body {
    caps::fit {1 2 5} {2.645 9.2x5 53.045}
} -returnCodes error -result {fit value: '9.2x5' is not a number}

# The covariance from QR against the inverse of the normal matrix by cofactors
test caps-1.6 {the standard errors and covariance match the normal equations} -body {
    set sides {1 2 5 10}
    set values [exact_values $sides]
    lset values 1 [expr {[lindex $values 1] + 0.04}]
    set fit [caps::fit $sides $values]
    set squares 0.0
    foreach residual [dict get $fit residuals] {
        set squares [expr {$squares + $residual * $residual}]
    }
    set variance [expr {$squares / 1.0}]
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set n($i,$j) [tcl::mathop::+ {*}[lmap side $sides {expr {double($side) ** (4 - $i - $j)}}]]
        }
    }
    set det [expr {$n(0,0) * ($n(1,1) * $n(2,2) - $n(1,2) * $n(2,1)) - $n(0,1) * ($n(1,0) * $n(2,2) - $n(1,2) * $n(2,0)) + $n(0,2) * ($n(1,0) * $n(2,1) - $n(1,1) * $n(2,0))}]
    set inverse_00 [expr {($n(1,1) * $n(2,2) - $n(1,2) * $n(2,1)) / $det}]
    set inverse_11 [expr {($n(0,0) * $n(2,2) - $n(0,2) * $n(2,0)) / $det}]
    set inverse_02 [expr {($n(0,1) * $n(1,2) - $n(0,2) * $n(1,1)) / $det}]
    set covariance [dict get $fit covariance]
    list [expr {abs([dict get $fit se_area] / sqrt($variance * $inverse_00) - 1) < 1e-8}] \
        [expr {abs([dict get $fit se_edge] / sqrt($variance * $inverse_11) - 1) < 1e-8}] \
        [expr {abs([lindex $covariance 0 2] / ($variance * $inverse_02) - 1) < 1e-8}] \
        [expr {[lindex $covariance 0 2] == [lindex $covariance 2 0]}]
} -result {1 1 1 1}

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

test caps-2.4 {a 1.5 pF nfet gate lands at 13.8067 um, inside the bins} -body {
    set side [caps::size {area 7.8447 edge 0.3345 const -0.0166} 1500]
    list [format %.4f $side] [caps::check_sides nfet_gate [list [util::fmt $side]] $corner]
} -result {13.8067 13.80671197}

# SIDE CHECK
test caps-3.1 {the MIM ladder sides are accepted} -body {
    caps::check_sides cap_mim_m3_1 $ladder_sides $corner
} -result {1 2 5 10 20 30}

test caps-3.2 {sides outside the MIM range are refused} -body {
    lmap side {0 -2 31 abc} {
        catch {caps::check_sides cap_mim_m3_1 [list $side] $corner} message
        set message
    }
} -result {{cap_mim_m3_1: side 0 um is not positive} {cap_mim_m3_1: side -2 um is not positive} {cap_mim_m3_1: side 31 um is past the class limit of 30 um} {cap_mim_m3_1: side 'abc' is not a number}}

test caps-3.3 {a refused side stops the deck before it is written} -body {
    caps::deck cap_mim_m3_1 $corner {1 31} ladder
} -returnCodes error -result {cap_mim_m3_1: side 31 um is past the class limit of 30 um}

test caps-3.4 {an unknown class is refused} -body {
    caps::check_sides varactor {1} $corner
} -returnCodes error -match glob -result {unknown capacitor class 'varactor'*}

test caps-3.5 {a 20 um gate is inside the kit's bins and a 20.5 um gate is refused with the limit} -body {
    list [caps::check_sides nfet_gate {20} $corner] \
        [catch {caps::check_sides nfet_gate {20.5} $corner} message] $message
} -result {20 1 {nfet_gate: side 20.5 um is past the model bins of sky130_fd_pr__nfet_01v8, whose gate length must stay below 20.2 um (libs.tech/combined/continuous/models_fet.spice)}}

# ngspice takes a bin for lmin <= L < lmax, so 20.2 um itself has none.
test caps-3.6 {the last bin ends just below 20.2 um for both MOS classes} -body {
    lmap class {nfet_gate pfet_gate} {
        list [caps::check_sides $class {20.19} $corner] [catch {caps::check_sides $class {20.2} $corner}]
    }
} -result {{20.19 1} {20.19 1}}

test caps-3.7 {a gate below the first bin is refused} -body {
    caps::check_sides pfet_gate {1 0.1} $corner
} -returnCodes error -result {pfet_gate: side 0.1 um is below the model bins of sky130_fd_pr__pfet_01v8, whose gate length starts at 0.15 um (libs.tech/combined/continuous/models_fet.spice)}

test caps-3.8 {a MOS ladder past the bins stops before the deck is written} -body {
    caps::deck pfet_gate $corner {1 2 5 10 20 30} ladder
} -returnCodes error -match glob -result {pfet_gate: side 30 um is past the model bins of sky130_fd_pr__pfet_01v8*20.2 um*}

test caps-3.9 {every MOS ladder, playback side and the kit's bin count pass the real bins} -body {
    lmap class {nfet_gate pfet_gate} {
        set entry [caps::class $class]
        caps::check_sides $class [concat [dict get $entry ladder] [dict get $entry unseen]] $corner
        set bins [sky130::device_bins tt [dict get $entry device]]
        list [dict get $bins scale] [llength [dict get $bins bins]]
    }
} -result {{1e-6 48} {1e-6 48}}

test caps-3.10 {the bin limit is the greatest lmax and least lmin, in either order of the cards} -body {
    set first {name m.1 file /kit/models.spice lmin 8e-6 lmax 2.02e-5 wmin 7e-6 wmax 1e-3}
    set second {name m.2 file /kit/models.spice lmin 4e-6 lmax 8e-6 wmin 7e-6 wmax 1e-3}
    lmap cards [list [list $first $second] [list $second $first]] {
        set bins [dict create scale 1e-6 bins $cards]
        list [caps::check_bins nfet_gate 10 device $bins] \
            [catch {caps::check_bins nfet_gate 25 device $bins} high] $high \
            [catch {caps::check_bins nfet_gate 3 device $bins} low] $low
    }
} -result {{m.1 1 {nfet_gate: side 25 um is past the model bins of device, whose gate length must stay below 20.2 um (/kit/models.spice)} 1 {nfet_gate: side 3 um is below the model bins of device, whose gate length starts at 4 um (/kit/models.spice)}} {m.1 1 {nfet_gate: side 25 um is past the model bins of device, whose gate length must stay below 20.2 um (/kit/models.spice)} 1 {nfet_gate: side 3 um is below the model bins of device, whose gate length starts at 4 um (/kit/models.spice)}}}

test caps-3.11 {a garbled bin card fails with its file and line} -body {
    sky130::read_bins sky130_fd_pr__nfet_01v8 [list [accrue::path tests cases bins_garbled.spice]]
} -returnCodes error -match glob -result {*/tests/cases/bins_garbled.spice:8: lmax of nshort_model.2: '8E-6q' has an unknown scale suffix}

test caps-3.12 {a missing bin file fails} -body {
    sky130::read_bins sky130_fd_pr__nfet_01v8 [list [accrue::path tests cases no_such_models.spice]]
} -returnCodes error -match glob -result {cannot read */tests/cases/no_such_models.spice}

test caps-3.13 {a transistor subcircuit without bin cards fails} -body {
    sky130::read_bins sky130_fd_pr__nfet_01v8 [list [accrue::path tests cases bins_no_cards.spice]]
} -returnCodes error -match glob -result {*/bins_no_cards.spice:3: subcircuit sky130_fd_pr__nfet_01v8 has no bin cards of nshort_model}

test caps-3.14 {the instance scale is read, and two different scales fail} -body {
    list [sky130::read_scale [list [accrue::path tests cases bins_no_cards.spice]]] \
        [catch {sky130::read_scale [list [accrue::path tests cases bins_two_scales.spice]]} message] $message
} -result {1e-6 1 {the model files set more than one scale: 1e-9, 1e-6}}

# PLATE CHECK
test caps-4.1 {the plate check holds at 0.099 % and misses at 0.101 %, both ways} -body {
    lmap percent {0.099 -0.099 0.101 -0.101} {
        caps::plate_passes [caps::plate_error [expr {20.0 * (1 + $percent / 100)}] 20.0]
    }
} -result {1 1 0 0}

test caps-4.2 {the check passes plates, a plate against its card, the constant and playback inside the limits} -body {
    set result [sizing_results {{cell accrue_bitcap_buf class cap_mim_m3_1 target 20.0 side 3.01227766 measured 20.0198 re_im 0.0 error 0.00099 pass 1}}]
    set plates {accrue_bitcap_buf {name accrue_bitcap_buf class cap_mim_m3_1 side 3.01227766 value 20.0 hold 0 target 20.0}}
    caps::judge tt_025C_1v80 $result [corner_figures [list [playback_point 3 19.845 19.845]] $plates] {}
} -match glob -output {accrue_bitcap_buf*pass*accrue_bitcap_buf*card*pass*const*pass*cap_mim_m3_1 playback*pass*} -result 4

test caps-4.3 {the check raises on a plate past the limit} -body {
    set result [sizing_results {{cell accrue_bitcap_buf class cap_mim_m3_1 target 20.0 side 3.162278 measured 21.94 re_im 0.0 error 0.097 pass 0}}]
    caps::judge tt_025C_1v80 $result [corner_figures [list [playback_point 3 19.845 19.845]]] {}
} -match glob -output {*MISS*} -returnCodes error -result {capacitor check at tt_025C_1v80: accrue_bitcap_buf misses 20.000000 fF by +9.7000 %*}

test caps-4.4 {the 20 fF plate stores 64.8 fJ at 1.8 V} -body {
    expr {abs([caps::energy 20.0 1.8] - 64.8) < 1e-9}
} -result 1

test caps-4.5 {the check names a playback miss beside a passing plate} -body {
    set result [sizing_results {{cell accrue_bitcap_buf class cap_mim_m3_1 target 20.0 side 3.01227766 measured 20.0 re_im 0.0 error 0.0 pass 1}}]
    caps::judge tt_025C_1v80 $result [corner_figures [list [playback_point 3 19.845 19.845] [playback_point 25 1265.045 1266.5]]] {}
} -match glob -output {*MISS*} -returnCodes error -result {capacitor check at tt_025C_1v80: cap_mim_m3_1 fit misses the device at 25 um at tt_025C_1v80 by +0.1150 %}

test caps-4.6 {the check fails when the playback results are missing or garbled} -body {
    set data [corner_figures [list [playback_point 3 19.845 19.845]]]
    list [catch {caps::judge tt_025C_1v80 {} [dict remove $data playback] {}} one] $one \
        [catch {caps::judge tt_025C_1v80 {} [dict set data playback classes cap_mim_m3_1 points {{side 3 device 19.8x played 19.845}}] {}} two] $two
} -match glob -output * -result {1 {garbled playback results} 1 {garbled playback point of cap_mim_m3_1 (no number for device)}}

# A drawn plate 0.099 % and 0.101 % off its card, above and below
test caps-4.7 {a drawn plate holds its card at 0.099 % and misses at 0.101 %, both ways} -body {
    set card {area 2.0 edge 0.6 const 0.045 perimeter 0.0}
    set expected [caps::card_value $card 3.01227766]
    lmap percent {0.099 -0.099 0.101 -0.101} {
        dict get [caps::card_row tt_025C_1v80 25 [dict create name bit class cap_mim_m3_1 side 3.01227766 \
            value [expr {$expected * (1 + $percent / 100)}]] $card] pass
    }
} -result {1 1 0 0}

# The card's temperature terms, by hand: 10 um at 125 C from TNOM 27 C, (1.65*100 + 0.16*10)
# times 1 + 3.6e-6*98 + 2e-9*98^2 = 166.6 * 1.0003720 = 166.662 fF; with no terms, 166.6 fF
test caps-4.8 {a card's value takes its temperature terms where it has them, and none where it has none} -body {
    set card {area 1.65 edge 0.16 const 0.0 perimeter 0.04 tc1 3.6e-6 tc2 2e-9 tnom 27}
    list [format %.4f [caps::card_value $card 10 125]] [format %.4f [caps::card_value $card 10]] \
        [format %.4f [caps::card_value [dict remove $card tc1 tc2 tnom] 10 125]]
} -result {166.6620 166.6000 166.6000}

# NETLIST TEMPLATE
test caps-5.1 {the bit-plate template carries the description's ports} -body {
    set description [config::cell accrue_bitcap_buf]
    set text [deck::fill [util::read_file [accrue::path cells accrue_bitcap_buf.spice]] {plate_side 3} cells/accrue_bitcap_buf.spice]
    measure::check_netlist $description $text cells/accrue_bitcap_buf.spice
    list [dict get $description plate] [regexp {Xplate Y VGND sky130_fd_pr__cap_mim_m3_1 w=3 l=3} $text]
} -result {{class cap_mim_m3_1 target 20e-15} 1}

# WIDTH BIAS
test caps-7.1 {the card bias from the documents' edge term is 25.00 nm} -body {
    format %.8f [caps::card_bias {area 2.000000 edge 0.659991} 0.19]
} -result 0.02500225

test caps-7.2 {a card with no perimeter term and edge 0.6 widens the plate by 0.15 um} -body {
    caps::card_bias {area 2.0 edge 0.6} 0.0
} -result -0.15

test caps-7.3 {discriminants of -1e-12 and +1e-12 inside the spread give the double root} -body {
    lmap discriminant {-1e-12 1e-12} {
        set bias [caps::fit_bias [bias_fit $discriminant]]
        list [dict get $bias status] [dict get $bias d] [dict get $bias perimeter] [expr {[dict get $bias spread] > 1e-12}]
    }
} -result {{double -0.15 0.0 1} {double -0.15 0.0 1}}

test caps-7.4 {just outside the spread the roots split above zero and none exist below} -body {
    set spread [dict get [caps::fit_bias [bias_fit 0.0]] spread]
    set above [caps::fit_bias [bias_fit [expr {1.01 * $spread}]]]
    set below [caps::fit_bias [bias_fit [expr {-1.01 * $spread}]]]
    set inside [caps::fit_bias [bias_fit [expr {0.99 * $spread}]]]
    list [dict get $above status] [expr {abs([dict get $above perimeter] - sqrt(1.01 * $spread) / 4) < 1e-12}] \
        [expr {[dict get $above d] > -0.15}] [dict get $below status] [dict exists $below d] [dict get $inside status]
} -result {distinct 1 1 none 0 double}

# sigma = se * sqrt((4 const)^2 + (2 edge)^2 + (4 area)^2) for equal independent errors
test caps-7.5 {the spread is three standard deviations of the discriminant plus its rounding} -body {
    set bias [caps::fit_bias [bias_fit 0.0 1e-13]]
    set sigma [expr {1e-13 * sqrt((4 * 0.045) ** 2 + 1.2 ** 2 + 8.0 ** 2)}]
    set rounding [expr {4 * 2.220446049250313e-16 * 0.72}]
    list [expr {abs([dict get $bias sigma] / $sigma - 1) < 1e-9}] \
        [expr {abs([dict get $bias spread] - (3 * $sigma + $rounding)) < 1e-18}]
} -result {1 1}

test caps-7.6 {the documents' card gives a bias of 25 nm and cp of 0.19 from the fit alone} -body {
    set bias [caps::fit_bias {area 2.0 edge 0.66 const -0.01775 covariance {{0 0 0} {0 0 0} {0 0 0}}}]
    list [dict get $bias status] [format %.6f [dict get $bias d]] [format %.6f [dict get $bias perimeter]] \
        [format %.4f [dict get $bias discriminant]]
} -result {distinct 0.025000 0.190000 0.5776}

test caps-7.7 {a garbled fit fails the width bias} -body {
    lmap fit {
        {area 2.0 edge 0.6 covariance {{0 0 0} {0 0 0} {0 0 0}}}
        {area 2.0 edge 0.6x const 0.045 covariance {{0 0 0} {0 0 0} {0 0 0}}}
        {area 2.0 edge 0.6 const 0.045 covariance {{0 0} {0 0}}}
        {area 2.0 edge 0.6 const 0.045}
        {area 2.0 edge}
    } {
        catch {caps::fit_bias $fit} message
        set message
    }
} -result {{width bias: the fit has no const} {width bias edge: '0.6x' is not a number} {width bias: the covariance is not a 3 by 3 matrix} {width bias: the fit has no covariance} {width bias: the fit has no area}}

# KIT CARDS
test caps-8.1 {SPICE numbers are read with their scale suffixes} -body {
    list [sky130::spice_number -0.025u m3_dw] [sky130::spice_number 1.0u scale] [sky130::spice_number 2meg f] \
        [sky130::spice_number 2.02E-5 lmax] [catch {sky130::spice_number 1q x} message] $message
} -result {-2.5e-8 1e-6 2000000.0 2.02e-5 1 {x: '1q' has an unknown scale suffix}}

test caps-8.2 {the combined library's parameter form is evaluated with MC_PR_SWITCH at 0 only} -body {
    set text {{1.5e-07+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)}
    set found {corner_factor {text 1} mc_pr_switch {text 0}}
    list [sky130::param_value $text $found sw_cap_mim_dw] \
        [catch {sky130::param_value $text {corner_factor {text 1} mc_pr_switch {text 1}} sw_cap_mim_dw} message] \
        [catch {sky130::param_value {2e-15*sqrt(w)} $found camimc} garbled] $garbled
} -result {1.5e-7 1 1 {camimc: cannot evaluate '2e-15*sqrt(w)'}}

test caps-8.3 {camimc, cpmimc and m3_dw are read from both trees with their files} -body {
    lmap models {combined ngspice} {
        set params [sky130::params tt {camimc cpmimc m3_dw} $models]
        lmap name {camimc cpmimc m3_dw} {
            list [dict get $params $name value] [sky130::relative [dict get $params $name file]]
        }
    }
} -result {{{2e-15 libs.tech/combined/rescap/res_typical__cap_typical__lin.spice} {1.9e-16 libs.tech/combined/rescap/res_typical__cap_typical__lin.spice} {-2.5e-8 libs.tech/combined/continuous/models_resistors.spice}} {{2e-15 libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice} {1.9e-16 libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice} {-2.5e-8 libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice}}}

test caps-8.4 {the MIM cards name their area, perimeter and bias terms} -body {
    list [dict remove [sky130::mim_card tt sky130_fd_pr__cap_mim_m3_1 combined] file line] \
        [dict remove [sky130::mim_card tt sky130_fd_pr__cap_mim_m3_2 ngspice] file line]
} -result {{area sw_cap_mim_ca perimeter {} bias sw_cap_mim_dw} {area camimc perimeter cpmimc bias {m4_dw tol_m4}}}

test caps-8.5 {the 30 um plate from the card formula is 1819.78225 fF on the documents' card and 1818.045 fF on the combined one} -body {
    set ngspice [sky130::card cap_mim_m3_1 $corner ngspice]
    set combined [sky130::card cap_mim_m3_1 $corner]
    list [format %.5f [caps::card_value $ngspice 30]] [format %.3f [caps::card_value $combined 30]] \
        [format %.5f [caps::card_value {area 2.00 edge 0.66 const -0.01775} 30]] \
        [lmap key {area perimeter shift edge const} {format %.6f [dict get $ngspice $key]}] [dict get $combined formula]
} -result {1819.78225 1818.045 1819.78225 {2.000000 0.190000 -0.025000 0.660000 -0.017750} {2·(s + 0.15)²}}

test caps-8.6 {values printed at seven digits give the documents' three-term fit} -body {
    set values [lmap value {2.6422499999999999 206.58224999999942 813.18224999997441} {sky130::printed $value}]
    set fit [caps::fit {1 10 20} $values]
    list [lmap value $values {format %.7g $value}] [format %.6f [dict get $fit area]] [format %.6f [dict get $fit edge]] [format %.6f [dict get $fit const]]
} -result {{2.64225 206.5822 813.1822} 2.000000 0.659991 -0.017742}

test caps-8.7 {the plain words say where the documents' figures do and do not reproduce} -body {
    set reproduced {simulated_30 1819.78225 printed_fit {area 2.0 edge 0.659991 const -0.017742} printed_bias 0.02500225}
    set different {simulated_30 1818.045 printed_fit {area 2.0 edge 0.6 const 0.045} printed_bias 0.04}
    lmap data [list $reproduced $different] {
        set line [lindex [sky130::reproduction_lines [dict create decks [dict create combined [dict create cap_mim_m3_1 $data]]]] 0]
        list [string match "*do not reproduce*" $line] [string match "*40.00 nm of etch bias against 25.00 nm*" $line]
    }
} -result {{0 0} {1 1}}

# KIT WARNING
test caps-9.1 {a deck on the ngspice tree lets the m= warning through, and only that line} -body {
    set deck [dict get [sky130::stage_decks $corner] ladder/cap_mim_m3_1]
    set allowed [dict get $deck allowed]
    set known [catch {run::error_lines "Circuit: deck\nWarning: m=xx on .subckt line will override multiplier m hierarchy!\n" deck.sp $allowed} message]
    set other [catch {run::error_lines "Warning: m=xx on .subckt line will override the model\n" deck.sp $allowed} other_message]
    set bare [catch {run::error_lines "Warning: m=xx on .subckt line will override multiplier m hierarchy!\n" deck.sp}]
    set combined [dict exists [caps::deck cap_mim_m3_1 $corner {1} ladder] allowed]
    list $known $other $other_message $bare $combined
} -result {0 1 {deck.sp: ngspice: Warning: m=xx on .subckt line will override the model (log line 1)} 1 0}

# NGSPICE
# A class's ladder through the stage's own deck and reader, side -> {c fF re_im ratio}
proc ladder {class sides} {
    set deck [caps::deck $class $::corner $sides ladder]
    return [caps::plates_from $class $sides [lindex [run::decks [list $deck]] 0]]
}

# A private cache makes the ladder run in ngspice rather than come back from build/cache.
test caps-6.1 {the real ladder at tt gives 1818.045 fF for the 30 um plate} -setup {
    set cache [file join [accrue::path build] test-caps-cache-[pid]]
    set ::env(ACCRUE_CACHE) $cache
} -body {
    set values [ladder cap_mim_m3_1 [dict get [caps::class cap_mim_m3_1] ladder]]
    list [dict keys $values] [expr {abs([dict get $values 30 c] / 1818.045 - 1) < 1e-4}]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $cache
} -result {{1 2 5 10 20 30} 1}

test caps-6.2 {the nfet gate ladder runs to 20 um with no bin error and 787.8 fF at 10 um} -body {
    set plates [ladder nfet_gate {1 2 5 10 15 20}]
    list [dict keys $plates] [format %.1f [dict get $plates 10 c]] [expr {[dict get $plates 20 re_im] < 1e-3}]
} -result {{1 2 5 10 15 20} 787.8 1}

cleanupTests
