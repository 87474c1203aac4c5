# Test files, their output and this summary are UTF-8 whatever the locale.
encoding system utf-8
fconfigure stdout -encoding utf-8
set folder [file dirname [file normalize [info script]]]
set root [file dirname $folder]

# A failing test named by a miss:test: row of signoff/pending is a listed miss, which
# is reported and does not fail the run.
set listed {}
set pending [file join $root signoff pending]
if {[file exists $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^miss:test:(\S+)} $line -> name]} {
            lappend listed $name
        }
    }
    close $channel
}

# test files at once, by default the machine's cores
set jobs 0
if {[lindex $argv 0] eq "-j"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "-j takes a positive count"
        exit 2
    }
}
if {$jobs == 0} {
    if {[catch {exec nproc} jobs] || ![string is integer -strict $jobs] || $jobs < 1} {
        set jobs 1
    }
}

set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $folder $name}]
}

# FILES IN PARALLEL
# Each file's output is kept whole and printed when the file ends, so the lines of two
# files never mix. A file that runs its own ngspice pool then shares the cores with
# the other files, which only slows it.
set queue $files
set running 0
array set output {}

proc start_next {} {
    global queue running jobs output
    while {[llength $queue] && $running < $jobs} {
        set queue [lassign $queue path]
        set channel [open |[list [info nameofexecutable] -encoding utf-8 $path 2>@1] r]
        fconfigure $channel -blocking 0 -encoding utf-8
        set output($path) ""
        set ::started($path) [clock milliseconds]
        fileevent $channel readable [list file_output $channel $path]
        incr running
    }
}

proc file_output {channel path} {
    global running output done
    append output($path) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    puts -nonewline $output($path)
    puts [format "%s: %.1f s" [file tail $path] [expr {([clock milliseconds] - $::started($path)) / 1000.0}]]
    flush stdout
    incr running -1
    start_next
    if {$running == 0} {
        set done 1
    }
}

start_next
if {$running > 0} {
    vwait done
}

set passed 0
set failed 0
set misses {}
foreach path $files {
    set text $output($path)
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest summary (it stopped early)"
        incr failed
        continue
    }
    incr passed $pass
    # a skipped test is a test that did not run, so it counts against the run
    incr failed $skip
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {
        if {$name in $listed} {
            lappend misses $name
        } else {
            incr failed
        }
    }
    set unnamed [expr {$fail - [llength [regexp -all -inline -line {^==== \S+ FAILED$} $text]]}]
    incr failed $unnamed
}
if {[llength $misses]} {
    puts "listed misses (signoff/pending): [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
