source [file join [file dirname [info script]] common.tcl]

# tests/all.tcl in a tree of its own, with one passing and one failing test
proc runner_tree {pending extra} {
    set root [file join [tcltest::temporaryDirectory] runner_[clock microseconds]]
    file mkdir [file join $root tests] [file join $root signoff]
    file copy [accrue::path tests all.tcl] [file join $root tests all.tcl]
    set channel [open [file join $root signoff pending] w]
    puts -nonewline $channel $pending
    close $channel
    set channel [open [file join $root tests sample.test] w]
    puts $channel "package require tcltest\nnamespace import ::tcltest::*"
    puts $channel "test sample-1 {passes} -body {expr 1} -result 1"
    puts $channel "test sample-2 {fails} -body {expr 1} -result 2"
    puts $channel $extra
    puts $channel "cleanupTests"
    close $channel
    return $root
}

proc run_tree {root} {
    set code [catch {exec [info nameofexecutable] [file join $root tests all.tcl]} output]
    set lines [lsearch -all -inline -not [split [string trim $output] \n] {child process exited abnormally}]
    file delete -force $root
    return [list $code [lindex $lines end]]
}

test runner-1.1 {a failure listed as a miss does not fail the run} -body {
    run_tree [runner_tree "miss:test:sample-2  fails on purpose, 1 against 2\n" ""]
} -result {0 {1 passed, 0 failed}}

test runner-1.2 {an unlisted failure fails the run} -body {
    run_tree [runner_tree "miss:test:sample-9  another case\n" ""]
} -result {1 {1 passed, 1 failed}}

test runner-1.3 {a skipped test counts as failed} -body {
    run_tree [runner_tree "miss:test:sample-2  fails on purpose\n" "test sample-3 {skipped} -constraints never -body {expr 1} -result 1"]
} -result {1 {1 passed, 1 failed}}

test runner-1.4 {a test file that stops before its summary fails} -body {
    run_tree [runner_tree "miss:test:sample-2  fails on purpose\n" "error {stopped early}"]
} -result {1 {0 passed, 1 failed}}

cleanupTests
