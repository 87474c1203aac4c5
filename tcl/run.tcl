namespace eval run {
    variable launcher {ngspice -b}
    variable jobs 0
    variable quiet 0
    variable progress_channel stdout
    # ngspice lines that void a deck, the specific ones first so that a message names its cause
    variable error_patterns {
        {(?i)could not find a valid modelname}
        {(?i)circuit not parsed}
        {(?i)can't find model}
        {(?i)\mfailed\M}
        {(?i)no such vector}
        {(?i)is not available}
        {(?i)timestep too small}
        {(?i)unknown subckt}
        {(?i)unable to find definition}
        {(?i)fatal}
        {(?i)aborted}
        {(?i)^\s*error}
        {(?i)^\s*warning}
    }
}

# ACCRUE_LAUNCHER, a Tcl list, replaces the default prefix (a batch queue or a
# remote shell, for example). The prefix is given the deck's file name last.
proc run::prefix {} {
    variable launcher
    if {![info exists ::env(ACCRUE_LAUNCHER)] || [string trim $::env(ACCRUE_LAUNCHER)] eq ""} {
        return $launcher
    }
    set prefix $::env(ACCRUE_LAUNCHER)
    if {![string is list $prefix]} {
        error "ACCRUE_LAUNCHER is not a Tcl list: $prefix"
    }
    return $prefix
}

proc run::worker_count {} {
    variable jobs
    if {$jobs > 0} {
        return $jobs
    }
    return [util::cores]
}

# Folders are kept per process, so that two runs in one tree never share a worker folder.
proc run::worker_folder {index} {
    set folder [accrue::path build run [pid] [format w%02d $index]]
    file mkdir $folder
    util::write_file [file join $folder .spiceinit] [join $deck::spiceinit \n]\n
    return $folder
}

# Read the name = value lines that a deck prints. Every error line, a repeated
# or missing name and a non-numeric value fail the deck with its path and line.
proc run::parse {text expect path {allowed {}}} {
    set wanted [dict create]
    foreach name $expect {
        dict set wanted $name 1
    }
    run::error_lines $text $path $allowed
    set result [dict create]
    foreach {line_number line} [run::log_lines $text] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {![dict exists $wanted $name]} {
            continue
        }
        if {[dict exists $result $name]} {
            error "$path: $name is printed twice (log line $line_number)"
        }
        if {![util::is_number $value]} {
            error "$path: $name = $value is not a number (log line $line_number)"
        }
        dict set result $name $value
    }
    foreach name $expect {
        if {![dict exists $result $name]} {
            error "$path: ngspice printed no value for $name"
        }
    }
    return $result
}

# The pieces of a log with the number of the line that holds each. ngspice ends its
# progress lines ("Reference value") with a carriage return and no line feed, so a
# line is split again at carriage returns, while the number counts line feeds only,
# as an editor and grep count the lines of out.log.
proc run::log_lines {text} {
    set pieces {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        foreach piece [split $line \r] {
            lappend pieces $line_number $piece
        }
    }
    return $pieces
}

# allowed: whole-line patterns that a deck declares harmless (its `allowed` key)
proc run::error_lines {text path {allowed {}}} {
    variable error_patterns
    set lines [run::log_lines $text]
    foreach pattern $error_patterns {
        foreach {line_number line} $lines {
            set harmless 0
            foreach known $allowed {
                if {[regexp "^(?:$known)\$" [string trimright $line]]} {
                    set harmless 1
                    break
                }
            }
            if {!$harmless && [regexp $pattern $line]} {
                error "$path: ngspice: [string trim $line] (log line $line_number)"
            }
        }
    }
}

# A point whose reset failed runs the previous circuit again; its mark gives it away.
proc run::check_marks {result points path} {
    set index 0
    foreach point $points {
        incr index
        set label [dict get $point label]
        set mark [dict get $result ${label}_mark]
        if {abs($mark - $index) > 1e-9} {
            error "$path: point $label ran the circuit of point [expr {round($mark)}] (a failed reset)"
        }
    }
}

# Run decks made by deck::make, through the cache, on a pool of workers.
# Returns their results in order. Any failure stops the pool and raises its message.
proc run::decks {decks} {
    variable state
    array unset state
    set state(results) [lrepeat [llength $decks] {}]
    set state(queue) {}
    set state(failure) {}
    set state(running) 0
    set hits {}
    set index 0
    foreach item $decks {
        set key [cache::key [dict get $item text]]
        set stored [expr {[dict exists $item stored] ? [dict get $item stored] : [dict get $item expect]}]
        set hit [cache::lookup $key $stored]
        if {[dict size $hit]} {
            lset state(results) $index $hit
            lappend hits $item
        } else {
            lappend state(queue) [list $index $key $item]
        }
        incr index
    }

    # cached decks are reported once the count of decks to run is known
    set state(left) [llength $state(queue)]
    foreach item $hits {
        run::progress $item 0 cached
    }
    if {$state(left) == 0} {
        return $state(results)
    }
    set state(prefix) [run::prefix]
    util::need_tool [lindex $state(prefix) 0]

    set free {}
    for {set worker 1} {$worker <= [worker_count]} {incr worker} {
        lappend free $worker
    }
    set state(free) $free
    run::launch_next
    while {$state(running) > 0} {
        vwait run::state(running)
    }
    if {$state(failure) ne ""} {
        error $state(failure)
    }
    file delete -force [accrue::path build run [pid]]
    return $state(results)
}

proc run::launch_next {} {
    variable state
    while {$state(failure) eq "" && [llength $state(queue)] && [llength $state(free)]} {
        set state(queue) [lassign $state(queue) job]
        set state(free) [lassign $state(free) worker]
        lassign $job index key item
        set folder [worker_folder $worker]
        set deck_path [file join $folder deck.sp]
        util::write_file $deck_path [dict get $item text]

        # The log is copied from the pipe rather than redirected in the shell, so
        # that the pipe closes when ngspice exits and the event loop never waits on it.
        set log [open [file join $folder out.log] w]
        fconfigure $log -translation binary -buffering none
        set command [list sh -c {cd "$1" && shift && OMP_NUM_THREADS=1 exec "$@" deck.sp} sh $folder {*}$state(prefix) 2>@1]
        set channel [open |$command r]
        fconfigure $channel -blocking 0 -translation binary
        set started [clock milliseconds]
        fileevent $channel readable [list run::finished $channel $log $worker $index $key $item $folder $started]
        incr state(running)
    }
}

proc run::finished {channel log worker index key item folder started} {
    variable state
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set deck_path [file join $folder deck.sp]
    set status [catch {close $channel} message options]
    try {
        set log_path [file join $folder out.log]
        set text [expr {[file exists $log_path] ? [run::read_log $log_path] : ""}]
        if {$status} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDKILLED"} {
                error "$deck_path: ngspice was killed ([lindex $code 2])"
            }
            run::error_lines $text $deck_path [run::allowed $item]
            error "$deck_path: ngspice exited with status [lindex $code 2] ([run::last_line $text])"
        }
        set result [run::parse $text [dict get $item expect] $deck_path [run::allowed $item]]
        run::check_marks $result [dict get $item points] $deck_path
        if {[dict exists $item post]} {
            set result [dict merge $result [{*}[dict get $item post] $folder $result]]
        }
        cache::store $key [dict get $item text] $result
        lset state(results) $index $result
        incr state(left) -1
        run::progress $item [expr {([clock milliseconds] - $started) / 1000.0}] run
    } on error failure {
        if {$state(failure) eq ""} {
            set state(failure) $failure
        }
    }
    lappend state(free) $worker
    incr state(running) -1
    run::launch_next
}

proc run::allowed {item} {
    return [expr {[dict exists $item allowed] ? [dict get $item allowed] : {}}]
}

# A log as it lies on disk, carriage returns kept, for run::log_lines to number.
proc run::read_log {path} {
    return [util::read_file $path lf]
}

# The last line of a log, which often gives the reason for a bad exit status
proc run::last_line {text} {
    set lines [split [string trimright $text] \n]
    set last [string trim [lindex [split [string trim [lindex $lines end]] \r] end]]
    if {$last eq ""} {
        return "empty log"
    }
    return "log line [llength $lines]: $last"
}

proc run::progress {item seconds how} {
    variable quiet
    variable state
    variable progress_channel
    if {$quiet} {
        return
    }
    puts $progress_channel [format "%-44s %4d points %7.1f s  %-6s %d left" \
        [dict get $item label] [llength [dict get $item points]] $seconds $how $state(left)]
    flush $progress_channel
}
