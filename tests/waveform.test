source [file join [file dirname [info script]] common.tcl]

test waveform-1.1 {the trapezoid rule over a ramp, cut inside a sample step} -body {
    set rows {{0 0} {1 1} {2 2} {3 3}}
    list [waveform::integrate $rows 1 0 3] [waveform::integrate $rows 1 0.5 2.5]
} -result {4.5 3.0}

test waveform-1.2 {crossings in each direction, after a given time} -body {
    set rows {{0 0} {1 2} {2 0} {3 2}}
    list [waveform::crossing $rows 1 1 rise 0] [waveform::crossing $rows 1 1 fall 0] \
         [waveform::crossing $rows 1 1 rise 1.5]
} -result {0.5 1.5 2.5}

test waveform-1.3 {a crossing that never comes fails} -body {
    waveform::crossing {{0 0} {1 0.2}} 1 1 rise 0
} -returnCodes error -match glob -result {no rise crossing*}

test waveform-1.4 {a garbled waveform line fails with its line} -body {
    set path [file join [tcltest::temporaryDirectory] garbled.dat]
    set channel [open $path w]
    puts $channel "time v(a)\n0 0\n1 x1\n"
    close $channel
    waveform::read_file $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*garbled.dat:3: 'x1' is not a number}

test waveform-1.5 {a missing waveform fails} -body {
    waveform::read_file [file join [tcltest::temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {cannot read*absent.dat}

cleanupTests
