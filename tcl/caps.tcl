namespace eval caps {
    variable plate_limit 1e-3   ;# relative miss allowed on a sized plate
    variable spread_factor 3    ;# standard deviations within which a discriminant counts as zero

    # DEVICE CLASSES
    # Sides are in um and values in fF throughout. The MIM limit is the top of
    # its ladder, so a sized plate never extrapolates the fit. MOS sides are held
    # to the kit's model bins instead. The MOS three-plate solve uses 10, 15 and
    # 20 um, the plates that share the bin of the 1.5 pF gates (L from 8 um).
    variable classes {
        cap_mim_m3_1 {
            device sky130_fd_pr__cap_mim_m3_1
            template cap_ladder
            pins {plate 0}
            bias 0
            max_side 30
            ladder {1 2 5 10 20 30}
            three_plate {1 10 20}
            unseen {3 7.5 25}
        }
        cap_mim_m3_2 {
            device sky130_fd_pr__cap_mim_m3_2
            template cap_ladder
            pins {plate 0}
            bias 0
            max_side 30
            ladder {1 2 5 10 20 30}
            three_plate {1 10 20}
            unseen {3 7.5 25}
        }
        nfet_gate {
            device sky130_fd_pr__nfet_01v8
            template cap_mos
            pins {0 plate 0 0}
            bias 1.8
            binned 1
            ladder {1 2 5 10 15 20}
            three_plate {10 15 20}
            unseen {3 7.5 17}
        }
        pfet_gate {
            device sky130_fd_pr__pfet_01v8
            template cap_mos
            pins {0 plate 0 0}
            bias 0.9
            binned 1
            ladder {1 2 5 10 15 20}
            three_plate {10 15 20}
            unseen {3 7.5 17}
        }
    }

    # Plates that no cell description asks for yet, sized and simulated again (fF)
    variable design_plates {
        {cell cap_mim_m3_2 class cap_mim_m3_2 target 1500 use {sizing check}}
        {cell nfet_gate class nfet_gate target 1500 use {sizing check at 1.8 V}}
    }

    # The documents' printed MIM figures, which our runs are compared against
    variable documents {
        camimc {2.00 %.2f}
        cpmimc {0.19 %.2f}
        m3_dw {-0.025 %.3f}
        ladder {1 2.642250 2 9.302250 5 53.28225 10 206.5822 20 813.1822 30 1819.782}
        fit {area 2.000000 edge 0.659991 const -0.017742}
        bias 0.025002
        predicted_const -0.017751
    }
    variable printed_digits 7   ;# significant digits of ngspice's default print
}

proc caps::class {name} {
    variable classes
    if {![dict exists $classes $name]} {
        error "unknown capacitor class '$name' (known: [join [dict keys $classes] {, }])"
    }
    return [dict get $classes $name]
}

proc caps::class_names {} {
    variable classes
    return [dict keys $classes]
}

proc caps::binned {class} {
    set entry [caps::class $class]
    return [expr {[dict exists $entry binned] && [dict get $entry binned]}]
}

# SIDE CHECK
# MOS sides are checked against the bins of the corner's section (tt where no
# corner is given), because ngspice runs stale values after a bin error.
proc caps::check_sides {class sides {corner {}}} {
    set entry [caps::class $class]
    if {[llength $sides] == 0} {
        error "$class: no sides given"
    }
    foreach side $sides {
        if {![string is double -strict $side]} {
            error "$class: side '$side' is not a number"
        }
        if {$side <= 0} {
            error "$class: side $side um is not positive"
        }
        if {[dict exists $entry max_side] && $side > [dict get $entry max_side]} {
            error "$class: side $side um is past the class limit of [dict get $entry max_side] um"
        }
    }
    if {[caps::binned $class]} {
        set section [expr {[dict size $corner] ? [kit::section $corner] : "tt"}]
        set bins [kit::device_bins $section [dict get $entry device]]
        foreach side $sides {
            caps::check_bins $class $side [dict get $entry device] $bins
        }
    }
    return $sides
}

# A square gate of side s is served where lmin <= s*scale < lmax and likewise for W.
proc caps::check_bins {class side device bins} {
    set scale [dict get $bins scale]
    set size [expr {$side * $scale}]
    foreach bin [dict get $bins bins] {
        if {[dict get $bin lmin] <= $size && $size < [dict get $bin lmax]
            && [dict get $bin wmin] <= $size && $size < [dict get $bin wmax]} {
            return [dict get $bin name]
        }
    }
    set limits [dict create]
    foreach key {lmin lmax wmin wmax} {
        dict set limits $key [lmap bin [dict get $bins bins] {dict get $bin $key}]
    }
    set where "[kit::relative [dict get [lindex [dict get $bins bins] 0] file]]"
    foreach {dimension low high} {length lmin lmax width wmin wmax} {
        set top [tcl::mathfunc::max {*}[dict get $limits $high]]
        set bottom [tcl::mathfunc::min {*}[dict get $limits $low]]
        if {$size >= $top} {
            error "$class: side $side um is past the model bins of $device, whose gate $dimension must stay below [util::fmt [expr {$top / $scale}]] um ($where)"
        }
        if {$size < $bottom} {
            error "$class: side $side um is below the model bins of $device, whose gate $dimension starts at [util::fmt [expr {$bottom / $scale}]] um ($where)"
        }
    }
    error "$class: no model bin of $device serves a $side um square gate ($where)"
}

# PLATE DECKS
proc caps::deck {class corner sides label {models combined}} {
    caps::check_sides $class $sides $corner
    set entry [caps::class $class]
    set fields [dict create class $class device [dict get $entry device] bias [util::fmt [dict get $entry bias]]]
    set label "$class [dict get $corner name] $label"
    if {$models ne "combined"} {
        if {[caps::binned $class]} {
            error "$class: MOS classes run on the combined models only"
        }
        dict set fields models [join [kit::model_lines $corner $models] \n]
        append label " $models"
        # The kit's ngspice tree defines its 16 V and 20 V FETs with m= on the .subckt
        # line, and ngspice in hsa mode warns once per load. Only that line is let through.
        set allowed [list {Warning: m=xx on \.subckt line will override multiplier m hierarchy!}]
    }
    set points {}
    set index 0
    foreach side $sides {
        incr index
        lappend points [dict create label p$index params [list side $side]]
    }
    set deck [deck::make [dict create template [dict get $entry template] corner $corner \
        label $label fields $fields points $points]]
    if {[info exists allowed]} {
        dict set deck allowed $allowed
    }
    return $deck
}

proc caps::plates_from {class sides result} {
    set plates [dict create]
    set index 0
    foreach side $sides {
        incr index
        set farads [util::number [dict get $result p${index}_c] "$class side $side"]
        set ratio [util::number [dict get $result p${index}_re_im] "$class side $side"]
        dict set plates $side [dict create c [expr {$farads * 1e15}] \
            re_im [expr {$ratio == 0 ? 0.0 : $ratio}]]
    }
    return $plates
}

# One session for every side. Returns side -> {c fF re_im ratio}.
proc caps::measure {class corner sides {label ladder} {models combined}} {
    set deck [caps::deck $class $corner $sides $label $models]
    return [caps::plates_from $class $sides [lindex [run::decks [list $deck]] 0]]
}

proc caps::ladder {class corner} {
    set sides [dict get [caps::class $class] ladder]
    set values [dict create]
    dict for {side plate} [caps::measure $class $corner $sides] {
        dict set values $side [dict get $plate c]
    }
    return $values
}

# FIT
# Least squares through Householder QR, which keeps the s^2 column's range
# (1 to 900 on the MIM ladder) from squaring the condition number. Returns the
# coefficients and (R^T R)^-1, which scaled by the residual variance is their covariance.
proc caps::least_squares {rows values} {
    set count [llength $rows]
    set width [llength [lindex $rows 0]]
    for {set j 0} {$j < $width} {incr j} {
        set column($j) [lmap row $rows {lindex $row $j}]
    }
    set b $values

    # triangularise
    for {set k 0} {$k < $width} {incr k} {
        set norm 0.0
        for {set i $k} {$i < $count} {incr i} {
            set norm [expr {$norm + [lindex $column($k) $i] ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        set head [lindex $column($k) $k]
        set alpha [expr {$head >= 0 ? -$norm : $norm}]
        set v [list [expr {$head - $alpha}]]
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            lappend v [lindex $column($k) $i]
        }
        set v_norm 0.0
        foreach x $v {
            set v_norm [expr {$v_norm + $x * $x}]
        }
        if {$v_norm == 0.0} {
            continue
        }
        set targets {}
        for {set j $k} {$j < $width} {incr j} {
            lappend targets column($j)
        }
        foreach name [lappend targets b] {
            set vector [set $name]
            set dot 0.0
            foreach x $v y [lrange $vector $k end] {
                set dot [expr {$dot + $x * $y}]
            }
            set scale [expr {2.0 * $dot / $v_norm}]
            set i $k
            foreach x $v {
                lset vector $i [expr {[lindex $vector $i] - $scale * $x}]
                incr i
            }
            set $name $vector
        }
    }

    # back substitution, refusing a rank-deficient system
    set largest 0.0
    for {set k 0} {$k < $width} {incr k} {
        set largest [expr {max($largest, abs([lindex $column($k) $k]))}]
    }
    set coefficients [lrepeat $width 0.0]
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        set diagonal [lindex $column($k) $k]
        if {abs($diagonal) <= 1e-12 * $largest} {
            error "the fit is rank deficient"
        }
        set sum [lindex $b $k]
        for {set j [expr {$k + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - [lindex $column($j) $k] * [lindex $coefficients $j]}]
        }
        lset coefficients $k [expr {$sum / $diagonal}]
    }

    # (R^T R)^-1 = R^-1 R^-T
    set inverse {}
    for {set k 0} {$k < $width} {incr k} {
        lappend inverse [lrepeat $width 0.0]
    }
    for {set j 0} {$j < $width} {incr j} {
        for {set k $j} {$k >= 0} {incr k -1} {
            set sum [expr {$k == $j ? 1.0 : 0.0}]
            for {set i [expr {$k + 1}]} {$i <= $j} {incr i} {
                set sum [expr {$sum - [lindex $column($i) $k] * [lindex $inverse $i $j]}]
            }
            lset inverse $k $j [expr {$sum / [lindex $column($k) $k]}]
        }
    }
    set factors {}
    foreach row_i $inverse {
        set row {}
        foreach row_j $inverse {
            set sum 0.0
            foreach x $row_i y $row_j {
                set sum [expr {$sum + $x * $y}]
            }
            lappend row $sum
        }
        lappend factors $row
    }
    return [list $coefficients $factors]
}

# C = area*s^2 + edge*s + const. Residuals are measured less fitted, in the
# order of the sides. Standard errors need a spare degree of freedom, so an
# exact three-plate solve carries none.
proc caps::fit {sides values} {
    if {[llength $sides] != [llength $values]} {
        error "fit: [llength $sides] sides against [llength $values] values"
    }
    set labels $sides
    set sides [lmap side $sides {util::number $side "fit side"}]
    set values [lmap value $values {util::number $value "fit value"}]
    set distinct [llength [lsort -unique -real $sides]]
    if {$distinct < 3} {
        error "fit: three terms need at least three distinct sides, got $distinct"
    }
    set rows [lmap side $sides {list [expr {$side * $side}] $side 1.0}]
    lassign [caps::least_squares $rows $values] coefficients factors
    lassign $coefficients area edge const

    set residuals {}
    set squares 0.0
    foreach side $sides value $values {
        set residual [expr {$value - ($area * $side * $side + $edge * $side + $const)}]
        lappend residuals $residual
        set squares [expr {$squares + $residual * $residual}]
    }
    set dof [expr {[llength $sides] - 3}]
    set fit [dict create area $area edge $edge const $const \
        sides $labels values $values residuals $residuals dof $dof]
    if {$dof > 0} {
        set variance [expr {$squares / $dof}]
        dict set fit covariance [lmap row $factors {lmap x $row {expr {$variance * $x}}}]
        foreach term {area edge const} index {0 1 2} {
            dict set fit se_$term [expr {sqrt($variance * [lindex $factors $index $index])}]
        }
    }
    return $fit
}

proc caps::evaluate {fit side} {
    return [expr {[dict get $fit area] * $side * $side + [dict get $fit edge] * $side + [dict get $fit const]}]
}

# SIZING
# The larger root lies on the rising branch of the parabola, which is the plate.
proc caps::size {fit target} {
    set target [util::number $target "size target"]
    set area [dict get $fit area]
    set edge [dict get $fit edge]
    set offset [expr {[dict get $fit const] - $target}]
    if {$area <= 0} {
        error "size: area term [util::fmt $area] is not positive"
    }
    set discriminant [expr {$edge * $edge - 4.0 * $area * $offset}]
    if {$discriminant < 0} {
        error "size: no side gives [util::fmt $target] fF (no real root)"
    }

    # the form that avoids cancelling edge against the root
    set q [expr {-0.5 * ($edge + ($edge >= 0 ? 1 : -1) * sqrt($discriminant))}]
    set roots [list [expr {$q / $area}]]
    if {$q != 0} {
        lappend roots [expr {$offset / $q}]
    }
    set side [tcl::mathfunc::max {*}$roots]
    if {$side <= 0} {
        error "size: no positive side gives [util::fmt $target] fF"
    }
    return $side
}

# WIDTH BIAS
# A card C = area*(s - d)^2 + 4*cp*(s - d) gives edge = 4*cp - 2*area*d, so the bias
# d (um of width lost) follows from the edge term once cp is read from the card.
proc caps::card_bias {fit perimeter} {
    foreach term {area edge} {
        set $term [util::number [caps::fit_term $fit $term] "width bias $term"]
    }
    set perimeter [util::number $perimeter "width bias perimeter density"]
    if {$area <= 0} {
        error "width bias: area term [util::fmt $area] is not positive"
    }
    return [expr {(4.0 * $perimeter - $edge) / (2.0 * $area)}]
}

proc caps::fit_term {fit term} {
    if {[catch {dict exists $fit $term} present] || !$present} {
        error "width bias: the fit has no $term"
    }
    return [dict get $fit $term]
}

# From the fit alone, eliminating cp leaves area*d^2 + edge*d + const = 0, whose
# root with cp = sqrt(discriminant)/4 >= 0 is the bias. On the combined card the
# discriminant is exactly zero, so a discriminant within the spread of its own
# estimate gives the double root -edge/(2*area), and a negative one never reaches sqrt.
proc caps::fit_bias {fit} {
    variable spread_factor
    foreach term {area edge const} {
        set $term [util::number [caps::fit_term $fit $term] "width bias $term"]
    }
    set covariance [caps::fit_term $fit covariance]
    if {[catch {llength $covariance} rows] || $rows != 3
        || [llength [lsort -unique [lmap row $covariance {llength $row}]]] != 1 || [llength [lindex $covariance 0]] != 3} {
        error "width bias: the covariance is not a 3 by 3 matrix"
    }
    set covariance [lmap row $covariance {lmap x $row {util::number $x "width bias covariance"}}]
    if {$area <= 0} {
        error "width bias: area term [util::fmt $area] is not positive"
    }
    set discriminant [expr {$edge * $edge - 4.0 * $area * $const}]

    # First-order propagation through the fit's covariance, gradient of the
    # discriminant against (area, edge, const). The three terms are strongly
    # correlated over one ladder, so their standard errors alone would misstate it.
    # The rounding of the two products is added, because on an exact card the
    # standard errors come from print rounding alone.
    set gradient [list [expr {-4.0 * $const}] [expr {2.0 * $edge}] [expr {-4.0 * $area}]]
    set variance 0.0
    foreach g_i $gradient row $covariance {
        foreach g_j $gradient x $row {
            set variance [expr {$variance + $g_i * $x * $g_j}]
        }
    }
    set sigma [expr {sqrt(max(0.0, $variance))}]
    set rounding [expr {4 * 2.220446049250313e-16 * ($edge * $edge + abs(4.0 * $area * $const))}]
    set spread [expr {$spread_factor * $sigma + $rounding}]

    set result [dict create discriminant $discriminant sigma $sigma spread $spread]
    if {abs($discriminant) <= $spread} {
        return [dict merge $result [dict create status double \
            d [expr {-$edge / (2.0 * $area)}] perimeter 0.0]]
    }
    if {$discriminant < 0} {
        return [dict merge $result [dict create status none]]
    }
    set root [expr {sqrt($discriminant)}]
    return [dict merge $result [dict create status distinct \
        d [expr {(-$edge + $root) / (2.0 * $area)}] perimeter [expr {$root / 4.0}]]]
}

# MIM CARDS
# The card that a MIM class loads from a model deck, with its densities in fF/um^2
# and fF/um and its width shift in um (wc = s + shift).
proc caps::card {class corner models} {
    set entry [caps::class $class]
    set section [kit::section $corner]
    set card [kit::mim_card $section [dict get $entry device] $models]
    set names [concat [dict get $card area] [dict get $card perimeter] [dict get $card bias]]
    set params [kit::params $section [lsearch -all -inline -not $names ""] $models]
    set shift 0.0
    foreach name [dict get $card bias] {
        set shift [expr {$shift + [dict get $params $name value] * 1e6}]
    }
    set perimeter [dict get $card perimeter]
    return [dict create file [kit::relative [dict get $card file]] line [dict get $card line] \
        area_name [dict get $card area] area [expr {[dict get $params [dict get $card area] value] * 1e15}] \
        perimeter_name $perimeter \
        perimeter [expr {$perimeter eq "" ? 0.0 : [dict get $params $perimeter value] * 1e15}] \
        bias_names [dict get $card bias] shift $shift \
        params [dict map {name record} $params {
            dict create value [dict get $record value] text [dict get $record text] \
                file [kit::relative [dict get $record file]] line [dict get $record line]
        }]]
}

# C of a square plate from the card's own formula
proc caps::card_value {card side} {
    set width [expr {$side + [dict get $card shift]}]
    return [expr {[dict get $card area] * $width * $width + 4.0 * [dict get $card perimeter] * $width}]
}

# A value as ngspice prints it by default (seven significant digits, in farads)
proc caps::printed {value} {
    variable printed_digits
    return [expr {[format %.*e [expr {$printed_digits - 1}] [expr {$value * 1e-15}]] * 1e15}]
}

# DOCUMENTS' FIGURES
# Card values on both trees, the 30 um plate from the card's formula and by simulation, the
# three-plate fit at the documents' printed precision and the width bias.
proc caps::documents {corner decks} {
    set section [kit::section $corner]
    set result [dict create params {} decks {}]
    foreach models [dict keys $decks] {
        dict set result params $models [dict map {name record} [kit::params $section {camimc cpmimc m3_dw} $models] {
            dict create value [dict get $record value] text [dict get $record text] \
                file [kit::relative [dict get $record file]] line [dict get $record line]
        }]
        set cpmimc [expr {[dict get $result params $models cpmimc value] * 1e15}]
        set width [expr {30 + [dict get $result params $models m3_dw value] * 1e6}]
        set camimc [expr {[dict get $result params $models camimc value] * 1e15}]
        dict set result arithmetic_30 $models [expr {$camimc * $width * $width + 4.0 * $cpmimc * $width}]
        dict for {class data} [dict get $decks $models] {
            set card [caps::card $class $corner $models]
            set ladder [dict get $data ladder]
            set three [dict get [caps::class $class] three_plate]
            set printed [caps::fit $three [lmap side $three {caps::printed [dict get $ladder $side c]}]]
            set bias [caps::card_bias $printed $cpmimc]
            dict set result decks $models $class [dict create \
                ladder $ladder \
                card $card \
                hand_30 [caps::card_value $card 30] \
                simulated_30 [dict get $ladder 30 c] \
                printed_fit $printed \
                printed_bias $bias \
                predicted_const [expr {[dict get $printed area] * $bias * $bias - 4.0 * $cpmimc * $bias}] \
                width_bias [caps::width_bias [dict get $data fit] $card $cpmimc]]
        }
    }
    return $result
}

proc caps::width_bias {fit card cpmimc} {
    set record [dict create card [caps::card_bias $fit [dict get $card perimeter]] \
        cpmimc [caps::card_bias $fit $cpmimc] card_shift [expr {-[dict get $card shift]}]]
    return [dict merge $record [dict create fit [caps::fit_bias $fit]]]
}

# PLATE CHECK
proc caps::plate_error {measured target} {
    return [expr {($measured - $target) / double($target)}]
}

proc caps::plate_passes {error} {
    variable plate_limit
    return [expr {abs($error) <= $plate_limit}]
}

proc caps::plate_message {plate} {
    variable plate_limit
    return [format "%s: %.6f fF against %.6f fF (%+.4f %%), past the %s %% limit" \
        [dict get $plate cell] [dict get $plate measured] [dict get $plate target] \
        [expr {100 * [dict get $plate error]}] [util::fmt [expr {100 * $plate_limit}]]]
}

# BUILD
proc caps::plated_cells {} {
    set interpreter [interp create -safe]
    try {
        interp eval $interpreter [util::read_file [accrue::path cells library.tcl]]
        set names [interp eval $interpreter {set cells}]
    } on error message {
        error "cells/library.tcl: $message"
    } finally {
        interp delete $interpreter
    }
    set cells {}
    foreach name $names {
        set description [config::cell $name]
        if {[dict exists $description plate]} {
            lappend cells $description
        }
    }
    return $cells
}

proc caps::energy {capacitance vdd} {
    return [expr {$capacitance * $vdd * $vdd}]
}

proc caps::results_path {corner_name} {
    return [accrue::path build caps $corner_name.txt]
}

proc caps::write_netlist {description side corner_name} {
    set cell [dict get $description name]
    set template_path cells/$cell.spice
    set template [util::read_file [accrue::path $template_path]]
    if {[string first "{plate_side}" $template] < 0} {
        error "$template_path has no {plate_side} field"
    }
    set plate [dict get $description plate]
    set header [list \
        "* generated by bin/accrue caps from $template_path" \
        "* [dict get $plate class] plate side $side um for [util::fmt [expr {[dict get $plate target] * 1e15}]] fF at $corner_name"]
    set body [deck::fill $template [dict create plate_side $side] $template_path]
    set path [accrue::path build cells $cell.spice]
    util::write_file $path "[join $header \n]\n[string trimleft $body \n]"
    return $path
}

proc caps::requested_plates {cells} {
    variable design_plates
    set plates {}
    foreach description $cells {
        set class [dict get $description plate class]
        set use {sized netlist}
        if {[caps::binned $class]} {
            append use " at [util::fmt [dict get [caps::class $class] bias]] V"
        }
        lappend plates [dict create cell [dict get $description name] class $class \
            target [expr {[dict get $description plate target] * 1e15}] use $use description $description]
    }
    return [concat $plates $design_plates]
}

# Ladders of every class on the combined models and of the MIM classes on the
# documents' deck, fits, sizing and the playback of each fit. A plate that misses
# its target is recorded, not raised, so that 'accrue check caps' reports it.
proc caps::build {corner} {
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set cells [caps::plated_cells]
    set documents_deck ngspice
    set mim_classes [lsearch -all -inline [caps::class_names] cap_mim_*]

    # ladders, all in one pool
    set jobs {}
    set decks {}
    foreach class [caps::class_names] {
        lappend jobs [list combined $class]
        lappend decks [caps::deck $class $corner [dict get [caps::class $class] ladder] ladder]
    }
    foreach class $mim_classes {
        lappend jobs [list $documents_deck $class]
        lappend decks [caps::deck $class $corner [dict get [caps::class $class] ladder] ladder $documents_deck]
    }
    set ladders [dict create]
    foreach job $jobs output [run::decks $decks] {
        lassign $job models class
        set entry [caps::class $class]
        set sides [dict get $entry ladder]
        set ladder [caps::plates_from $class $sides $output]
        set three_sides [dict get $entry three_plate]
        dict set ladders $models $class [dict create models $models ladder $ladder \
            fit [caps::fit $sides [lmap side $sides {dict get $ladder $side c}]] \
            three_plate [caps::fit $three_sides [lmap side $three_sides {dict get $ladder $side c}]]]
    }
    set classes [dict get $ladders combined]

    # sizing
    set plates {}
    set sized [dict create]
    foreach request [caps::requested_plates $cells] {
        set class [dict get $request class]
        set record [dict remove $request description]
        try {
            set side [util::fmt [caps::size [dict get $classes $class fit] [dict get $request target]]]
            caps::check_sides $class [list $side] $corner
            dict set record side $side
            dict lappend sized $class [llength $plates]
        } on error message {
            dict set record message "[dict get $request cell]: $message"
            dict set record pass 0
        }
        lappend plates $record
    }

    # sized plates and playback, in one pool
    set decks {}
    set plate_classes [dict keys $sized]
    foreach class $plate_classes {
        set sides [lmap index [dict get $sized $class] {dict get [lindex $plates $index] side}]
        lappend decks [caps::deck $class $corner $sides plates]
    }
    set fits [dict map {class data} $classes {dict get $data fit}]
    set playback_decks [playback::decks $corner $fits]
    set outputs [run::decks [concat $decks $playback_decks]]
    foreach class $plate_classes output [lrange $outputs 0 [llength $decks]-1] {
        set indices [dict get $sized $class]
        set sides [lmap index $indices {dict get [lindex $plates $index] side}]
        set measured [caps::plates_from $class $sides $output]
        foreach index $indices {
            set record [lindex $plates $index]
            set plate [dict get $measured [dict get $record side]]
            set error [caps::plate_error [dict get $plate c] [dict get $record target]]
            dict set record measured [dict get $plate c]
            dict set record re_im [dict get $plate re_im]
            dict set record error $error
            dict set record pass [caps::plate_passes $error]
            if {![dict get $record pass]} {
                dict set record message [caps::plate_message $record]
            }
            lset plates $index $record
        }
    }
    set playback [playback::collect $corner $fits [lrange $outputs [llength $decks] end]]
    util::write_file [playback::results_path $corner_name] $playback\n

    # netlists of the cells' plates
    set netlists {}
    foreach request [caps::requested_plates $cells] record $plates {
        if {[dict exists $request description] && [dict exists $record measured]} {
            lappend netlists [caps::write_netlist [dict get $request description] [dict get $record side] $corner_name]
        }
    }

    set documents [caps::documents $corner [dict map {models data} $ladders {
        dict filter $data key {*}$mim_classes
    }]]
    set result [dict create corner $corner_name vdd $vdd classes $classes plates $plates \
        netlists $netlists documents $documents]
    util::write_file [caps::results_path $corner_name] $result\n
    return $result
}

# REPORT
# extra is a list of markdown lines holding other modules' own sections (C-V and
# hold plates), placed after the fit playback.
proc caps::write_report {result {extra {}}} {
    set corner_name [dict get $result corner]
    set vdd [dict get $result vdd]
    set micro \u00b5
    set lines [list "# Capacitor stage at $corner_name" ""]
    lappend lines "This report was written by `bin/accrue caps` on [util::commit]." \
        "Every value comes from our own [deck::ngspice_version] runs. The ladders, fits, sized plates and playback use the combined sky130 models (`libs.tech/combined/sky130.lib.spice`), which signoff and our Liberty use, and the MIM ladders are run again on `libs.tech/ngspice/sky130.lib.spice` for the documents' figures." \
        "Each device is a square of side s on a 1 V AC source at 1 MHz above its DC bias, and C = |I|/(2\u03c0f)." \
        "Re(I)/Im(I) is printed beside each value because |I| equals 2\u03c0fC only while the device has no loss." ""

    lappend lines "## Device classes" "" \
        "| class | device | driven terminal | other terminal | DC bias (V) | ladder (${micro}m) | three-plate solve (${micro}m) | playback (${micro}m) |" \
        "|---|---|---|---|---:|---|---|---|"
    foreach class [dict keys [dict get $result classes]] {
        set entry [caps::class $class]
        set other [expr {[caps::binned $class] ? "source, drain and [expr {$class eq {pfet_gate} ? {n-well} : {body}}]" : "bottom plate (c1)"}]
        set driven [expr {[caps::binned $class] ? "gate" : "top plate (c0)"}]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s |" $class [dict get $entry device] $driven $other \
            [util::fmt [dict get $entry bias]] [join [dict get $entry ladder] {, }] \
            [join [dict get $entry three_plate] {, }] [join [dict get $entry unseen] {, }]]
    }
    lappend lines "" "The MOS sides stay inside the kit's model bins, which are read from the corner's model files before any deck is written. The MOS three-plate solve uses 10, 15 and 20 ${micro}m because these plates share one model bin (L from 8 to 20.2 ${micro}m), the bin of the 1.5 pF gates. The MIM solve uses 1, 10 and 20 ${micro}m, the plates of \"Lab 02: How big is a picofarad?\", Part 2." ""

    dict for {class data} [dict get $result classes] {
        lappend lines {*}[caps::class_lines $class $data]
    }

    lappend lines {*}[caps::plate_lines $result]
    lappend lines {*}[caps::bias_lines [dict get $result documents]]
    lappend lines {*}[caps::document_lines [dict get $result documents]]

    # playback
    set playback_path [playback::results_path $corner_name]
    set misses [lmap plate [dict get $result plates] {
        if {[dict get $plate pass]} continue
        dict get $plate message
    }]
    if {[file exists $playback_path]} {
        set playback [playback::read $playback_path]
        lappend lines {*}[playback::report_lines $playback]
        lappend misses {*}[playback::misses $playback]
    } else {
        lappend lines "## Fit playback" "" "No playback results were found at `build/caps/$corner_name.playback.txt`." ""
        lappend misses "the fit playback did not run"
    }

    lappend lines {*}$extra
    lappend lines "## Misses" ""
    if {[llength $misses]} {
        foreach message $misses {
            lappend lines "- $message"
        }
    } else {
        lappend lines "Every sized plate and every playback point is within its limit."
    }
    lappend lines ""
    return [util::write_file [accrue::path reports caps.md] [join $lines \n]]
}

proc caps::class_lines {class data} {
    set micro \u00b5
    set fit [dict get $data fit]
    set three [dict get $data three_plate]
    set lines [list "## $class ladder" "" \
        "| side (${micro}m) | C (fF) | Re(I)/Im(I) | fit (fF) | residual (fF) |" \
        "|---:|---:|---:|---:|---:|"]
    foreach side [dict get $fit sides] residual [dict get $fit residuals] {
        set plate [dict get $data ladder $side]
        lappend lines [format "| %s | %.6f | %.2e | %.6f | %+.2e |" $side [dict get $plate c] \
            [dict get $plate re_im] [caps::evaluate $fit $side] $residual]
    }
    lappend lines "" "The residual is the measured value less the least-squares fit." "" \
        "## $class fit" "" \
        "C = area\u00b7s\u00b2 + edge\u00b7s + const is fitted by least squares over the [llength [dict get $fit sides]] plates, and the three-plate solve through the [join [lrange [dict get $three sides] 0 end-1] {, }] and [lindex [dict get $three sides] end] ${micro}m plates is printed beside it." "" \
        "| term | least squares | standard error | three-plate solve |" \
        "|---|---:|---:|---:|"
    foreach term {area edge const} unit [list "fF/${micro}m\u00b2" "fF/${micro}m" fF] {
        lappend lines [format "| %s (%s) | %.6f | %.2e | %.6f |" $term $unit \
            [dict get $fit $term] [dict get $fit se_$term] [dict get $three $term]]
    }
    lappend lines ""
    return $lines
}

proc caps::plate_lines {result} {
    variable plate_limit
    set micro \u00b5
    set vdd [dict get $result vdd]
    set lines [list "## Sized plates" "" \
        "Each plate is sized by inverting the least-squares fit of its class (positive root) and simulated again. It must land within [util::fmt [expr {100 * $plate_limit}]] % of its target. The energy is C\u00b7VDD\u00b2 at [util::fmt $vdd] V." "" \
        "| plate | use | class | target (fF) | side (${micro}m) | simulated (fF) | Re(I)/Im(I) | error | C\u00b7VDD\u00b2 (fJ) | energy change (fJ) | result |" \
        "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|"]
    foreach plate [dict get $result plates] {
        set target [dict get $plate target]
        if {![dict exists $plate measured]} {
            lappend lines [format "| %s | %s | %s | %.6f | | | | | %.4f | | not sized |" [dict get $plate cell] \
                [dict get $plate use] [dict get $plate class] $target [caps::energy $target $vdd]]
            continue
        }
        set measured [dict get $plate measured]
        set change [expr {[caps::energy $measured $vdd] - [caps::energy $target $vdd]}]
        lappend lines [format "| %s | %s | %s | %.6f | %s | %.6f | %.2e | %+.3g %% | %.4f | %+.3g | %s |" \
            [dict get $plate cell] [dict get $plate use] [dict get $plate class] $target [dict get $plate side] \
            $measured [dict get $plate re_im] [expr {100 * [dict get $plate error]}] \
            [caps::energy $measured $vdd] $change [expr {[dict get $plate pass] ? "pass" : "miss"}]]
    }
    lappend lines ""
    return $lines
}

proc caps::bias_lines {documents} {
    variable spread_factor
    set lines [list "## Width bias" "" \
        "The edge term of a MIM fit gives the width d that the card takes off the drawn side s (the card computes with s \u2212 d), d = (4\u00b7cp \u2212 edge)/(2\u00b7area), with cp the perimeter density of the card that the device loads. This is the reported figure. The second estimate uses the fit alone: area\u00b7d\u00b2 + edge\u00b7d + const = 0. Where its discriminant lies within $spread_factor standard deviations of zero (propagated from the fit's covariance), the double root \u2212edge/(2\u00b7area) is given." "" \
        "| deck | class | cp of the card | d from cp (nm) | d from cpmimc (nm) | discriminant | spread | d from the fit alone (nm) | card's own bias (nm) |" \
        "|---|---|---|---:|---:|---:|---:|---:|---:|"]
    dict for {models classes} [dict get $documents decks] {
        dict for {class data} $classes {
            set card [dict get $data card]
            set bias [dict get $data width_bias]
            set fit [dict get $bias fit]
            set cp [expr {[dict get $card perimeter_name] eq "" ? "none (0)" : "[dict get $card perimeter_name] = [util::fmt [dict get $card perimeter]] fF/\u00b5m"}]
            switch -- [dict get $fit status] {
                double { set alone [format "%.3f (double root)" [expr {1000 * [dict get $fit d]}]] }
                distinct { set alone [format "%.3f" [expr {1000 * [dict get $fit d]}]] }
                default { set alone "no real root" }
            }
            lappend lines [format "| %s | %s | %s | %.3f | %.3f | %.3e | %.1e | %s | %.3f (%s) |" $models $class $cp \
                [expr {1000 * [dict get $bias card]}] [expr {1000 * [dict get $bias cpmimc]}] \
                [dict get $fit discriminant] [dict get $fit spread] $alone \
                [expr {1000 * [dict get $bias card_shift]}] [join [dict get $card bias_names] { + }]]
        }
    }
    lappend lines "" \
        "A positive d narrows the plate. The combined card has no perimeter term and widens the side by sw_cap_mim_dw (0.15 \u00b5m), so its edge term is 4\u00b7area\u00b70.15 \u00b5m with nothing of cpmimc in it. Read with cpmimc as the documents read it, that edge term gives a bias that no parameter of the combined card holds. The m3_2 card of the ngspice tree takes its perimeter density from cpmimc too, and its width bias from m4_dw and tol_m4." ""
    return $lines
}

proc caps::document_lines {result} {
    variable documents
    set micro \u00b5
    set models_list [dict keys [dict get $result decks]]
    set lines [list "## The documents' MIM figures" "" \
        "\"Capacitors on a chip\" (The MIM arithmetic) and \"Lab 02: How big is a picofarad?\" (Parts 1 and 2) print MIM figures made with `libs.tech/ngspice/sky130.lib.spice`, section tt. They are recomputed here on that deck and on the combined deck, which signoff and our Liberty use." "" \
        "### Card values" "" \
        "| parameter | documents | [join [lmap models $models_list {set models}] { | }] |" \
        "|---|---:|[join [lmap models $models_list {set - ---:}] |]|"]
    foreach name {camimc cpmimc m3_dw} unit [list "fF/${micro}m\u00b2" "fF/${micro}m" "${micro}m"] factor {1e15 1e15 1e6} {
        lassign [dict get $documents $name] expected format
        set cells {}
        foreach models $models_list {
            set record [dict get $result params $models $name]
            lappend cells "[format $format [expr {[dict get $record value] * $factor}]] (`[dict get $record file]`, line [dict get $record line])"
        }
        lappend lines "| $name ($unit) | $expected | [join $cells { | }] |"
    }
    lappend lines "" "The documents' values come from \"Capacitors on a chip\", The MIM arithmetic. Both trees hold the same three values." "" \
        "### Cards the MIM devices load" "" \
        "| deck | class | card | C of a square of side s (fF) |" "|---|---|---|---|"
    dict for {models classes} [dict get $result decks] {
        dict for {class data} $classes {
            set card [dict get $data card]
            set width "s [expr {[dict get $card shift] < 0 ? "\u2212" : "+"}] [util::fmt [expr {abs([dict get $card shift])}]]"
            set formula "[util::fmt [dict get $card area]]\u00b7($width)\u00b2"
            if {[dict get $card perimeter] != 0} {
                append formula " + 4\u00b7[util::fmt [dict get $card perimeter]]\u00b7($width)"
            }
            set names "[dict get $card area_name][expr {[dict get $card perimeter_name] eq "" ? "" : ", [dict get $card perimeter_name]"}], [join [dict get $card bias_names] {, }]"
            lappend lines "| $models | $class | `[dict get $card file]`, line [dict get $card line] ($names) | $formula |"
        }
    }

    lappend lines "" "### MIM ladder on both decks" "" \
        "| side (${micro}m) | documents (fF) | [join [lmap models $models_list {format "%s (fF)" $models}] { | }] | [join [lmap models $models_list {format "%s at 7 digits" $models}] { | }] |" \
        "|---:|---:|[join [lmap models $models_list {set - ---:}] |]|[join [lmap models $models_list {set - ---}] |]|"
    dict for {side expected} [dict get $documents ladder] {
        set values [lmap models $models_list {format %.6f [dict get $result decks $models cap_mim_m3_1 ladder $side c]}]
        set matches [lmap models $models_list {
            set printed [caps::printed [dict get $result decks $models cap_mim_m3_1 ladder $side c]]
            expr {abs($printed - $expected) <= 1e-9 * $expected ? "matches" : "differs"}
        }]
        lappend lines "| $side | $expected | [join $values { | }] | [join $matches { | }] |"
    }
    lappend lines "" "The documents' ladder is block A of \"Lab 02: How big is a picofarad?\", Part 1 (1 to 20 ${micro}m), and the 30 ${micro}m plate of \"Capacitors on a chip\", The MIM arithmetic. Each of our values is rounded to seven significant digits, as ngspice prints by default, before it is compared." ""
    lappend lines "### Figures" "" \
        "| figure | documents | [join [lmap models $models_list {format "%s, cap_mim_m3_1" $models}] { | }] |" \
        "|---|---:|[join [lmap models $models_list {set - ---:}] |]|"
    set rows {}
    lappend rows [list "30 \u00d7 30 ${micro}m plate by the documents' arithmetic from camimc, cpmimc and m3_dw (fF)" [format %.3f [dict get $documents ladder 30]] {} %.3f]
    lappend rows [list "30 \u00d7 30 ${micro}m plate from the card's formula (fF)" [format %.3f [dict get $documents ladder 30]] hand_30 %.3f]
    lappend rows [list "30 \u00d7 30 ${micro}m plate simulated (fF)" [format %.3f [dict get $documents ladder 30]] simulated_30 %.3f]
    foreach term {area edge const} {
        lappend rows [list "three-term fit, $term (1, 10 and 20 ${micro}m at 7 digits)" [format %.6f [dict get $documents fit $term]] [list printed_fit $term] %.6f]
    }
    lappend rows [list "etch bias from the edge term with cpmimc (nm)" [format %.2f [expr {1000 * [dict get $documents bias]}]] printed_bias %.2f 1000]
    lappend rows [list "constant term that the bias predicts (fF)" [format %.6f [dict get $documents predicted_const]] predicted_const %.6f]
    foreach row $rows {
        lassign $row label expected key format scale
        if {$scale eq ""} {
            set scale 1
        }
        set cells [lmap models $models_list {
            if {$key eq ""} {
                format $format [dict get $result arithmetic_30 $models]
            } else {
                format $format [expr {$scale * [dict get $result decks $models cap_mim_m3_1 {*}$key]}]
            }
        }]
        lappend lines "| $label | $expected | [join $cells { | }] |"
    }
    lappend lines "" "The 30 ${micro}m plate is printed in \"Capacitors on a chip\", The MIM arithmetic, and the fit, the etch bias and the predicted constant in \"Lab 02: How big is a picofarad?\", Part 2. The documents' fit is the three-plate solve through values printed at seven significant digits, so the same rounding is applied here." ""
    lappend lines {*}[caps::reproduction_lines $result]
    return $lines
}

# Plain words for each figure that does or does not reproduce
proc caps::reproduction_lines {result} {
    variable documents
    set lines {}
    dict for {models classes} [dict get $result decks] {
        set data [dict get $classes cap_mim_m3_1]
        set fit [dict get $data printed_fit]
        set plate_matches [expr {[format %.3f [dict get $data simulated_30]] eq [format %.3f [dict get $documents ladder 30]]}]
        set fit_matches 1
        foreach term {area edge const} {
            if {[format %.6f [dict get $fit $term]] ne [format %.6f [dict get $documents fit $term]]} {
                set fit_matches 0
            }
        }
        if {$plate_matches && $fit_matches} {
            lappend lines "- On the $models deck the 30 \u00b5m plate and the three-term fit reproduce the documents' figures to every printed digit."
        } else {
            lappend lines [format "- On the %s deck the documents' figures do not reproduce. The 30 \u00b5m plate is %.3f fF against %.3f fF, the three-term fit is %.6f, %.6f, %.6f against %.6f, %.6f, %.6f, and the edge term read with cpmimc gives %.2f nm of etch bias against %.2f nm." \
                $models [dict get $data simulated_30] [dict get $documents ladder 30] \
                [dict get $fit area] [dict get $fit edge] [dict get $fit const] \
                [dict get $documents fit area] [dict get $documents fit edge] [dict get $documents fit const] \
                [expr {1000 * [dict get $data printed_bias]}] [expr {1000 * [dict get $documents bias]}]]
        }
    }
    lappend lines ""
    return $lines
}

# CHECK
proc caps::check {corner {path ""} {playback_path ""}} {
    variable plate_limit
    set corner_name [dict get $corner name]
    if {$path eq ""} {
        set path [caps::results_path $corner_name]
    }
    if {![file exists $path]} {
        error "no capacitor results $path: run 'accrue caps' first"
    }
    set result [string trim [util::read_file $path]]
    if {[catch {dict size $result}] || ![dict exists $result plates] || ![dict exists $result vdd]} {
        error "$path: garbled capacitor results"
    }
    set vdd [dict get $result vdd]
    set misses {}
    foreach plate [dict get $result plates] {
        set cell [dict get $plate cell]
        set target [dict get $plate target]
        if {![dict exists $plate measured]} {
            puts [format "%-24s target %10.6f fF  not sized" $cell $target]
            lappend misses [dict get $plate message]
            continue
        }
        set measured [dict get $plate measured]
        set error [caps::plate_error $measured $target]
        set change [expr {[caps::energy $measured $vdd] - [caps::energy $target $vdd]}]
        set passes [caps::plate_passes $error]
        puts [format "%-24s target %10.6f fF  measured %10.6f fF  error %+.3g %%  energy change %+.3g fJ  %s" \
            $cell $target $measured [expr {100 * $error}] $change [expr {$passes ? "pass" : "MISS"}]]
        if {!$passes} {
            lappend misses [format "%s misses %.6f fF by %+.4f %%" $cell $target [expr {100 * $error}]]
        }
    }

    if {$playback_path eq ""} {
        set playback_path [playback::results_path $corner_name]
    }
    set judged [playback::judge $playback_path]
    foreach line [dict get $judged lines] {
        puts $line
    }
    set verdict [config::judge_misses miss:caps:playback: [dict get $judged misses]]
    foreach line [dict get $verdict listed] {
        puts "listed miss: $line"
    }
    lappend misses {*}[dict get $verdict failures]
    flush stdout
    if {[llength $misses]} {
        error "capacitor check at $corner_name: [join $misses {; }] (limit [util::fmt [expr {100 * $plate_limit}]] %)"
    }
    return [expr {[llength [dict get $result plates]] + [dict get $judged count]}]
}

namespace eval playback {
    variable limit 1e-3   ;# relative miss allowed between the played fit and the device
}

# FIT PLAYBACK
# Each class's fit is played back as an ideal capacitor beside the device at sides
# that the fit never saw, in one session, by the same AC method.
proc playback::results_path {corner_name} {
    return [accrue::path build caps $corner_name.playback.txt]
}

proc playback::deck {class corner fit} {
    set entry [caps::class $class]
    set sides [dict get $entry unseen]
    caps::check_sides $class $sides $corner
    foreach side $sides {
        if {$side in [dict get $fit sides]} {
            error "$class: playback side $side um was one of the fitted sides"
        }
    }
    set points {}
    set index 0
    foreach side $sides {
        incr index
        lappend points [dict create label p$index params [list side $side]]
    }
    set fields [dict create class $class device [dict get $entry device] pins [dict get $entry pins] \
        bias [util::fmt [dict get $entry bias]]]
    foreach term {area edge const} {
        dict set fields $term [format %.17g [util::number [dict get $fit $term] "$class fit $term"]]
    }
    return [deck::make [dict create template cap_playback corner $corner \
        label "$class [dict get $corner name] playback" fields $fields points $points]]
}

proc playback::decks {corner fits} {
    return [lmap class [dict keys $fits] {playback::deck $class $corner [dict get $fits $class]}]
}

proc playback::relative_error {played device} {
    return [expr {($played - $device) / double($device)}]
}

proc playback::passes {error} {
    variable limit
    return [expr {abs($error) <= $limit}]
}

# The point with the largest miss, the first one where two are equal
proc playback::worst {points} {
    set worst {}
    foreach point $points {
        if {$worst eq "" || abs([dict get $point error]) > abs([dict get $worst error])} {
            set worst $point
        }
    }
    return $worst
}

proc playback::collect {corner fits outputs} {
    variable limit
    set classes [dict create]
    foreach class [dict keys $fits] output $outputs {
        set fit [dict get $fits $class]
        set points {}
        set index 0
        foreach side [dict get [caps::class $class] unseen] {
            incr index
            set context "$class playback side $side"
            set device [expr {[util::number [dict get $output p${index}_device_c] $context] * 1e15}]
            set played [expr {[util::number [dict get $output p${index}_fit_c] $context] * 1e15}]
            set ratio [util::number [dict get $output p${index}_device_re_im] $context]
            set ratio [expr {$ratio == 0 ? 0.0 : $ratio}]
            set error [playback::relative_error $played $device]
            lappend points [dict create class $class side $side device $device device_re_im $ratio \
                played $played evaluated [caps::evaluate $fit $side] error $error pass [playback::passes $error]]
        }
        dict set classes $class [dict create area [dict get $fit area] edge [dict get $fit edge] \
            const [dict get $fit const] points $points]
    }
    return [dict create corner [dict get $corner name] limit $limit classes $classes]
}

# Runs the playback on its own from the fits that 'accrue caps' wrote.
proc playback::build {corner} {
    set path [caps::results_path [dict get $corner name]]
    if {![file exists $path]} {
        error "no capacitor results $path: run 'accrue caps' first"
    }
    set result [string trim [util::read_file $path]]
    if {[catch {dict get $result classes} classes]} {
        error "$path: garbled capacitor results"
    }
    set fits [dict map {class data} $classes {dict get $data fit}]
    set playback [playback::collect $corner $fits [run::decks [playback::decks $corner $fits]]]
    util::write_file [playback::results_path [dict get $corner name]] $playback\n
    return $playback
}

proc playback::read {path} {
    if {![file exists $path]} {
        error "no playback results $path: run 'accrue caps' first"
    }
    set result [string trim [util::read_file $path]]
    if {[catch {dict get $result classes} classes] || [catch {dict size $classes}] || [dict size $classes] == 0} {
        error "$path: garbled playback results"
    }
    dict for {class data} $classes {
        if {[catch {dict get $data points} points] || [llength $points] == 0} {
            error "$path: garbled playback results for $class"
        }
        foreach point $points {
            foreach key {side device played} {
                if {[catch {dict get $point $key} value] || ![util::is_number $value]} {
                    error "$path: garbled playback point of $class (no number for $key)"
                }
            }
        }
    }
    return $result
}

# Every point judged again from its two values, so an edited error field cannot pass.
proc playback::judge {path} {
    set result [playback::read $path]
    set lines {}
    set misses {}
    set count 0
    dict for {class data} [dict get $result classes] {
        foreach point [dict get $data points] {
            incr count
            set error [playback::relative_error [dict get $point played] [dict get $point device]]
            set passes [playback::passes $error]
            lappend lines [format "%-24s side %5s um  device %12.6f fF  fit %12.6f fF  error %+.3g %%  %s" \
                "$class playback" [dict get $point side] [dict get $point device] [dict get $point played] \
                [expr {100 * $error}] [expr {$passes ? "pass" : "MISS"}]]
            if {!$passes} {
                dict set misses $class/[dict get $point side]um [format "%s fit misses the device at %s um by %+.4f %%" \
                    $class [dict get $point side] [expr {100 * $error}]]
            }
        }
    }
    return [dict create lines $lines misses $misses count $count]
}

proc playback::misses {result} {
    set misses {}
    dict for {class data} [dict get $result classes] {
        foreach point [dict get $data points] {
            if {![playback::passes [dict get $point error]]} {
                lappend misses [format "%s fit misses the device at %s um by %+.4f %%" \
                    $class [dict get $point side] [expr {100 * [dict get $point error]}]]
            }
        }
    }
    return $misses
}

proc playback::check {corner {path ""}} {
    variable limit
    if {$path eq ""} {
        set path [playback::results_path [dict get $corner name]]
    }
    set judged [playback::judge $path]
    foreach line [dict get $judged lines] {
        puts $line
    }
    set verdict [config::judge_misses miss:caps:playback: [dict get $judged misses]]
    foreach line [dict get $verdict listed] {
        puts "listed miss: $line"
    }
    flush stdout
    if {[llength [dict get $verdict failures]]} {
        error "fit playback at [dict get $corner name]: [join [dict get $verdict failures] {; }] (limit [util::fmt [expr {100 * $limit}]] %)"
    }
    return [dict get $judged count]
}

proc playback::report_lines {result} {
    variable limit
    set micro \u00b5
    set lines [list "## Fit playback" "" \
        "Each least-squares fit is played back in ngspice as an ideal capacitor, C = area\u00b7s\u00b2 + edge\u00b7s + const, beside the device at sides that the fit never saw, in one session and by the same AC method. The played value must be within [util::fmt [expr {100 * $limit}]] % of the device." "" \
        "| class | side (${micro}m) | device (fF) | Re(I)/Im(I) | played fit (fF) | error | result |" \
        "|---|---:|---:|---:|---:|---:|---|"]
    set all {}
    dict for {class data} [dict get $result classes] {
        foreach point [dict get $data points] {
            lappend all $point
            lappend lines [format "| %s | %s | %.6f | %.2e | %.6f | %+.4f %% | %s |" $class [dict get $point side] \
                [dict get $point device] [dict get $point device_re_im] [dict get $point played] \
                [expr {100 * [dict get $point error]}] [expr {[dict get $point pass] ? "pass" : "miss"}]]
        }
    }
    set worst [playback::worst $all]
    lappend lines "" [format "The largest miss is %s at %s %sm, %+.4f %%." [dict get $worst class] [dict get $worst side] \
        $micro [expr {100 * [dict get $worst error]}]] ""
    return $lines
}
