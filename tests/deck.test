source [file join [file dirname [info script]] common.tcl]

set corner [config::corner tt_025C_1v80]

proc private_cache {} {
    set folder [file join [tcltest::temporaryDirectory] cache_[pid]_[clock microseconds]]
    file mkdir $folder
    set ::env(ACCRUE_CACHE) $folder
    return $folder
}

proc divider_points {count} {
    set points {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend points [dict create label p$index \
            params [list top [expr {1000 * $index}] bottom [expr {3000.0 / $index}] bias [expr {0.5 + 0.1 * $index}]]]
    }
    return $points
}

# FIELDS
test deck-1.1 {a field left unfilled names its template line} -body {
    deck::fill "* title\nR1 a b {value}\n" {} decks/example.sp
} -returnCodes error -result {decks/example.sp:2: no value for the field {value}}

test deck-1.2 {a template that does not start with its title line fails} -setup {
    set path [file join [tcltest::temporaryDirectory] untitled.sp]
    util::write_file $path "R1 a 0 1k\n.end\n"
} -body {
    deck::make [dict create template $path corner $corner]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*untitled.sp:1: a deck template starts with its title line}

test deck-1.3 {a missing template fails with its path} -body {
    deck::make [dict create template nosuch corner $corner]
} -returnCodes error -match glob -result {no deck template */decks/nosuch.sp}

# SWEEPS
test deck-2.1 {one session sweeps three .param values over every point} -body {
    set deck [deck::make [dict create template tests/cases/divider.sp corner $corner points [divider_points 3]]]
    set text [dict get $deck text]
    list [regexp -all -line {^alterparam top = } $text] [regexp -all -line {^alterparam bias = } $text] \
        [regexp -all -line {^reset$} $text] [regexp -all -line {^\.control$} $text] [dict get $deck expect]
} -result {3 3 3 1 {p1_mid p1_mark p2_mid p2_mark p3_mid p3_mark}}

test deck-2.2 {a real sweep returns each point's own value in one ngspice run} -setup {
    set folder [private_cache]
    set run::quiet 1
} -body {
    set deck [deck::make [dict create template tests/cases/divider.sp corner $corner points [divider_points 4]]]
    set result [lindex [run::decks [list $deck]] 0]
    set errors {}
    foreach point [divider_points 4] {
        dict with point {}
        set expected [expr {[dict get $params bias] * [dict get $params bottom] / ([dict get $params top] + [dict get $params bottom])}]
        lappend errors [expr {abs([dict get $result ${label}_mid] - $expected) < 1e-9}]
    }
    list $errors [llength [glob -directory $folder *]]
} -cleanup {
    set run::quiet 0
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {{1 1 1 1} 1}

test deck-2.3 {a sweep one point past its limit is refused before any run} -body {
    deck::make [dict create template tests/cases/divider.sp corner $corner limit 3 points [divider_points 4]]
} -returnCodes error -result {tests/cases/divider.sp: 4 points, over the limit of 3 a deck}

test deck-2.4 {a sweep at its limit is written} -body {
    llength [dict get [deck::make [dict create template tests/cases/divider.sp corner $corner limit 4 points [divider_points 4]]] points]
} -result 4

test deck-2.5 {the default limit refuses one point past it} -body {
    deck::make [dict create template tests/cases/divider.sp corner $corner points [divider_points [expr {$deck::point_limit + 1}]]]
} -returnCodes error -result "tests/cases/divider.sp: [expr {$deck::point_limit + 1}] points, over the limit of $deck::point_limit a deck"

test deck-2.6 {a garbled point label is refused} -body {
    deck::make [dict create template tests/cases/divider.sp corner $corner points {{label P-1 params {top 1}}}]
} -returnCodes error -result {tests/cases/divider.sp: bad point label 'P-1'}

test deck-2.7 {points for a template without a point block are refused} -setup {
    set path [file join [tcltest::temporaryDirectory] blockless.sp]
    util::write_file $path "* no block
R1 a 0 1k
.end
"
} -body {
    deck::make [dict create template $path corner $corner points {{label p1 params {top 1}}}]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*blockless.sp: points given but the template has no '*> point' block}

test deck-2.8 {a point parameter that no .param line declares is refused} -body {
    deck::make [dict create template tests/cases/divider.sp corner $corner points {{label p1 params {top 1 botom 2}}}]
} -returnCodes error -result {tests/cases/divider.sp: point p1 sets 'botom', which no .param line of the deck declares}

test deck-2.9 {a declared parameter is accepted whatever its case} -body {
    llength [dict get [deck::make [dict create template tests/cases/divider.sp corner $corner points {{label p1 params {TOP 1}}}]] points]
} -result 1

cleanupTests
