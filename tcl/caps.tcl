namespace eval caps {
    variable plate_limit 1e-3   ;# relative miss allowed on a sized plate

    # DEVICE CLASSES
    # Sides are in um and values in fF throughout. The MIM limit is the top of
    # its ladder, so a sized plate never extrapolates the fit.
    variable classes {
        cap_mim_m3_1 {
            device sky130_fd_pr__cap_mim_m3_1
            template cap_ladder
            max_side 30
            ladder {1 2 5 10 20 30}
            three_plate {1 10 20}
        }
    }
}

proc caps::class {name} {
    variable classes
    if {![dict exists $classes $name]} {
        error "unknown capacitor class '$name' (known: [join [dict keys $classes] {, }])"
    }
    return [dict get $classes $name]
}

# SIDE CHECK
proc caps::check_sides {class sides} {
    set entry [caps::class $class]
    set max_side [dict get $entry max_side]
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
        if {$side > $max_side} {
            error "$class: side $side um is past the class limit of $max_side um"
        }
    }
    return $sides
}

# PLATE DECKS
proc caps::deck {class corner sides label} {
    caps::check_sides $class $sides
    set entry [caps::class $class]
    set points {}
    set index 0
    foreach side $sides {
        incr index
        lappend points [dict create label p$index params [list side $side]]
    }
    return [deck::make [dict create template [dict get $entry template] corner $corner \
        label "$class [dict get $corner name] $label" \
        fields [dict create class $class device [dict get $entry device]] \
        points $points]]
}

# One session for every side. Returns side -> {c fF re_im ratio}.
proc caps::measure {class corner sides {label ladder}} {
    set deck [caps::deck $class $corner $sides $label]
    set result [lindex [run::decks [list $deck]] 0]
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
# (1 to 900 on the MIM ladder) from squaring the condition number.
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

    # diagonal of (R^T R)^-1 from the rows of R^-1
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
    set variance_factors [lmap row $inverse {
        set sum 0.0
        foreach x $row {
            set sum [expr {$sum + $x * $x}]
        }
        set sum
    }]
    return [list $coefficients $variance_factors]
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
    lassign [caps::least_squares $rows $values] coefficients variance_factors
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
        foreach term {area edge const} factor $variance_factors {
            dict set fit se_$term [expr {sqrt($variance * $factor)}]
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

# PLATE CHECK
proc caps::plate_error {measured target} {
    return [expr {($measured - $target) / double($target)}]
}

proc caps::plate_passes {error} {
    variable plate_limit
    return [expr {abs($error) <= $plate_limit}]
}

proc caps::check_plate {class corner side target} {
    set plate [dict get [caps::measure $class $corner [list $side] plate] $side]
    set error [caps::plate_error [dict get $plate c] $target]
    return [dict create side $side target $target measured [dict get $plate c] \
        re_im [dict get $plate re_im] error $error pass [caps::plate_passes $error]]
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

# Ladder, fit and sizing for every plate a cell description asks for. A plate
# that misses its target is recorded, not raised, so that 'accrue check caps'
# reports it as a failing check.
proc caps::build {corner} {
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set cells [caps::plated_cells]
    set class_names [lsort -unique [lmap description $cells {dict get $description plate class}]]

    # ladders and fits
    set classes [dict create]
    foreach class $class_names {
        set entry [caps::class $class]
        set sides [dict get $entry ladder]
        set ladder [caps::measure $class $corner $sides]
        set values [lmap side $sides {dict get $ladder $side c}]
        set three_sides [dict get $entry three_plate]
        dict set classes $class [dict create ladder $ladder \
            fit [caps::fit $sides $values] \
            three_plate [caps::fit $three_sides [lmap side $three_sides {dict get $ladder $side c}]]]
    }

    # sized plates, simulated again
    set plates {}
    set netlists {}
    foreach description $cells {
        set cell [dict get $description name]
        set class [dict get $description plate class]
        set target [expr {[dict get $description plate target] * 1e15}]
        set record [dict create cell $cell class $class target $target]
        try {
            set side [util::fmt [caps::size [dict get $classes $class fit] $target]]
            caps::check_sides $class [list $side]
        } on error message {
            dict set record message "$cell: $message"
            dict set record pass 0
            lappend plates $record
            continue
        }
        set record [dict merge $record [caps::check_plate $class $corner $side $target]]
        if {![dict get $record pass]} {
            dict set record message [format "%s: %.6f fF against %.6f fF (%+.4f %%), past the %s %% limit" \
                $cell [dict get $record measured] $target [expr {100 * [dict get $record error]}] \
                [util::fmt [expr {100 * $::caps::plate_limit}]]]
        }
        lappend plates $record
        lappend netlists [caps::write_netlist $description $side $corner_name]
    }

    set result [dict create corner $corner_name vdd $vdd classes $classes plates $plates netlists $netlists]
    util::write_file [caps::results_path $corner_name] $result\n
    dict set result report [caps::write_report $result]
    return $result
}

# REPORT
proc caps::write_report {result} {
    set corner_name [dict get $result corner]
    set vdd [dict get $result vdd]
    set micro \u00b5
    set lines [list "# Capacitor sizing at $corner_name" ""]
    lappend lines "This report was written by `bin/accrue caps` on [util::commit]." \
        "Every value comes from our own ngspice runs on the combined sky130 models at $corner_name." \
        "Each plate is a square on a 1 V AC source at 1 MHz, and C = |I|/(2\u03c0f)." \
        "Re(I)/Im(I) is printed beside each value because |I| equals 2\u03c0fC only while the plate has no loss." ""

    dict for {class data} [dict get $result classes] {
        set fit [dict get $data fit]
        set three [dict get $data three_plate]
        lappend lines "## $class ladder" "" \
            "| side (${micro}m) | C (fF) | Re(I)/Im(I) | fit (fF) | residual (fF) |" \
            "|---:|---:|---:|---:|---:|"
        foreach side [dict get $fit sides] residual [dict get $fit residuals] {
            set plate [dict get $data ladder $side]
            lappend lines [format "| %s | %.6f | %.2e | %.6f | %+.2e |" $side [dict get $plate c] \
                [dict get $plate re_im] [caps::evaluate $fit $side] $residual]
        }
        lappend lines "" "The residual is the measured value less the fitted one." "" \
            "## $class fit" "" \
            "We fit C = area\u00b7s\u00b2 + edge\u00b7s + const by least squares over the [llength [dict get $fit sides]] plates." \
            "The three-plate solve uses the [join [lrange [dict get $three sides] 0 end-1] {, }] and [lindex [dict get $three sides] end] ${micro}m plates, the three that reproduce the three-term fit printed in \"Lab 02: How big is a picofarad?\", Part 2." "" \
            "| term | least squares | standard error | three-plate solve |" \
            "|---|---:|---:|---:|"
        foreach term {area edge const} unit [list "fF/${micro}m\u00b2" "fF/${micro}m" fF] {
            lappend lines [format "| %s (%s) | %.6f | %.2e | %.6f |" $term $unit \
                [dict get $fit $term] [dict get $fit se_$term] [dict get $three $term]]
        }
        lappend lines ""
    }

    lappend lines "## Sized plates" "" \
        "Each plate is sized by inverting the fit (positive root) and simulated again on its own. It must land within [util::fmt [expr {100 * $::caps::plate_limit}]] % of its target." \
        "The energy is C\u00b7VDD\u00b2 at [util::fmt $vdd] V." "" \
        "| cell | class | target (fF) | side (${micro}m) | simulated (fF) | Re(I)/Im(I) | error | C\u00b7VDD\u00b2 (fJ) | energy change (fJ) | result |" \
        "|---|---|---:|---:|---:|---:|---:|---:|---:|---|"
    set misses {}
    foreach plate [dict get $result plates] {
        set cell [dict get $plate cell]
        set target [dict get $plate target]
        if {![dict exists $plate measured]} {
            lappend lines [format "| %s | %s | %.6f | | | | | %.4f | | not sized |" \
                $cell [dict get $plate class] $target [caps::energy $target $vdd]]
            lappend misses [dict get $plate message]
            continue
        }
        set measured [dict get $plate measured]
        set change [expr {[caps::energy $measured $vdd] - [caps::energy $target $vdd]}]
        lappend lines [format "| %s | %s | %.6f | %s | %.6f | %.2e | %+.3g %% | %.4f | %+.3g | %s |" \
            $cell [dict get $plate class] $target [dict get $plate side] $measured [dict get $plate re_im] \
            [expr {100 * [dict get $plate error]}] [caps::energy $measured $vdd] $change \
            [expr {[dict get $plate pass] ? "pass" : "miss"}]]
        if {![dict get $plate pass]} {
            lappend misses [dict get $plate message]
        }
    }
    lappend lines ""
    if {[llength $misses]} {
        lappend lines "These plates miss their targets:" ""
        foreach message $misses {
            lappend lines "- $message"
        }
        lappend lines ""
    }
    return [util::write_file [accrue::path reports caps_$corner_name.md] [join $lines \n]]
}

# CHECK
proc caps::check {corner {path ""}} {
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
    flush stdout
    if {[llength $misses]} {
        error "capacitor check at $corner_name: [join $misses {; }] (limit [util::fmt [expr {100 * $plate_limit}]] %)"
    }
    return [llength [dict get $result plates]]
}
