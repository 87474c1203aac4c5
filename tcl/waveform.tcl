namespace eval waveform {}

# WRDATA FILES
proc waveform::read_file {path} {
    set columns {}
    set rows {}
    set line_number 0
    foreach line [split [util::read_file $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$line_number == 1 && ![string is double -strict [lindex $line 0]]} {
            set columns $line
            continue
        }
        if {[llength $columns] && [llength $line] != [llength $columns]} {
            error "$path:$line_number: [llength $line] values where [llength $columns] were expected"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path:$line_number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path: no waveform"
    }
    return $rows
}

# Trapezoid rule over column, from t_from to t_to, with linear interpolation at the ends.
proc waveform::integrate {rows column t_from t_to} {
    set total 0.0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {[llength $previous]} {
            lassign $previous time_0 value_0
            set low [expr {max($time_0, $t_from)}]
            set high [expr {min($time, $t_to)}]
            if {$high > $low} {
                set slope [expr {($value - $value_0) / double($time - $time_0)}]
                set at_low [expr {$value_0 + $slope * ($low - $time_0)}]
                set at_high [expr {$value_0 + $slope * ($high - $time_0)}]
                set total [expr {$total + 0.5 * ($at_low + $at_high) * ($high - $low)}]
            }
        }
        set previous [list $time $value]
    }
    return $total
}

# First time after t_after at which column crosses level in the given direction.
proc waveform::crossing {rows column level direction t_after} {
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {[llength $previous] && $time > $t_after} {
            lassign $previous time_0 value_0
            set rising [expr {$value_0 < $level && $value >= $level}]
            set falling [expr {$value_0 > $level && $value <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                return [expr {$time_0 + ($level - $value_0) * ($time - $time_0) / double($value - $value_0)}]
            }
        }
        set previous [list $time $value]
    }
    error "no $direction crossing of [util::fmt $level] after [util::fmt $t_after] s"
}

proc waveform::value_at {rows column time} {
    set previous {}
    foreach row $rows {
        set now [lindex $row 0]
        if {$now >= $time} {
            if {![llength $previous]} {
                return [lindex $row $column]
            }
            lassign $previous time_0 value_0
            set value [lindex $row $column]
            return [expr {$value_0 + ($value - $value_0) * ($time - $time_0) / double($now - $time_0)}]
        }
        set previous [list $now [lindex $row $column]]
    }
    error "time [util::fmt $time] s lies past the waveform"
}
