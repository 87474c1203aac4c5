source [file join [file dirname [info script]] common.tcl]

set corner [config::corner tt_025C_1v80]
unset -nocomplain ::env(ACCRUE_LAUNCHER)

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
# ngspice ends its progress lines with a carriage return alone. The log line of a
# finding counts line feeds, as grep -n does on out.log, and a finding or a value
# that follows a carriage return is still read.
test run-1.12 {an error after progress text on line 3 is reported at log line 3} -body {
    run::parse "p1_delay = 1\nCircuit: x\n Reference value :  1e-08\r Reference value :  2e-08doAnalyses: TRAN:  Timestep too small; time = 2e-08\nline four\n" {p1_delay} deck.sp
} -returnCodes error -result {deck.sp: ngspice: Reference value :  2e-08doAnalyses: TRAN:  Timestep too small; time = 2e-08 (log line 3)}

test run-1.13 {a value and an error line that follow a carriage return are read, with their line numbers} -body {
    set value [run::parse "x\rp1_delay = 2\n" {p1_delay} deck.sp]
    catch {run::parse "p1_delay = 1\n\nprogress\rError: no circuit\n" {p1_delay} deck.sp} message
    list $value $message
} -result {{p1_delay 2} {deck.sp: ngspice: Error: no circuit (log line 3)}}

test run-1.14 {a log is read with its carriage returns, and the last line is its last piece} -setup {
    set path [file join [tcltest::temporaryDirectory] progress.log]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel "one\ntwo\rthree\n"
    close $channel
} -body {
    set text [run::read_log $path]
    list [string length $text] [run::last_line $text] [catch {run::read_log [file join [tcltest::temporaryDirectory] none.log]}]
} -cleanup {
    file delete $path
} -result {14 {log line 2: three} 1}

test run-2.1 {a deck over its point limit is refused before any run} -body {
    set points {}
    for {set index 1} {$index <= 3} {incr index} {
        lappend points [dict create label p$index params {vin 0}]
    }
    deck::make [dict create template tests/cases/levels.sp corner $corner limit 2 points $points \
        fields {cell x instance x inputs x input_current x levels {}}]
} -returnCodes error -result {tests/cases/levels.sp: 3 points, over the limit of 2 a deck}

test run-2.2 {a deck at its point limit is written} -body {
    set points {}
    for {set index 1} {$index <= 2} {incr index} {
        lappend points [dict create label p$index params {vin 0}]
    }
    set deck [deck::make [dict create template tests/cases/levels.sp corner $corner limit 2 points $points \
        fields {cell x instance x inputs x input_current x levels {}}]]
    llength [dict get $deck points]
} -result 2

test run-2.3 {the deck header names the simulator and every included kit file} -body {
    set deck [deck::make [dict create template tests/cases/levels.sp corner $corner points {} \
        fields {cell x instance x inputs x input_current x levels {}}]]
    set lines [split [dict get $deck text] \n]
    list [string match {\* ngspice-*} [lindex $lines 1]] \
         [expr {[llength [lsearch -all -glob $lines {\* kit *}]] > 10}] \
         [llength [lsearch -all -glob $lines {.lib *sky130.lib.spice tt}]]
} -result {1 1 1}

test run-2.4 {an unknown corner fails} -body {
    config::corner nokit_025C_1v80
} -returnCodes error -match glob -result {unknown corner 'nokit_025C_1v80'*}

proc rc_deck {label points} {
    global corner
    set list {}
    set index 0
    foreach value $points {
        lappend list [dict create label p[incr index] params [list rval $value]]
    }
    return [deck::make [dict create template tests/cases/rc_delay.sp corner $corner \
        label "rc_cell tt_025C_1v80 $label" fields {half 0.9 target 0.9} points $list]]
}

# LAUNCHER
test run-3.1 {the launcher prefix is ngspice in batch mode unless ACCRUE_LAUNCHER is set} -body {
    set first [run::prefix]
    set ::env(ACCRUE_LAUNCHER) " "
    list $first [run::prefix]
} -cleanup {
    unset ::env(ACCRUE_LAUNCHER)
} -result {{ngspice -b} {ngspice -b}}

test run-3.2 {a prefix from ACCRUE_LAUNCHER runs the deck} -setup {
    set folder [private_cache]
    set record [file join [tcltest::temporaryDirectory] record_[pid]]
    file mkdir $record
    set ::env(ACCRUE_LAUNCHER) [list sh [accrue::path tests cases launch_record.sh] $record ngspice -b]
    set run::quiet 1
} -body {
    set result [lindex [run::decks [list [rc_deck "delay 0" {1e3}]]] 0]
    list [split [string trim [util::read_file [file join $record arguments]]] \n] \
        [expr {abs([dict get $result p1_delay] - 6.93e-10) < 0.01e-10}]
} -cleanup {
    set run::quiet 0
    unset ::env(ACCRUE_LAUNCHER)
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder $record
} -result {{ngspice -b deck.sp} 1}

test run-3.3 {an ACCRUE_LAUNCHER that is not a Tcl list fails} -setup {
    set folder [private_cache]
    set ::env(ACCRUE_LAUNCHER) "sh \{ngspice -b"
} -body {
    run::decks [list [rc_deck "delay 0" {1e3}]]
} -cleanup {
    unset ::env(ACCRUE_LAUNCHER)
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -returnCodes error -result "ACCRUE_LAUNCHER is not a Tcl list: sh \{ngspice -b"

test run-3.4 {a launcher that is not on the PATH fails before any worker starts} -setup {
    set folder [private_cache]
    set ::env(ACCRUE_LAUNCHER) "no_such_launcher -b"
} -body {
    list [catch {run::decks [list [rc_deck "delay 0" {1e3}]]} message] $message \
        [file exists [accrue::path build run [pid]]]
} -cleanup {
    unset ::env(ACCRUE_LAUNCHER)
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {1 {no_such_launcher is not on the PATH} 0}

# PROGRESS
# One line a finished deck: label (cell, corner, kind), points, seconds, cached or run, decks left
proc progress_lines {decks} {
    set path [file join [tcltest::temporaryDirectory] progress_[pid].txt]
    set run::progress_channel [open $path w]
    try {
        run::decks $decks
    } finally {
        close $run::progress_channel
        set run::progress_channel stdout
    }
    set lines {}
    foreach line [split [string trim [util::read_file $path]] \n] {
        if {![regexp {^(.+?)\s+(\d+) points\s+(\S+) s\s+(\S+)\s+(\d+) left$} $line -> label points seconds how left]} {
            error "unread progress line '$line'"
        }
        lappend lines [list $label $points [util::is_number $seconds] $how $left]
    }
    file delete $path
    return $lines
}

test run-4.1 {progress names each deck, its points, seconds, cached or run, and the decks left} -setup {
    set folder [private_cache]
} -body {
    set cached [rc_deck "delay 0" {1e3 2e3}]
    set run::quiet 1
    run::decks [list $cached]
    set run::quiet 0
    progress_lines [list $cached [rc_deck "delay 1" {1e3 2e3 3e3}]]
} -cleanup {
    set run::quiet 0
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {{{rc_cell tt_025C_1v80 delay 0} 2 1 cached 1} {{rc_cell tt_025C_1v80 delay 1} 3 1 run 0}}

# One deck more than there are workers, so the last waits for a free worker.
test run-4.2 {the count of decks left falls by one for each deck run} -setup {
    set folder [private_cache]
    set run::jobs 2
} -body {
    set decks {}
    foreach rval {1e3 2e3 3e3} {
        lappend decks [rc_deck "delay $rval" [list $rval]]
    }
    set lines [progress_lines $decks]
    list [lsort [lmap line $lines {lindex $line 0}]] [lmap line $lines {lindex $line 3}] [lmap line $lines {lindex $line 4}]
} -cleanup {
    set run::jobs 0
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {{{rc_cell tt_025C_1v80 delay 1e3} {rc_cell tt_025C_1v80 delay 2e3} {rc_cell tt_025C_1v80 delay 3e3}} {run run run} {2 1 0}}

cleanupTests
