namespace eval caps {
    variable plate_limit 1e-3       ;# relative miss allowed on a sized plate
    variable spread_factor 3        ;# standard deviations within which a discriminant counts as zero
    variable card_limit 1e-3        ;# relative miss allowed between a drawn plate and its card
    variable ratio_tolerance 0.005  ;# of the card's ratio, for the area and edge terms
    variable const_limit 0.01       ;# fF, the fit's constant term against the card's
}

# DEVICE CLASSES
# Each kit adapter gives its own classes (kits/). A class's name belongs to one kit,
# so a cell description or a test can name it alone.
proc caps::adapter_of {class} {
    set found {}
    foreach adapter [lsort -unique [dict values $config::adapters]] {
        if {[info exists ::${adapter}::classes] && [dict exists [set ::${adapter}::classes] $class]} {
            lappend found $adapter
        }
    }
    if {[llength $found] == 0} {
        set known [concat {*}[lmap adapter [lsort -unique [dict values $config::adapters]] {
            if {![info exists ::${adapter}::classes]} continue
            dict keys [set ::${adapter}::classes]
        }]]
        error "unknown capacitor class '$class' (known: [join $known {, }])"
    }
    if {[llength $found] > 1} {
        error "capacitor class '$class' is given by more than one kit ([join $found {, }])"
    }
    return [lindex $found 0]
}

proc caps::class {name} {
    return [dict get [set ::[caps::adapter_of $name]::classes] $name]
}

# The classes that the stage runs on a corner's kit, in the adapter's order
proc caps::class_names {corner} {
    return [set ::[config::adapter $corner]::stage_classes]
}

# The classes of a corner's kit whose C-V is run
proc caps::cv_classes {corner} {
    return [lmap class [caps::class_names $corner] {
        if {![dict exists [caps::class $class] cv]} continue
        set class
    }]
}

proc caps::binned {class} {
    return [expr {[dict get [caps::class $class] bins] eq "binned"}]
}

proc caps::has_card {class} {
    return [dict exists [caps::class $class] card]
}

# A class's device as a deck line: its instance name, its pins with the driven node in
# place of @ and the other terminal on other, and the size that the device takes from the
# parameter side (um), or from a side given here.
proc caps::instance {class name node {other 0} {side {}}} {
    set entry [caps::class $class]
    set pins [lmap pin [dict get $entry pins] {expr {$pin eq "@" ? $node : ($pin eq "0" ? $other : $pin)}}]
    set size [dict get $entry size]
    if {$side ne ""} {
        set size [string map [list side $side] $size]
    }
    return "$name $pins [dict get $entry device] $size"
}

# A deck of a class carries the warning lines that the class's adapter lets through
proc caps::with_allowed {deck class} {
    set entry [caps::class $class]
    if {[dict exists $entry allowed]} {
        dict lappend deck allowed {*}[dict get $entry allowed]
    }
    return $deck
}

# Biases from first to last in 100 mV steps, each as a short decimal
proc caps::steps {first last} {
    set count [expr {round(($last - $first) / 0.1)}]
    if {$count < 1 || abs($first + 0.1 * $count - $last) > 1e-9} {
        error "biases from [util::fmt $first] to [util::fmt $last] V are not whole 100 mV steps"
    }
    set levels {}
    for {set step 0} {$step <= $count} {incr step} {
        lappend levels [util::fmt [expr {$first + 0.1 * $step}]]
    }
    return $levels
}

# SIDE CHECK
# A binned MOS class's sides are checked against the bins of the corner's models,
# because ngspice runs stale values after a bin error. A class whose model has no
# bins is held to its max_side alone, where it gives one.
proc caps::check_sides {class sides corner} {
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
    switch -- [dict get $entry bins] {
        binned {
            set adapter [caps::adapter_of $class]
            set bins [${adapter}::bins_of $corner [dict get $entry device]]
            foreach side $sides {
                caps::check_bins $class $side [dict get $entry device] $bins
            }
        }
        none {}
        default {
            error "$class: bins '[dict get $entry bins]' is neither binned nor none"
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
    set where [[caps::adapter_of $class]::relative [dict get [lindex [dict get $bins bins] 0] file]]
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
# One session for every side, on the kit's model deck or on another that the adapter
# names (models).
proc caps::deck {class corner sides label {models {}}} {
    caps::check_sides $class $sides $corner
    set entry [caps::class $class]
    set fields [dict create class $class bias [util::fmt [dict get $entry bias]] \
        instance [caps::instance $class Xplate plate]]
    set label "$class [dict get $corner name] $label"
    if {$models ne ""} {
        dict set fields models [join [[config::adapter $corner]::model_lines $corner $models] \n]
        append label " $models"
    }
    set points {}
    set index 0
    foreach side $sides {
        incr index
        lappend points [dict create label p$index params [list side $side]]
    }
    return [caps::with_allowed [deck::make [dict create template cap_ladder corner $corner \
        label $label fields $fields points $points]] $class]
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

# CARDS
# A card gives the terms that the model takes for a square of drawn side s (area, edge and
# const, fF with s in um), its perimeter density where it has one, and optionally the
# temperature terms tc1, tc2 and tnom that scale the whole plate.
proc caps::card_value {card side {temp {}}} {
    set value [expr {[dict get $card area] * $side * $side + [dict get $card edge] * $side + [dict get $card const]}]
    if {$temp ne "" && [dict exists $card tc1]} {
        set delta [expr {$temp - [dict get $card tnom]}]
        set value [expr {$value * (1.0 + [dict get $card tc1] * $delta + [dict get $card tc2] * $delta * $delta)}]
    }
    return $value
}

proc caps::card_of {class corner} {
    return [[caps::adapter_of $class]::card $class $corner]
}

# Each term's ratio to the sizing corner's against the card's, for every class with a
# card, and the constant term against the card's own. fits and cards: corner -> class ->
# terms. A corner whose class has no card gives no row.
proc caps::ratio_rows {fits cards sizing} {
    variable ratio_tolerance
    variable const_limit
    if {![dict exists $fits $sizing]} {
        error "no fit at the sizing corner $sizing"
    }
    set rows {}
    dict for {name classes} $fits {
        dict for {class fit} $classes {
            if {![dict exists $cards $name $class]} {
                continue
            }
            set card [dict get $cards $name $class]
            if {$name ne $sizing} {
                if {![dict exists $fits $sizing $class] || ![dict exists $cards $sizing $class]} {
                    error "no fit or card of $class at the sizing corner $sizing"
                }
                foreach term {area edge} {
                    set measured [expr {[dict get $fit $term] / [dict get $fits $sizing $class $term]}]
                    set expected [expr {[dict get $card $term] / [dict get $cards $sizing $class $term]}]
                    set error [expr {$measured / $expected - 1.0}]
                    lappend rows [dict create corner $name class $class term $term measured $measured expected $expected \
                        error $error bound $ratio_tolerance pass [expr {abs($error) <= $ratio_tolerance}]]
                }
            }
            set error [expr {[dict get $fit const] - [dict get $card const]}]
            lappend rows [dict create corner $name class $class term const measured [dict get $fit const] \
                expected [dict get $card const] error $error bound $const_limit pass [expr {abs($error) <= $const_limit}]]
        }
    }
    return $rows
}

# A drawn plate against its card at a corner and temperature
proc caps::card_row {corner_name temp plate card} {
    variable card_limit
    set expected [caps::card_value $card [dict get $plate side] $temp]
    set error [expr {[dict get $plate value] / $expected - 1.0}]
    return [dict create corner $corner_name temp $temp name [dict get $plate name] class [dict get $plate class] \
        side [dict get $plate side] value [dict get $plate value] card $expected error $error \
        pass [expr {abs($error) <= $card_limit}]]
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

proc caps::energy {capacitance vdd} {
    return [expr {$capacitance * $vdd * $vdd}]
}

# PLATES AT THE SIZING CORNER
# The cells of a corner's kit whose description asks for a plate
proc caps::plated_cells {corner} {
    set cells {}
    foreach name [config::library_cells $corner] {
        set description [config::cell $name]
        if {[dict exists $description plate]} {
            lappend cells $description
        }
    }
    return $cells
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

# The cells' plates, then the adapter's design plates, each with its target in fF
proc caps::requested_plates {corner cells} {
    set adapter [config::adapter $corner]
    set plates {}
    foreach description $cells {
        set class [dict get $description plate class]
        set use {sized netlist}
        if {[dict get [caps::class $class] kind] eq "mos"} {
            append use " at [util::fmt [dict get [caps::class $class] bias]] V"
        }
        lappend plates [dict create cell [dict get $description name] class $class \
            target [expr {[dict get $description plate target] * 1e15}] use $use description $description]
    }
    return [concat $plates [set ${adapter}::design_plates]]
}

# A side as the kit draws it: to the adapter's digits, or as the sizing computes it
proc caps::drawn_side {corner side} {
    set digits [set [config::adapter $corner]::side_digits]
    if {$digits eq ""} {
        return $side
    }
    return [format %.${digits}g $side]
}

# At the sizing corner: the ladders of every class (and the adapter's own decks), the
# fits and three-plate solves, the plates sized and simulated again, and the netlists of
# the plated cells. A plate that misses its target is recorded, not raised, so that
# 'accrue check caps' reports it and a sizing fault reaches signoff's plate rows.
proc caps::build {corner} {
    set adapter [config::adapter $corner]
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set cells [caps::plated_cells $corner]

    # ladders and the adapter's decks, all in one pool
    set names [caps::class_names $corner]
    set decks [lmap class $names {caps::deck $class $corner [dict get [caps::class $class] ladder] ladder}]
    set own [${adapter}::stage_decks $corner]
    set outputs [run::decks [concat $decks [dict values $own]]]
    set classes [dict create]
    foreach class $names output [lrange $outputs 0 [llength $names]-1] {
        set entry [caps::class $class]
        set sides [dict get $entry ladder]
        set ladder [caps::plates_from $class $sides $output]
        set record [dict create ladder $ladder fit [caps::fit $sides [lmap side $sides {dict get $ladder $side c}]]]
        if {[dict exists $entry three_plate]} {
            set three_sides [dict get $entry three_plate]
            dict set record three_plate [caps::fit $three_sides [lmap side $three_sides {dict get $ladder $side c}]]
        }
        dict set classes $class $record
    }
    set extra [dict create]
    foreach key [dict keys $own] output [lrange $outputs [llength $names] end] {
        dict set extra $key $output
    }

    # sizing
    set requests [caps::requested_plates $corner $cells]
    set plates {}
    set sized [dict create]
    foreach request $requests {
        set class [dict get $request class]
        set record [dict remove $request description]
        try {
            set side [caps::drawn_side $corner [caps::size [dict get $classes $class fit] [dict get $request target]]]
            caps::check_sides $class [list $side] $corner
            dict set record side $side
            dict lappend sized $class [llength $plates]
        } on error message {
            dict set record message "[dict get $request cell]: $message"
            dict set record pass 0
        }
        lappend plates $record
    }

    # sized plates, one deck a class
    set decks {}
    set plate_classes [dict keys $sized]
    foreach class $plate_classes {
        set sides [lmap index [dict get $sized $class] {dict get [lindex $plates $index] side}]
        lappend decks [caps::deck $class $corner $sides plates]
    }
    foreach class $plate_classes output [run::decks $decks] {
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

    # netlists of the cells' plates, and of the netlist cells with nothing to size
    set netlists {}
    foreach request $requests record $plates {
        if {[dict exists $request description] && [dict exists $record measured]} {
            lappend netlists [caps::write_netlist [dict get $request description] [dict get $record side] $corner_name]
        }
    }
    foreach cell [config::library_cells $corner] {
        set description [config::cell $cell]
        if {[dict get $description source] eq "netlist" && ![dict exists $description plate]} {
            lappend netlists [measure::write_netlist $cell]
        }
    }

    set result [dict create corner $corner_name vdd $vdd temp [dict get $corner temp] classes $classes \
        plates $plates netlists $netlists extra $extra]
    util::write_file [caps::results_path $corner_name] $result\n
    return $result
}

proc caps::read_results {corner_name} {
    return [caps::read_dict [caps::results_path $corner_name] {plates vdd classes} "capacitor results" "accrue caps"]
}

# A dict that the stage wrote, which must hold the keys that its reader takes
proc caps::read_dict {path keys what command} {
    if {![file exists $path]} {
        error "no $what $path: run '$command' first"
    }
    set data [string trim [util::read_file $path]]
    if {[catch {dict size $data}]} {
        error "$path: garbled $what"
    }
    foreach key $keys {
        if {![dict exists $data $key]} {
            error "$path: garbled $what"
        }
    }
    return $data
}

# MEASUREMENT AT EVERY CORNER
proc caps::corner_path {corner_name} {
    return [accrue::path build caps $corner_name corner.dict]
}

# The plates as drawn: each plated cell's from its sized netlist, then the adapter's design
# plates at the sides that the sizing corner gave them. A netlist that draws no plate of
# its class (a planted fault that swaps the plate for other devices) has no plate to
# measure: it is named here and left out of the corner's figures, and the corner report,
# which needs every plate at every corner, then fails.
proc caps::drawn_plates {corner} {
    set adapter [config::adapter $corner]
    set plates {}
    foreach description [caps::plated_cells $corner] {
        set cell [dict get $description name]
        set class [dict get $description plate class]
        if {![llength [measure::plate_sides $cell $class]]} {
            puts "$cell: its netlist draws no $class plate, so no drawn plate of it is measured"
            continue
        }
        lappend plates [dict create name $cell cell $cell class $class side [measure::plate_side $cell $class] \
            hold [measure::three_state $description] target [expr {[dict get $description plate target] * 1e15}]]
    }
    set design [set ${adapter}::design_plates]
    if {[llength $design]} {
        set sizing [caps::read_results [set ${adapter}::sizing_corner]]
        foreach request $design {
            set found {}
            foreach plate [dict get $sizing plates] {
                if {[dict get $plate cell] eq [dict get $request cell] && [dict exists $plate side]} {
                    set found $plate
                }
            }
            if {$found eq ""} {
                error "the design plate [dict get $request cell] has no side from the sizing corner"
            }
            lappend plates [dict create name [dict get $request cell] cell {} class [dict get $request class] \
                side [dict get $found side] hold 0 target [dict get $request target]]
        }
    }
    return $plates
}

# Each class's ladder, fit and card, the C-V of the classes that run one, each drawn plate
# (a hold plate by the hold-plate bench over its levels at 1 kHz, any other by the ladder's
# AC bench), the cells' plates at the adapter's temperatures, and the playback of each fit.
# At the sizing corner a plate that is not a hold plate takes its value from the sized
# plates' run, which drew it at the same side.
proc caps::measure_corner {corner} {
    set adapter [config::adapter $corner]
    set corner_name [dict get $corner name]
    set at_sizing [expr {$corner_name eq [set ${adapter}::sizing_corner]}]
    set sized [expr {$at_sizing ? [dict get [caps::read_results $corner_name] plates] : {}}]
    set jobs {}
    set decks {}
    foreach class [caps::class_names $corner] {
        lappend jobs [list ladder $class]
        lappend decks [caps::deck $class $corner [dict get [caps::class $class] ladder] ladder]
    }
    foreach class [caps::cv_classes $corner] {
        lappend jobs [list curve $class]
        lappend decks [cv::cv_deck $class $corner]
    }
    set plates [dict create]
    set drawn [dict create]
    set by_class [dict create]
    foreach plate [caps::drawn_plates $corner] {
        set name [dict get $plate name]
        dict set plates $name $plate
        set class [dict get $plate class]
        if {[dict get $plate hold]} {
            lappend jobs [list hold $name]
            lappend decks [cv::hold_deck $name $class [dict get $plate side] $corner]
            continue
        }
        set value {}
        foreach record $sized {
            if {[dict get $record class] eq $class && [dict exists $record measured]
                && [dict get $record side] == [dict get $plate side]} {
                set value [dict get $record measured]
            }
        }
        if {$value ne ""} {
            dict set drawn $name [dict merge $plate [dict create value $value]]
        } else {
            dict lappend by_class $class $name
        }
    }
    dict for {class names} $by_class {
        lappend jobs [list plates $names]
        lappend decks [caps::deck $class $corner [lmap name $names {dict get $plates $name side}] \
            "drawn [join $names {, }]"]
    }
    set temperatures {}
    if {$at_sizing} {
        set cell_plates [dict create]
        dict for {name plate} $plates {
            if {[dict get $plate cell] ne "" && ![dict get $plate hold]} {
                dict lappend cell_plates [dict get $plate class] $name
            }
        }
        foreach temp [set ${adapter}::temperatures] {
            dict for {class names} $cell_plates {
                lappend jobs [list temperature $names $temp]
                lappend decks [caps::deck $class [dict replace $corner temp $temp] \
                    [lmap name $names {dict get $plates $name side}] "drawn at [util::fmt $temp] C"]
            }
        }
    }

    set classes [dict create]
    set curves [dict create]
    foreach job $jobs result [run::decks $decks] {
        lassign $job kind name temp
        switch -- $kind {
            ladder {
                set sides [dict get [caps::class $name] ladder]
                set ladder [caps::plates_from $name $sides $result]
                set record [dict create ladder $ladder fit [caps::fit $sides [lmap side $sides {dict get $ladder $side c}]]]
                if {[caps::has_card $name]} {
                    dict set record card [caps::card_of $name $corner]
                }
                dict set classes $name $record
            }
            curve {
                dict set curves $name [cv::curve $name $result]
            }
            plates {
                set class [dict get $plates [lindex $name 0] class]
                set sides [lmap each $name {dict get $plates $each side}]
                set measured [caps::plates_from $class $sides $result]
                foreach each $name side $sides {
                    dict set drawn $each [dict merge [dict get $plates $each] [dict create value [dict get $measured $side c]]]
                }
            }
            temperature {
                set class [dict get $plates [lindex $name 0] class]
                set sides [lmap each $name {dict get $plates $each side}]
                set measured [caps::plates_from $class $sides $result]
                foreach each $name side $sides {
                    lappend temperatures [dict merge [dict get $plates $each] [dict create temp $temp value [dict get $measured $side c]]]
                }
            }
            hold {
                set plate [dict get $plates $name]
                set hold [cv::hold_plate $name [dict get $plate class] [dict get $plate side] 0 $corner $result]
                set figures [cv::variation [dict get $hold levels] [cv::hold_setting $corner bias]]
                dict set drawn $name [dict merge $plate [dict create value [dict get $figures reference] \
                    variation [expr {100 * [dict get $figures variation]}] levels [dict get $hold levels]]]
            }
        }
    }

    # the fits played back, once every fit is known
    set fits [dict map {class data} $classes {dict get $data fit}]
    set playback [playback::collect $corner $fits [run::decks [playback::decks $corner $fits]]]

    set drawn [dict create {*}[concat {*}[lmap name [dict keys $plates] {
        if {![dict exists $drawn $name]} continue
        list $name [dict get $drawn $name]
    }]]]
    set result [dict create corner $corner_name vdd [dict get $corner vdd] temp [dict get $corner temp] \
        section [${adapter}::section_label $corner] classes $classes curves $curves plates $drawn \
        temperatures $temperatures playback $playback commit [util::commit]]
    util::write_file [caps::corner_path $corner_name] $result\n
    foreach name [dict keys $drawn] {
        set plate [dict get $drawn $name]
        puts [format "%s %s: drawn %s plate (%s um) %.4f fF%s" $name $corner_name [dict get $plate class] \
            [dict get $plate side] [dict get $plate value] \
            [expr {[dict exists $plate variation] ? [format ", %.3f %% over %s" [dict get $plate variation] [cv::level_span $corner]] : ""}]]
    }
    return $result
}

proc caps::read_corner {corner_name} {
    return [caps::read_dict [caps::corner_path $corner_name] {plates classes playback} "capacitor figures" \
        "accrue caps --corner $corner_name"]
}

# THE STAGE
# corners: corner dicts of one kit. At the sizing corner, when it is given, the plates are
# sized and the netlists written, the C-V and hold plates run, and the kit's report is
# written over every corner given. Every corner measures the classes and the plates as
# drawn, and bin/accrue check caps judges what they wrote. Returns the files written.
proc caps::stage {corners} {
    set adapter [caps::kit_of $corners]
    set sizing_name [set ${adapter}::sizing_corner]
    set names [lmap corner $corners {dict get $corner name}]
    set written {}
    if {$sizing_name in $names} {
        set sizing [lindex $corners [lsearch -exact $names $sizing_name]]
        lassign [run::together [list [list cv::build $sizing] [list caps::build $sizing]]] cv_result caps_result
        lappend written {*}[dict get $caps_result netlists]
    }
    run::together [lmap corner $corners {list caps::measure_corner $corner}]
    if {$sizing_name in $names} {
        lappend written [caps::write_report $corners]
    }
    return $written
}

# The adapter of corners that must all be of one kit
proc caps::kit_of {corners} {
    if {![llength $corners]} {
        error "no corner given"
    }
    set adapters [lsort -unique [lmap corner $corners {config::adapter $corner}]]
    if {[llength $adapters] > 1} {
        error "the corners given are of more than one kit"
    }
    return [lindex $adapters 0]
}

# CHECK
# Every figure is judged again from the numbers that the stage wrote, so a file cut short
# or a flag edited by hand fails here. At every corner given: each drawn plate against its
# card, each term's ratio to the sizing corner and the constant against the card, and the
# fit playback; at the sizing corner also each sized plate against its target.
proc caps::check {corner} {
    set adapter [config::adapter $corner]
    set corner_name [dict get $corner name]
    set sizing_name [set ${adapter}::sizing_corner]
    set result [expr {$corner_name eq $sizing_name ? [caps::read_results $corner_name] : {}}]
    set reference [expr {$corner_name eq $sizing_name ? {} : [caps::read_corner $sizing_name]}]
    return [caps::judge $sizing_name $result [caps::read_corner $corner_name] $reference]
}

# result: the sizing corner's results where the corner is the sizing corner, else empty;
# data: the corner's figures; reference: the sizing corner's figures where the corner is
# another. Prints every item, and fails on any miss that the pending list does not hold.
proc caps::judge {sizing_name result data reference} {
    variable plate_limit
    variable card_limit
    set corner_name [dict get $data corner]
    set misses {}
    set count 0

    # sized plates
    if {[dict size $result]} {
        set vdd [dict get $result vdd]
        foreach plate [dict get $result plates] {
            incr count
            set cell [dict get $plate cell]
            set target [dict get $plate target]
            if {![dict exists $plate measured]} {
                puts [format "%-24s target %10.6f fF  not sized" $cell $target]
                lappend misses [dict get $plate message]
                continue
            }
            set measured [util::number [dict get $plate measured] "$cell measured"]
            set error [caps::plate_error $measured $target]
            set change [expr {[caps::energy $measured $vdd] - [caps::energy $target $vdd]}]
            set passes [caps::plate_passes $error]
            puts [format "%-24s target %10.6f fF  measured %10.6f fF  error %+.3g %%  energy change %+.3g fJ  %s" \
                $cell $target $measured [expr {100 * $error}] $change [expr {$passes ? "pass" : "MISS"}]]
            if {!$passes} {
                lappend misses [format "%s misses %.6f fF by %+.4f %% (limit %s %%)" $cell $target [expr {100 * $error}] \
                    [util::fmt [expr {100 * $plate_limit}]]]
            }
        }
    }

    # drawn plates against their cards, and the ratios
    foreach row [caps::card_rows $data] {
        incr count
        puts [format "%-24s %s um at %s C  %.4f fF  card %.4f fF  error %+.4f %%  %s" [dict get $row name] \
            [dict get $row side] [util::fmt [dict get $row temp]] [dict get $row value] [dict get $row card] \
            [expr {100 * [dict get $row error]}] [expr {[dict get $row pass] ? "pass" : "MISS"}]]
        if {![dict get $row pass]} {
            lappend misses [format "%s misses its card's %.4f fF by %+.4f %% at %s C (limit %s %%)" [dict get $row name] \
                [dict get $row card] [expr {100 * [dict get $row error]}] [util::fmt [dict get $row temp]] \
                [util::fmt [expr {100 * $card_limit}]]]
        }
    }
    set figures [dict create $corner_name $data]
    if {[dict size $reference]} {
        dict set figures $sizing_name $reference
    }
    foreach row [caps::ratio_rows [caps::fits_by_corner $figures] [caps::cards_by_corner $figures] $sizing_name] {
        if {[dict get $row corner] ne $corner_name} {
            continue
        }
        incr count
        puts [format "%-24s %s  measured %.6g  card %.6g  %s" "[dict get $row class] [dict get $row term]" \
            [expr {[dict get $row term] eq "const" ? "constant" : "ratio to $sizing_name"}] [dict get $row measured] \
            [dict get $row expected] [expr {[dict get $row pass] ? "pass" : "MISS"}]]
        if {![dict get $row pass]} {
            lappend misses [format "%s %s at %s: %.6g against the card's %.6g" [dict get $row class] [dict get $row term] \
                $corner_name [dict get $row measured] [dict get $row expected]]
        }
    }

    # fit playback
    set judged [playback::judge $data]
    foreach line [dict get $judged lines] {
        puts $line
    }
    incr count [dict get $judged count]
    set verdict [config::judge_misses miss:caps:playback: [dict get $judged misses] [list $corner_name/]]
    foreach line [dict get $verdict listed] {
        puts "listed miss: $line"
    }
    lappend misses {*}[dict get $verdict failures]
    flush stdout
    if {[llength $misses]} {
        error "capacitor check at $corner_name: [join $misses {; }]"
    }
    return $count
}

# The cards of a corner's figures, by class
proc caps::cards_of {data} {
    set cards [dict create]
    dict for {class record} [dict get $data classes] {
        if {[dict exists $record card]} {
            dict set cards $class [dict get $record card]
        }
    }
    return $cards
}

# Every drawn plate of a class with a card against the card, at the corner's temperature
# and at the adapter's temperatures
proc caps::card_rows {data} {
    set cards [caps::cards_of $data]
    set rows {}
    foreach plate [concat [dict values [dict get $data plates]] [dict get $data temperatures]] {
        set class [dict get $plate class]
        if {![dict exists $cards $class]} {
            continue
        }
        set temp [expr {[dict exists $plate temp] ? [dict get $plate temp] : [dict get $data temp]}]
        lappend rows [caps::card_row [dict get $data corner] $temp $plate [dict get $cards $class]]
    }
    return $rows
}

# REPORT
# The kit's report over the corners given: the sizing corner's ladders, fits, sized plates,
# C-V and hold plates in full, the fits, cards, ratios, drawn plates and playback of every
# corner, then the adapter's own sections.
proc caps::write_report {corners} {
    set adapter [caps::kit_of $corners]
    set sizing_name [set ${adapter}::sizing_corner]
    set result [caps::read_results $sizing_name]
    set cv_result [cv::read_results [cv::results_path $sizing_name]]
    set figures [dict create]
    foreach corner $corners {
        dict set figures [dict get $corner name] [caps::read_corner [dict get $corner name]]
    }
    set micro \u00b5
    set names [dict keys $figures]
    set lines [list "# Capacitor stage at [join $names {, }]" "" \
        "This report was written by `tclsh bin/accrue caps [join [lmap name $names {string cat "--corner $name"}]]` on [util::commit]." \
        "Every value comes from our own [deck::ngspice_version] runs. [set ${adapter}::models_note]" \
        "Each device is a square of side s on a 1 V AC source at 1 MHz above its DC bias, and C = |I|/(2\u03c0f)." \
        "Re(I)/Im(I) is printed beside each value because |I| equals 2\u03c0fC only while the device has no loss." ""]

    lappend lines "## Device classes" "" \
        "| class | device | driven terminal | other terminal | DC bias (V) | model bins | ladder (${micro}m) | three-plate solve (${micro}m) | playback (${micro}m) |" \
        "|---|---|---|---|---:|---|---|---|---|"
    foreach class [dict keys [dict get $result classes]] {
        set entry [caps::class $class]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" $class [dict get $entry device] \
            [dict get $entry driven] [dict get $entry other] [util::fmt [dict get $entry bias]] \
            [expr {[caps::binned $class] ? "read from the corner's models" : "none"}] [join [dict get $entry ladder] {, }] \
            [expr {[dict exists $entry three_plate] ? [join [dict get $entry three_plate] {, }] : "-"}] \
            [join [dict get $entry unseen] {, }]]
    }
    lappend lines "" "The sides of a binned class stay inside the kit's model bins, which are read from the corner's model files before any deck is written. [set ${adapter}::classes_note]" ""

    dict for {class data} [dict get $result classes] {
        lappend lines {*}[caps::class_lines $class $data $sizing_name]
    }
    lappend lines {*}[caps::fit_lines $figures $result]
    lappend lines {*}[caps::ratio_lines $figures $sizing_name]
    lappend lines {*}[caps::plate_lines $result]
    lappend lines {*}[caps::drawn_lines $figures $result]
    lappend lines {*}[playback::report_lines $figures]
    lappend lines {*}[cv::report_lines $cv_result]
    lappend lines {*}[${adapter}::report_sections $result $cv_result]

    # misses
    set misses [lmap plate [dict get $result plates] {
        if {[dict get $plate pass]} continue
        dict get $plate message
    }]
    dict for {name data} $figures {
        foreach row [caps::card_rows $data] {
            if {![dict get $row pass]} {
                lappend misses [format "%s at %s and %s C misses its card by %+.4f %%" [dict get $row name] $name \
                    [util::fmt [dict get $row temp]] [expr {100 * [dict get $row error]}]]
            }
        }
        lappend misses {*}[dict values [dict get [playback::judge $data] misses]]
    }
    foreach row [caps::ratio_rows [caps::fits_by_corner $figures] [caps::cards_by_corner $figures] $sizing_name] {
        if {![dict get $row pass]} {
            lappend misses [format "%s %s at %s is %.6g against the card's %.6g" [dict get $row class] [dict get $row term] \
                [dict get $row corner] [dict get $row measured] [dict get $row expected]]
        }
    }
    lappend lines "## Misses" ""
    if {[llength $misses]} {
        foreach message $misses {
            lappend lines "- $message"
        }
    } else {
        lappend lines "Every sized plate, drawn plate, ratio and playback point is within its limit."
    }
    lappend lines ""
    return [util::write_file [accrue::path reports [set ${adapter}::report]] [join $lines \n]]
}

proc caps::fits_by_corner {figures} {
    return [dict map {name data} $figures {
        dict map {class record} [dict get $data classes] {dict get $record fit}
    }]
}

proc caps::cards_by_corner {figures} {
    return [dict map {name data} $figures {caps::cards_of $data}]
}

proc caps::class_lines {class data corner_name} {
    set micro \u00b5
    set fit [dict get $data fit]
    set lines [list "## $class ladder at $corner_name" "" \
        "| side (${micro}m) | C (fF) | Re(I)/Im(I) | fit (fF) | residual (fF) |" \
        "|---:|---:|---:|---:|---:|"]
    foreach side [dict get $fit sides] residual [dict get $fit residuals] {
        set plate [dict get $data ladder $side]
        lappend lines [format "| %s | %.6f | %.2e | %.6f | %+.2e |" $side [dict get $plate c] \
            [dict get $plate re_im] [caps::evaluate $fit $side] $residual]
    }
    lappend lines "" "The residual is the measured value less the least-squares fit." "" "## $class fit" ""
    if {[dict exists $data three_plate]} {
        set three [dict get $data three_plate]
        lappend lines "C = area\u00b7s\u00b2 + edge\u00b7s + const is fitted by least squares over the [llength [dict get $fit sides]] plates, and the three-plate solve through the [join [lrange [dict get $three sides] 0 end-1] {, }] and [lindex [dict get $three sides] end] ${micro}m plates is printed beside it." "" \
            "| term | least squares | standard error | three-plate solve |" \
            "|---|---:|---:|---:|"
        foreach term {area edge const} unit [list "fF/${micro}m\u00b2" "fF/${micro}m" fF] {
            lappend lines [format "| %s (%s) | %.6f | %.2e | %.6f |" $term $unit \
                [dict get $fit $term] [dict get $fit se_$term] [dict get $three $term]]
        }
    } else {
        lappend lines "C = area\u00b7s\u00b2 + edge\u00b7s + const is fitted by least squares over the [llength [dict get $fit sides]] plates." "" \
            "| term | least squares | standard error |" \
            "|---|---:|---:|"
        foreach term {area edge const} unit [list "fF/${micro}m\u00b2" "fF/${micro}m" fF] {
            lappend lines [format "| %s (%s) | %.6f | %.2e |" $term $unit [dict get $fit $term] [dict get $fit se_$term]]
        }
    }
    lappend lines ""
    return $lines
}

# The fits of every corner beside the cards, with the width bias that the card's perimeter
# density gives and the edge term's share of the class's first sized plate
proc caps::fit_lines {figures result} {
    variable spread_factor
    set micro \u00b5
    set first_side [dict create]
    foreach plate [dict get $result plates] {
        if {[dict exists $plate side] && ![dict exists $first_side [dict get $plate class]]} {
            dict set first_side [dict get $plate class] [dict get $plate side]
        }
    }
    set lines [list "## Fits and cards at every corner" "" \
        "Each class's ladder at each corner, fitted by least squares as area\u00b7s\u00b2 + edge\u00b7s + const (fF, s in ${micro}m), beside the terms of the card that the device loads where the kit gives one. The width bias is the side that the card takes off the drawn one, d = (4\u00b7cp \u2212 edge)/(2\u00b7area) with cp the card's perimeter density (`caps::card_bias`); a negative d widens the plate. The second estimate uses the fit alone, area\u00b7d\u00b2 + edge\u00b7d + const = 0, and where its discriminant lies within $spread_factor standard deviations of zero (propagated from the fit's covariance) the double root \u2212edge/(2\u00b7area) is given. The edge share is the edge term's part of the class's first sized plate." "" \
        "| corner | class | area (fF/${micro}m\u00b2) | edge (fF/${micro}m) | const (fF) | width bias (${micro}m) | d from the fit alone (${micro}m) | edge share | card: area | card: edge | card: const |" \
        "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    dict for {name data} $figures {
        dict for {class record} [dict get $data classes] {
            set fit [dict get $record fit]
            set share -
            if {[dict exists $first_side $class]} {
                set side [dict get $first_side $class]
                set share [format "%.3f %%" [expr {100 * [dict get $fit edge] * $side / [caps::evaluate $fit $side]}]]
            }
            if {[dict exists $record card]} {
                set alone [caps::fit_bias $fit]
                switch -- [dict get $alone status] {
                    double { set alone [format "%+.6f (double root)" [dict get $alone d]] }
                    distinct { set alone [format "%+.6f" [dict get $alone d]] }
                    default { set alone "no real root" }
                }
                set card [dict get $record card]
                lappend lines [format "| %s | %s | %.6f | %.6f | %+.5f | %+.6f | %s | %s | %.6f | %.6f | %+.5f |" $name $class \
                    [dict get $fit area] [dict get $fit edge] [dict get $fit const] \
                    [caps::card_bias $fit [dict get $card perimeter]] $alone $share \
                    [dict get $card area] [dict get $card edge] [dict get $card const]]
            } else {
                lappend lines [format "| %s | %s | %.6f | %.6f | %+.5f | - | - | %s | - | - | - |" $name $class \
                    [dict get $fit area] [dict get $fit edge] [dict get $fit const] $share]
            }
        }
    }
    lappend lines "" "| corner | class | card | C of a square of side s (fF) |" "|---|---|---|---|"
    dict for {name data} $figures {
        dict for {class card} [caps::cards_of $data] {
            lappend lines "| $name | $class | [dict get $card source] | [dict get $card formula] |"
        }
    }
    lappend lines ""
    return $lines
}

proc caps::ratio_lines {figures sizing_name} {
    variable ratio_tolerance
    variable const_limit
    set rows [caps::ratio_rows [caps::fits_by_corner $figures] [caps::cards_by_corner $figures] $sizing_name]
    if {![llength $rows]} {
        return {}
    }
    set lines [list "## Ratios to $sizing_name" "" \
        "Each term of a fit at another corner, as a ratio to the same term at $sizing_name, stands beside the ratio of the card's terms, and each fit's constant beside the card's own. A ratio passes within [util::fmt [expr {100 * $ratio_tolerance}]] % of the card's, and the constant within [util::fmt $const_limit] fF of the card's." "" \
        "| corner | class | term | measured | card | error | bound | result |" "|---|---|---|---:|---:|---:|---:|---|"]
    foreach row $rows {
        if {[dict get $row term] eq "const"} {
            lappend lines [format "| %s | %s | const | %+.5f fF | %s | %+.5f fF | %.3f fF | %s |" [dict get $row corner] \
                [dict get $row class] [dict get $row measured] [util::fmt [dict get $row expected]] [dict get $row error] \
                [dict get $row bound] [expr {[dict get $row pass] ? "pass" : "MISS"}]]
        } else {
            lappend lines [format "| %s | %s | %s | %.6f | %.6f | %+.4f %% | %.2f %% | %s |" [dict get $row corner] \
                [dict get $row class] [dict get $row term] [dict get $row measured] [dict get $row expected] \
                [expr {100 * [dict get $row error]}] [expr {100 * [dict get $row bound]}] \
                [expr {[dict get $row pass] ? "pass" : "MISS"}]]
        }
    }
    lappend lines ""
    return $lines
}

proc caps::plate_lines {result} {
    variable plate_limit
    set micro \u00b5
    set vdd [dict get $result vdd]
    set lines [list "## Sized plates at [dict get $result corner]" "" \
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

# Every drawn plate at every corner, and the cells' plates at the kit's temperatures, each
# against its card's value for the drawn side where the class has a card
proc caps::drawn_lines {figures result} {
    variable card_limit
    set micro \u00b5
    set targets [dict create]
    foreach plate [dict get $result plates] {
        if {[dict exists $plate measured]} {
            dict set targets [dict get $plate cell] [dict get $plate target]
        }
    }
    set lines [list "## Drawn plates at every corner" "" \
        "Each plate as drawn (a cell's from its sized netlist) is simulated at every corner, a hold plate at its rows' bias at 1 kHz and any other by the ladder's AC bench, and compared with its card's value for the drawn side where its class has a card (area\u00b7s\u00b2 + edge\u00b7s + const, times the card's temperature terms where it has them). Every such plate must be within [util::fmt [expr {100 * $card_limit}]] % of its card. At [dict get $result corner] the target error is the plate's against its target." "" \
        "| plate | class | side (${micro}m) | corner | temperature (\u00b0C) | simulated (fF) | card (fF) | error | target error | result |" \
        "|---|---|---:|---|---:|---:|---:|---:|---:|---|"]
    dict for {name data} $figures {
        set cards [caps::cards_of $data]
        foreach plate [concat [dict values [dict get $data plates]] [dict get $data temperatures]] {
            set temp [expr {[dict exists $plate temp] ? [dict get $plate temp] : [dict get $data temp]}]
            set class [dict get $plate class]
            set target_error -
            if {$name eq [dict get $result corner] && ![dict exists $plate temp] && [dict exists $targets [dict get $plate name]]} {
                set target_error [format "%+.4f %%" [expr {100 * [caps::plate_error [dict get $plate value] [dict get $targets [dict get $plate name]]]}]]
            }
            if {[dict exists $cards $class]} {
                set row [caps::card_row $name $temp $plate [dict get $cards $class]]
                lappend lines [format "| %s | %s | %.6f | %s | %s | %.4f | %.4f | %+.4f %% | %s | %s |" [dict get $plate name] $class \
                    [dict get $plate side] $name [util::fmt $temp] [dict get $plate value] [dict get $row card] \
                    [expr {100 * [dict get $row error]}] $target_error [expr {[dict get $row pass] ? "pass" : "MISS"}]]
            } else {
                lappend lines [format "| %s | %s | %.6f | %s | %s | %.4f | - | - | %s | no card |" [dict get $plate name] $class \
                    [dict get $plate side] $name [util::fmt $temp] [dict get $plate value] $target_error]
            }
        }
    }
    lappend lines ""
    return $lines
}

# FIT PLAYBACK
# Each class's fit is played back as an ideal capacitor beside the device at sides that
# the fit never saw, in one session, by the same AC method.
namespace eval playback {
    variable limit 1e-3   ;# relative miss allowed between the played fit and the device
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
    set fields [dict create class $class instance [caps::instance $class Xdevice plate] \
        bias [util::fmt [dict get $entry bias]]]
    foreach term {area edge const} {
        dict set fields $term [format %.17g [util::number [dict get $fit $term] "$class fit $term"]]
    }
    return [caps::with_allowed [deck::make [dict create template cap_playback corner $corner \
        label "$class [dict get $corner name] playback" fields $fields points $points]] $class]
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

# A corner's playback, read from its figures and every point judged again from its two
# values, so an edited error field cannot pass. Misses are keyed CORNER/CLASS/SIDEum.
proc playback::judge {data} {
    if {[catch {dict get $data playback classes} classes] || [catch {dict size $classes}] || [dict size $classes] == 0
        || [catch {dict get $data playback corner} corner_name]} {
        error "garbled playback results"
    }
    set lines {}
    set misses {}
    set count 0
    dict for {class entry} $classes {
        if {[catch {dict get $entry points} points] || [llength $points] == 0} {
            error "garbled playback results for $class"
        }
        foreach point $points {
            foreach key {side device played} {
                if {[catch {dict get $point $key} value] || ![util::is_number $value]} {
                    error "garbled playback point of $class (no number for $key)"
                }
            }
            incr count
            set error [playback::relative_error [dict get $point played] [dict get $point device]]
            set passes [playback::passes $error]
            lappend lines [format "%-24s side %5s um  device %12.6f fF  fit %12.6f fF  error %+.3g %%  %s" \
                "$class playback" [dict get $point side] [dict get $point device] [dict get $point played] \
                [expr {100 * $error}] [expr {$passes ? "pass" : "MISS"}]]
            if {!$passes} {
                dict set misses $corner_name/$class/[dict get $point side]um [format "%s fit misses the device at %s um at %s by %+.4f %%" \
                    $class [dict get $point side] $corner_name [expr {100 * $error}]]
            }
        }
    }
    return [dict create lines $lines misses $misses count $count]
}

proc playback::report_lines {figures} {
    variable limit
    set micro \u00b5
    set lines [list "## Fit playback" "" \
        "Each least-squares fit is played back in ngspice as an ideal capacitor, C = area\u00b7s\u00b2 + edge\u00b7s + const, beside the device at sides that the fit never saw, in one session and by the same AC method. The played value must be within [util::fmt [expr {100 * $limit}]] % of the device. The fit's own value, computed here, stands beside it." "" \
        "| corner | class | side (${micro}m) | device (fF) | Re(I)/Im(I) | fit (fF) | played fit (fF) | error of the fit | error as played | result |" \
        "|---|---|---:|---:|---:|---:|---:|---:|---:|---|"]
    set all {}
    dict for {name data} $figures {
        dict for {class entry} [dict get $data playback classes] {
            foreach point [dict get $entry points] {
                lappend all [dict merge $point [dict create corner $name]]
                lappend lines [format "| %s | %s | %s | %.6f | %.2e | %.6f | %.6f | %+.5f %% | %+.4f %% | %s |" $name $class \
                    [dict get $point side] [dict get $point device] [dict get $point device_re_im] \
                    [dict get $point evaluated] [dict get $point played] \
                    [expr {100 * ([dict get $point evaluated] / [dict get $point device] - 1.0)}] \
                    [expr {100 * [dict get $point error]}] [expr {[dict get $point pass] ? "pass" : "miss"}]]
            }
        }
    }
    set worst [playback::worst $all]
    lappend lines "" [format "The largest miss is %s at %s %sm at %s, %+.4f %%." [dict get $worst class] [dict get $worst side] \
        $micro [dict get $worst corner] [expr {100 * [dict get $worst error]}]] ""
    return $lines
}
