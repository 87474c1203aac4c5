namespace eval grid {
    # Points per axis after refinement. The kit inverter's falling table needs 15 loads at tt.
    variable axis_limit 16
    # A deck holds a whole 7 x 7 table, because loading the models takes 8 to 10 s of
    # each deck while a point takes 0.15 to 1.2 s, and the pool keeps the cores busy.
    variable chunk 49
    variable quantities {delay_in_rise delay_in_fall slew_in_rise slew_in_fall energy_in_rise energy_in_fall}
    # A committed library whose grids the characterisation keeps (bin/accrue char --grids).
    # Each table then runs its grid and one round of midpoints, and a midpoint that would
    # need a split fails the run, so CI grows no grid and runs no refinement rounds.
    variable committed {}
    variable committed_library {}
}

# The base grid's input transitions, those of the templates of a cell's kit (the adapter's
# kit_slews, ns), in seconds
proc grid::slews {description} {
    return [lmap value [set ::[config::cell_adapter $description]::kit_slews] {grid::round [expr {$value * 1e-9}]}]
}

# Seven external loads: the bare output (0 F), then loads spaced by ratio from 0.5 fF to
# the drive limit, from the second of seven on. The bare point takes the place of the
# first ratio load, because OpenSTA extrapolates below a table's first index without
# a word, and an unconnected output presents no more than its own pin.
proc grid::loads {limit {first 0.5e-15} {count 7}} {
    if {$limit <= $first} {
        error "drive limit [util::fmt $limit] F is not above the first load [util::fmt $first] F"
    }
    set ratio [expr {pow($limit / $first, 1.0 / ($count - 1))}]
    set loads {0.0}
    for {set index 1} {$index < $count} {incr index} {
        lappend loads [grid::round [expr {$index == $count - 1 ? $limit : $first * pow($ratio, $index)}]]
    }
    return $loads
}

# Seven significant digits, as the tables and the written library hold a figure.
proc grid::round {value} {
    return [expr {double([format %.6e $value])}]
}

# A three-state output's tables are indexed by total net capacitance, so that OpenSTA,
# which adds the driver's own pin capacitance to its net, looks them up on the grid.
# The first index is c_z itself, a Z with nothing on it, and the other six add the
# external loads. c_z must already be rounded by grid::round, because the library
# writes it as the output's capacitance.
proc grid::net_loads {c_z limit {first 0.5e-15} {count 7}} {
    if {![string is double -strict $c_z] || $c_z <= 0} {
        error "output capacitance '$c_z' is not a positive number of farads"
    }
    if {[grid::round $c_z] != $c_z} {
        error "output capacitance [util::fmt $c_z] F is not rounded to seven digits"
    }
    return [lmap load [grid::loads $limit $first $count] {grid::round [expr {$c_z + $load}]}]
}

proc grid::key {slew load} {
    return [format %.6e,%.6e $slew $load]
}

proc grid::midpoints {values} {
    set middles {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend middles [expr {($low + $high) / 2.0}]
    }
    return $middles
}

# Half the accuracy bound: 2.5 % or 1 ps for times, 2.5 % or 1 fJ for energy.
proc grid::allowed {quantity value} {
    set floor [expr {[string match energy* $quantity] ? 1e-15 : 1e-12}]
    return [expr {max(0.025 * abs($value), $floor)}]
}

# One-dimensional check of an interval: the midpoint against the straight line
# between its ends. Returns the miss beyond the allowance, or 0.
proc grid::miss {quantity low high middle} {
    set line [expr {($low + $high) / 2.0}]
    set error [expr {abs($middle - $line)}]
    set allowance [grid::allowed $quantity $middle]
    return [expr {$error > $allowance ? $error : 0.0}]
}

proc grid::insert_sorted {values extra} {
    return [lsort -real -unique [concat $values $extra]]
}

# Refine a table until every interval midpoint in both axes lies within half the
# bound of bilinear interpolation, or an axis reaches its point limit.
# simulate is a command prefix called with a list of {slew load} pairs; it returns
# a dict of grid::key -> point dict. Where an axis has room for fewer splits than
# miss, the intervals that miss by the most against their allowance are split first.
proc grid::refine {simulate slews loads {quantities {}} {label table}} {
    variable axis_limit
    variable committed
    if {![llength $quantities]} {
        set quantities $grid::quantities
    }
    set points [{*}$simulate [grid::pairs $slews $loads]]
    set misses {}
    set round 0
    while 1 {
        incr round
        set checks {}
        foreach middle [grid::midpoints $slews] {
            foreach load $loads {
                lappend checks [list $middle $load]
            }
        }
        foreach slew $slews {
            foreach middle [grid::midpoints $loads] {
                lappend checks [list $slew $middle]
            }
        }
        set points [dict merge $points [{*}$simulate [grid::missing $points $checks]]]

        set split_slews {}
        set split_loads {}
        set misses {}
        foreach low [lrange $slews 0 end-1] high [lrange $slews 1 end] middle [grid::midpoints $slews] {
            foreach load $loads {
                foreach quantity $quantities {
                    set miss [grid::miss $quantity \
                        [dict get $points [grid::key $low $load] $quantity] \
                        [dict get $points [grid::key $high $load] $quantity] \
                        [dict get $points [grid::key $middle $load] $quantity]]
                    if {$miss > 0} {
                        set split_slews [grid::worse $split_slews $middle \
                            [expr {$miss / [grid::allowed $quantity [dict get $points [grid::key $middle $load] $quantity]]}]]
                        lappend misses [list $quantity $middle $load $miss slew $low $high]
                    }
                }
            }
        }
        foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] middle [grid::midpoints $loads] {
            foreach slew $slews {
                foreach quantity $quantities {
                    set miss [grid::miss $quantity \
                        [dict get $points [grid::key $slew $low] $quantity] \
                        [dict get $points [grid::key $slew $high] $quantity] \
                        [dict get $points [grid::key $slew $middle] $quantity]]
                    if {$miss > 0} {
                        set split_loads [grid::worse $split_loads $middle \
                            [expr {$miss / [grid::allowed $quantity [dict get $points [grid::key $slew $middle] $quantity]]}]]
                        lappend misses [list $quantity $slew $middle $miss load $low $high]
                    }
                }
            }
        }
        if {[llength $misses] == 0} {
            break
        }
        set new_slews [grid::insert_sorted $slews [grid::first_splits $split_slews [expr {$axis_limit - [llength $slews]}]]]
        set new_loads [grid::insert_sorted $loads [grid::first_splits $split_loads [expr {$axis_limit - [llength $loads]}]]]
        if {[llength $new_slews] == [llength $slews] && [llength $new_loads] == [llength $loads]} {
            break
        }
        if {$committed ne ""} {
            error [grid::split_needed $label $misses]
        }
        set slews $new_slews
        set loads $new_loads
        set points [dict merge $points [{*}$simulate [grid::missing $points [grid::pairs $slews $loads]]]]
    }
    return [dict create index_1 $slews index_2 $loads points $points misses $misses rounds $round]
}

# The error of a committed grid that a midpoint would split: the worst miss against its
# allowance, with its table and interval.
proc grid::split_needed {label misses} {
    set worst {}
    set worst_score -1.0
    foreach miss $misses {
        lassign $miss quantity slew load error axis low high
        set score [expr {$error / [grid::allowed $quantity [expr {$axis eq "slew" ? $slew : $load}]]}]
        if {$score > $worst_score} {
            set worst $miss
            set worst_score $score
        }
    }
    lassign $worst quantity slew load error axis low high
    set unit [expr {[string match energy* $quantity] ? "fJ" : "ps"}]
    set scale [expr {$unit eq "fJ" ? 1e15 : 1e12}]
    if {$axis eq "slew"} {
        set where [format "between the input transitions %.7g and %.7g ns at %.7g pF" \
            [expr {$low * 1e9}] [expr {$high * 1e9}] [expr {$load * 1e12}]]
    } else {
        set where [format "between the loads %.7g and %.7g pF at %.7g ns" \
            [expr {$low * 1e12}] [expr {$high * 1e12}] [expr {$slew * 1e9}]]
    }
    return [format "%s: the committed grid needs a split (%d midpoints miss): %s misses its midpoint %s by %.3g %s, past half the bound; 'make lib' grows the grid" \
        $label [llength $misses] $quantity $where [expr {$error * $scale}] $unit]
}

# The committed library's grid of one arc: index_1 and index_2 of the first table of its
# timing group, in the order cell_rise, cell_fall, rise_transition, fall_transition.
# Without a committed library the given grid stands.
proc grid::start {cell related pin type slews {loads {}}} {
    variable committed
    variable committed_library
    if {$committed eq ""} {
        return [list $slews $loads]
    }
    if {$committed_library eq "" || [dict get $committed_library path] ne $committed} {
        set committed_library [liberty::read $committed]
    }
    set found {}
    foreach arc [dict get [liberty::cell $committed_library $cell] timing] {
        if {[dict get $arc related] ne $related || [dict get $arc pin] ne $pin || [dict get $arc type] ne $type} {
            continue
        }
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            if {[dict exists $arc $table index_1]} {
                set found [dict get $arc $table]
                break
            }
        }
    }
    if {![dict size $found]} {
        error "$committed: $cell has no $type table from $related to $pin to take its grid from"
    }
    # The library writes an index with ten digits (util::fmt), and a split's midpoint can
    # need nine, so the values are kept at ten digits rather than grid::round's seven.
    set index_1 [lmap value [dict get $found index_1] {expr {double([util::fmt $value])}}]
    set index_2 [expr {[dict exists $found index_2] ? [lmap value [dict get $found index_2] {expr {double([util::fmt $value])}}] : {}}]
    return [list $index_1 $index_2]
}

# Keep the largest score of each midpoint.
proc grid::worse {scores middle score} {
    if {![dict exists $scores $middle] || $score > [dict get $scores $middle]} {
        dict set scores $middle $score
    }
    return $scores
}

# The midpoints to split, at most room of them, the worst first.
proc grid::first_splits {scores room} {
    if {$room <= 0} {
        return {}
    }
    set ranked [lsort -real -decreasing -stride 2 -index 1 $scores]
    return [lrange [dict keys $ranked] 0 $room-1]
}

proc grid::pairs {slews loads} {
    set pairs {}
    foreach slew $slews {
        foreach load $loads {
            lappend pairs [list $slew $load]
        }
    }
    return $pairs
}

proc grid::missing {points pairs} {
    set wanted {}
    foreach pair $pairs {
        if {![dict exists $points [grid::key {*}$pair]]} {
            lappend wanted $pair
        }
    }
    return [lsort -unique $wanted]
}

proc grid::table {result quantity} {
    set rows {}
    foreach slew [dict get $result index_1] {
        set row {}
        foreach load [dict get $result index_2] {
            lappend row [dict get $result points [grid::key $slew $load] $quantity]
        }
        lappend rows $row
    }
    return $rows
}
