# Runs every tests/*.test in its own tclsh. A failure whose test name stands as a
# miss: row in signoff/pending is reported as a listed miss and does not fail the run.
# Test files, their output and this summary are UTF-8 whatever the locale.
encoding system utf-8
fconfigure stdout -encoding utf-8
set folder [file dirname [file normalize [info script]]]
set root [file dirname $folder]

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

set passed 0
set failed 0
set misses {}
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $folder $name}]
}
foreach path $files {
    set status [catch {exec [info nameofexecutable] -encoding utf-8 $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest summary (it stopped early)"
        incr failed
        continue
    }
    incr passed $pass
    # a skipped test is a test that did not run, so it counts against the run
    incr failed $skip
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$name in $listed} {
            lappend misses $name
        } else {
            incr failed
        }
    }
    set unnamed [expr {$fail - [llength [regexp -all -inline -line {^==== \S+ FAILED$} $output]]}]
    incr failed $unnamed
}
if {[llength $misses]} {
    puts "listed misses (signoff/pending): [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
