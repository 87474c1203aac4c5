source [file join [file dirname [info script]] common.tcl]

# SAMPLED SURFACE
# f = x*y + 2x + 3y^2 has four different corners in every cell. Bilinear
# interpolation keeps the x*y and 2x terms and replaces 3y^2 by its chord, so
# the expected value inside or beyond a cell is closed in form.
proc surface {x y} {
    return [expr {$x * $y + 2.0 * $x + 3.0 * $y * $y}]
}

proc chord {x y y0 y1} {
    return [expr {$x * $y + 2.0 * $x + 3.0 * (($y0 + $y1) * $y - $y0 * $y1)}]
}

set index_1 {0.5 1.0 2.5 4.0}
set index_2 {0.1 0.3 1.0 2.2}
set values [lmap x $index_1 {lmap y $index_2 {surface $x $y}}]

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]
            || abs($got - $want) > 1e-12 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc lookup {x y} {
    return [table::interpolate $::index_1 $::index_2 $::values $x $y]
}

# INTERPOLATION
test table-1.1 {every grid point returns its own value} -body {
    set misses {}
    foreach x $index_1 {
        foreach y $index_2 {
            if {![near [surface $x $y] [lookup $x $y]]} {
                lappend misses "$x,$y"
            }
        }
    }
    set misses
} -result {}

test table-1.2 {a worked point inside a cell} -body {
    # rows at y 0.3 and 1.0: 2.57 + (0.7/1.5)*3.45 = 4.18 and 6 + (0.7/1.5)*4.5 = 8.1
    # then 4.18 + (0.3/0.7)*3.92 = 5.86
    lookup 1.7 0.6
} -match near -result 5.86

test table-1.3 {off the grid in both axes at once} -body {
    list [lookup 0.8 0.2] [lookup 2.0 1.6] [lookup 1.2 0.9]
} -match near -result [list [chord 0.8 0.2 0.1 0.3] [chord 2.0 1.6 1.0 2.2] [chord 1.2 0.9 0.3 1.0]]

test table-1.4 {the last interval of both axes} -body {
    lookup 3.1 1.9
} -match near -result [chord 3.1 1.9 1.0 2.2]

test table-1.5 {extrapolation below index_1 uses the first interval} -body {
    lookup 0.2 0.6
} -match near -result [chord 0.2 0.6 0.3 1.0]

test table-1.6 {extrapolation above index_1 uses the last interval} -body {
    lookup 5.0 0.6
} -match near -result [chord 5.0 0.6 0.3 1.0]

test table-1.7 {extrapolation below index_2 uses the first interval} -body {
    lookup 1.7 0.02
} -match near -result [chord 1.7 0.02 0.1 0.3]

test table-1.8 {extrapolation above index_2 uses the last interval} -body {
    lookup 1.7 3.0
} -match near -result [chord 1.7 3.0 1.0 2.2]

test table-1.9 {extrapolation beyond both axes at once} -body {
    list [lookup 6.0 4.0] [lookup 0.1 0.0]
} -match near -result [list [chord 6.0 4.0 1.0 2.2] [chord 0.1 0.0 0.1 0.3]]

test table-1.10 {a one-point index_1 is constant along it} -body {
    set row [list [lmap y $index_2 {surface 2.0 $y}]]
    list [table::interpolate {2.0} $index_2 $row 0.0 0.6] \
        [table::interpolate {2.0} $index_2 $row 9.0 0.6]
} -match near -result [list [chord 2.0 0.6 0.3 1.0] [chord 2.0 0.6 0.3 1.0]]

test table-1.11 {a one-point index_2 is constant along it} -body {
    set column [lmap x $index_1 {list [surface $x 0.3]}]
    list [table::interpolate $index_1 {0.3} $column 1.7 0.0] \
        [table::interpolate $index_1 {0.3} $column 1.7 5.0]
} -match near -result {4.18 4.18}

test table-1.12 {a one-by-one table is its value} -body {
    table::interpolate {1.0} {2.0} {{7.5}} 30.0 -4.0
} -result 7.5

# ONE AXIS
set points {0.1 0.4 1.5}
set squares {0.01 0.16 2.25}

test table-2.1 {1-D grid points, interior and both extrapolations} -body {
    list [table::interpolate_1d $points $squares 0.4] \
        [table::interpolate_1d $points $squares 1.0] \
        [table::interpolate_1d $points $squares 0.0] \
        [table::interpolate_1d $points $squares 2.0]
} -match near -result [list 0.16 [expr {0.16 + 0.6 / 1.1 * 2.09}] [expr {0.01 - 0.1 / 0.3 * 0.15}] [expr {2.25 + 0.5 / 1.1 * 2.09}]]

test table-2.2 {a one-point 1-D table is constant} -body {
    list [table::interpolate_1d {0.5} {3.0} 0.0] [table::interpolate_1d {0.5} {3.0} 2.0]
} -result {3.0 3.0}

# ERRORS
test table-3.1 {a repeated index_1 point fails} -body {
    table::interpolate {0.5 1.0 1.0} {0.1 0.3} {{1 2} {3 4} {5 6}} 0.7 0.2
} -returnCodes error -result {index_1 is not strictly increasing at point 3 (1, 1)}

test table-3.2 {a falling index_2 fails} -body {
    table::interpolate {0.5 1.0} {0.3 0.1} {{1 2} {3 4}} 0.7 0.2
} -returnCodes error -result {index_2 is not strictly increasing at point 2 (0.3, 0.1)}

test table-3.3 {a missing row fails} -body {
    table::interpolate {0.5 1.0 2.0} {0.1 0.3} {{1 2} {3 4}} 0.7 0.2
} -returnCodes error -result {table has 2 rows for 3 index_1 points}

test table-3.4 {a short row fails} -body {
    table::interpolate {0.5 1.0} {0.1 0.3} {{1 2} {3}} 0.7 0.2
} -returnCodes error -result {table row 2 has 1 values for 2 index_2 points}

test table-3.5 {a word among the values fails} -body {
    table::interpolate {0.5 1.0} {0.1 0.3} {{1 2} {3 nan4}} 0.7 0.2
} -returnCodes error -result {table value at row 2, column 2: 'nan4' is not a number}

test table-3.6 {a word in an index fails} -body {
    table::interpolate {0.5 1.0} {0.1 x} {{1 2} {3 4}} 0.7 0.2
} -returnCodes error -result {index_2 point 2: 'x' is not a number}

test table-3.7 {a word as the lookup point fails} -body {
    table::interpolate {0.5 1.0} {0.1 0.3} {{1 2} {3 4}} 0.7 {}
} -returnCodes error -result {index_2 lookup value: '' is not a number}

test table-3.8 {an empty index fails} -body {
    table::interpolate {} {0.1 0.3} {} 0.7 0.2
} -returnCodes error -result {index_1 is empty}

test table-3.9 {a 1-D table of the wrong length fails} -body {
    table::interpolate_1d {0.1 0.4 1.5} {1 2} 0.2
} -returnCodes error -result {table has 2 values for 3 index_1 points}

test table-3.10 {a 1-D index that falls fails} -body {
    table::interpolate_1d {0.1 0.4 0.2} {1 2 3} 0.2
} -returnCodes error -result {index_1 is not strictly increasing at point 3 (0.4, 0.2)}

test table-3.11 {a word among 1-D values fails} -body {
    table::interpolate_1d {0.1 0.4} {1 -} 0.2
} -returnCodes error -result {table value 2: '-' is not a number}

cleanupTests
