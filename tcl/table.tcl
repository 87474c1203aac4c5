namespace eval table {}

# CHECKS
proc table::check_axis {axis name} {
    if {[llength $axis] == 0} {
        error "$name is empty"
    }
    set previous {}
    set position 0
    foreach value $axis {
        incr position
        set value [util::number $value "$name point $position"]
        if {$previous ne "" && $value <= $previous} {
            error "$name is not strictly increasing at point $position ([util::fmt $previous], [util::fmt $value])"
        }
        set previous $value
    }
}

proc table::check {index_1 index_2 values} {
    table::check_axis $index_1 index_1
    table::check_axis $index_2 index_2
    if {[llength $values] != [llength $index_1]} {
        error "table has [llength $values] rows for [llength $index_1] index_1 points"
    }
    set row_number 0
    foreach row $values {
        incr row_number
        if {[llength $row] != [llength $index_2]} {
            error "table row $row_number has [llength $row] values for [llength $index_2] index_2 points"
        }
        set column 0
        foreach value $row {
            incr column
            util::number $value "table value at row $row_number, column $column"
        }
    }
}

proc table::check_1d {index values} {
    table::check_axis $index index_1
    if {[llength $values] != [llength $index]} {
        error "table has [llength $values] values for [llength $index] index_1 points"
    }
    set column 0
    foreach value $values {
        incr column
        util::number $value "table value $column"
    }
}

# INTERVALS
# Lower point of the interval that serves x. Below the axis the first interval
# is used and above it the last, so the table extrapolates linearly.
proc table::interval {axis x} {
    set last [expr {[llength $axis] - 1}]
    if {$last == 0 || $x <= [lindex $axis 0]} {
        return 0
    }
    if {$x >= [lindex $axis end]} {
        return [expr {$last - 1}]
    }
    set lower 0
    set upper $last
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {$x >= [lindex $axis $middle]} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return $lower
}

# A one-point axis gives the upper point equal to the lower one and a zero
# fraction, so that axis drops out of the sum.
proc table::span {axis x} {
    set lower [table::interval $axis $x]
    if {[llength $axis] == 1} {
        return [list $lower $lower 0.0]
    }
    set upper [expr {$lower + 1}]
    set low [lindex $axis $lower]
    set high [lindex $axis $upper]
    return [list $lower $upper [expr {($x - $low) / double($high - $low)}]]
}

# LOOKUP
proc table::interpolate {index_1 index_2 values x y} {
    table::check $index_1 $index_2 $values
    set x [util::number $x "index_1 lookup value"]
    set y [util::number $y "index_2 lookup value"]
    lassign [table::span $index_1 $x] i0 i1 dx
    lassign [table::span $index_2 $y] j0 j1 dy
    set y00 [lindex $values $i0 $j0]
    set y10 [lindex $values $i1 $j0]
    set y01 [lindex $values $i0 $j1]
    set y11 [lindex $values $i1 $j1]
    return [expr {(1.0 - $dx) * (1.0 - $dy) * $y00
                  + $dx * (1.0 - $dy) * $y10
                  + $dx * $dy * $y11
                  + (1.0 - $dx) * $dy * $y01}]
}

proc table::interpolate_1d {index values x} {
    table::check_1d $index $values
    set x [util::number $x "index_1 lookup value"]
    lassign [table::span $index $x] i0 i1 dx
    return [expr {(1.0 - $dx) * [lindex $values $i0] + $dx * [lindex $values $i1]}]
}
