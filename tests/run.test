source [file join [file dirname [info script]] common.tcl]

set corner [config::corner tt_025C_1v80]

proc private_cache {} {
    set folder [file join [tcltest::temporaryDirectory] cache_[pid]_[clock microseconds]]
    file mkdir $folder
    set ::env(ACCRUE_CACHE) $folder
    return $folder
}

# PARSING
test run-1.1 {a value is read by name} -body {
    run::parse "x = 1\np1_delay = 2.5e-11 targ= 3\n" {p1_delay} deck.sp
} -result {p1_delay 2.5e-11}

foreach {case line} {
    2 {could not find a valid modelname for instance xm1}
    3 {Error: circuit not parsed.}
    4 {Warning from checkvalid: vector p1_delay is not available or has zero length.}
    5 {meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1 failed!}
    6 {warning, can't find model 'cload' from line}
} {
    test run-1.$case "an ngspice error line fails the deck: $line" -body {
        run::parse "p1_delay = 1\n$line\n" {p1_delay} decks/arc.sp
    } -returnCodes error -match glob -result "decks/arc.sp: ngspice: *(log line 2)"
}

test run-1.7 {a missing name fails} -body {
    run::parse "p1_delay = 1\n" {p1_delay p1_slew} deck.sp
} -returnCodes error -result {deck.sp: ngspice printed no value for p1_slew}

test run-1.8 {a non-numeric value fails} -body {
    run::parse "p1_delay = nan\n" {p1_delay} deck.sp
} -returnCodes error -result {deck.sp: p1_delay = nan is not a number (log line 1)}

test run-1.9 {a name printed twice fails} -body {
    run::parse "p1_delay = 1\np1_delay = 2\n" {p1_delay} deck.sp
} -returnCodes error -result {deck.sp: p1_delay is printed twice (log line 2)}

test run-1.10 {a point that ran the previous circuit after a failed reset fails} -body {
    run::check_marks {p1_mark 1 p2_mark 1} {{label p1} {label p2}} deck.sp
} -returnCodes error -result {deck.sp: point p2 ran the circuit of point 1 (a failed reset)}

test run-1.11 {marks in order pass} -body {
    run::check_marks {p1_mark 1 p2_mark 2} {{label p1} {label p2}} deck.sp
} -result {}

# DECKS
test run-2.1 {a deck over its point limit is refused before any run} -body {
    set points {}
    for {set index 1} {$index <= 3} {incr index} {
        lappend points [dict create label p$index params {vin 0}]
    }
    deck::make [dict create template levels corner $corner limit 2 points $points \
        fields {cell x instance x inputs x input_current x levels {}}]
} -returnCodes error -result {decks/levels.sp: 3 points, over the limit of 2 a deck}

test run-2.2 {a deck at its point limit is written} -body {
    set points {}
    for {set index 1} {$index <= 2} {incr index} {
        lappend points [dict create label p$index params {vin 0}]
    }
    set deck [deck::make [dict create template levels corner $corner limit 2 points $points \
        fields {cell x instance x inputs x input_current x levels {}}]]
    llength [dict get $deck points]
} -result 2

test run-2.3 {the deck header names the simulator and every included kit file} -body {
    set deck [deck::make [dict create template levels corner $corner points {} \
        fields {cell x instance x inputs x input_current x levels {}}]]
    set lines [split [dict get $deck text] \n]
    list [string match {\* ngspice-*} [lindex $lines 1]] \
         [expr {[llength [lsearch -all -glob $lines {\* kit *}]] > 10}] \
         [llength [lsearch -all -glob $lines {.lib *sky130.lib.spice tt}]]
} -result {1 1 1}

test run-2.4 {an unknown corner fails} -body {
    config::corner nokit_025C_1v80
} -returnCodes error -match glob -result {unknown corner 'nokit_025C_1v80'*}

# CACHE
test run-3.1 {the key follows the deck text} -body {
    expr {[cache::key "* a\nR1 a 0 1k\n"] ne [cache::key "* a\nR1 a 0 2k\n"]}
} -result 1

test run-3.2 {a stored entry reads back, and a garbled one counts as absent and is removed} -setup {
    set folder [private_cache]
} -body {
    set key [cache::key "* deck text"]
    cache::store $key "* deck text" {p1_x 1.5}
    set first [cache::lookup $key {p1_x}]
    set channel [open [file join $folder $key result.txt] w]
    puts $channel "p1_x = one and a half"
    close $channel
    set second [cache::lookup $key {p1_x}]
    list $first $second [file exists [file join $folder $key]]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {{p1_x 1.5} {} 0}

test run-3.3 {an entry missing an expected name counts as absent} -setup {
    set folder [private_cache]
} -body {
    set key [cache::key "* other text"]
    cache::store $key "* other text" {p1_x 1.5}
    cache::lookup $key {p1_x p1_y}
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {}

test run-3.4 {a second store of one key leaves one whole entry} -setup {
    set folder [private_cache]
} -body {
    set key [cache::key "* same text"]
    cache::store $key "* same text" {p1_x 1.5}
    cache::store $key "* same text" {p1_x 1.5}
    list [llength [glob -directory $folder *]] [cache::lookup $key {p1_x}]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {1 {p1_x 1.5}}

test run-3.5 {a changed netlist changes the key of the deck that inlines it} -body {
    set spec [dict create template levels corner $corner points {} \
        fields {cell x instance x inputs x input_current x levels {}}]
    set first [deck::make [dict merge $spec {netlist ".subckt cell a b\nR1 a b 1k\n.ends"}]]
    set second [deck::make [dict merge $spec {netlist ".subckt cell a b\nR1 a b 2k\n.ends"}]]
    expr {[cache::key [dict get $first text]] ne [cache::key [dict get $second text]]}
} -result 1

# NGSPICE
# An nfet_01v8 of 30 um length lies past the last model bin (20.2 um).
test run-4.1 {a model-bin error in a real run fails the deck and caches nothing} -setup {
    set folder [private_cache]
} -body {
    set text "* bin test\n[join [kit::model_lines $corner] \n]\n.param len=1\nVg g 0 1.8\nVd d 0 1.8\nXm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l='len'\n.control\nset numdgt=12\nop\nlet p1_id = i(vd)\nprint p1_id\n.endc\n.end\n"
    set good [dict create text $text expect {p1_id} points {} label good]
    set bad [dict create text [string map {.param\ len=1 .param\ len=30} $text] expect {p1_id} points {} label bad]
    set run::quiet 1
    set first [catch {run::decks [list $good]} message]
    set second [catch {run::decks [list $bad]} failure]
    list $first $second [string match {*could not find a valid modelname*} $failure] \
        [llength [glob -nocomplain -directory $folder *]]
} -cleanup {
    set run::quiet 0
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {0 1 1 1}

cleanupTests
