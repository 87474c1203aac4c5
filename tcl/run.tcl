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
        {(?i)unknown model type}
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
# Each launch writes the start-up lines of its deck, which its kit gives.
proc run::worker_folder {index spiceinit} {
    if {![llength $spiceinit]} {
        error "a deck run without start-up lines"
    }
    set folder [accrue::path build run [pid] [format w%02d $index]]
    file mkdir $folder
    util::write_file [file join $folder .spiceinit] [join $spiceinit \n]\n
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

# POOL
# One pool of workers serves every caller in the process. A caller inside a coroutine
# (run::together) queues its decks and yields until they are done, so the decks of
# several cells and stages share the workers; any other caller waits in the event loop.
namespace eval run {
    variable pool
    array set pool {queue {} free {} workers 0 running 0 left 0 failure {} prefix {}
                    deck_seconds 0.0 decks_run 0 requests 0 groups 0}
    variable requests
    array set requests {}
    variable groups
    array set groups {}
    variable slots
    array set slots {}
    variable post_output
    array set post_output {}
    variable signal 0
}

# Run decks made by deck::make, through the cache. Returns their results in order.
# Any failure stops the pool and raises its message.
proc run::decks {decks} {
    set outer [expr {[info coroutine] eq ""}]
    if {$outer} {
        run::reset
    }
    set id [run::submit $decks]
    run::await [list run::request_done $id]
    set results [run::take $id]
    if {$outer} {
        run::finish
    }
    return $results
}

# Run command prefixes side by side, each in a coroutine of its own, so that every
# deck they ask for shares the pool. Returns their results in order. The first error
# stops the pool, and is raised once every command has ended.
proc run::together {commands} {
    variable groups
    variable pool
    set outer [expr {[info coroutine] eq ""}]
    if {$outer} {
        run::reset
    }
    set group [incr pool(groups)]
    set groups($group,left) [llength $commands]
    set groups($group,results) [lrepeat [llength $commands] {}]
    set groups($group,error) {}
    set groups($group,waiter) {}
    set index 0
    foreach command $commands {
        coroutine ::run::co_${group}_$index run::child $group $index $command
        incr index
    }
    run::await [list run::group_done $group]
    set results $groups($group,results)
    set failure $groups($group,error)
    array unset groups $group,*
    if {$outer} {
        run::finish
    }
    if {$failure ne ""} {
        return -options [lindex $failure 1] [lindex $failure 0]
    }
    return $results
}

proc run::child {group index command} {
    variable groups
    variable pool
    if {[catch {uplevel #0 $command} result options]} {
        if {$groups($group,error) eq ""} {
            set groups($group,error) [list $result [dict remove $options -level]]
        }
        run::stop $result
    } else {
        lset groups($group,results) $index $result
    }
    incr groups($group,left) -1
    if {$groups($group,left) == 0} {
        run::wake $groups($group,waiter)
    }
}

proc run::group_done {group} {
    variable groups
    return [expr {$groups($group,left) == 0}]
}

proc run::request_done {id} {
    variable requests
    return [expr {$requests($id,outstanding) == 0}]
}

# A coroutine yields until done holds; the outermost caller waits in the event loop.
proc run::await {done} {
    variable groups
    variable requests
    set coroutine [info coroutine]
    while {![{*}$done]} {
        if {$coroutine eq ""} {
            vwait run::signal
            continue
        }
        lassign $done test id
        if {$test eq "run::group_done"} {
            set groups($id,waiter) $coroutine
        } else {
            set requests($id,waiter) $coroutine
        }
        yield
    }
}

proc run::wake {waiter} {
    variable signal
    incr signal
    if {$waiter ne ""} {
        after 0 [list run::resume $waiter]
    }
}

proc run::resume {coroutine} {
    if {[llength [info commands $coroutine]]} {
        $coroutine
    }
}

# A fresh pool for an outermost caller: no failure, the workers counted again.
proc run::reset {} {
    variable pool
    if {$pool(running) > 0} {
        error "the pool is still running decks"
    }
    set pool(queue) {}
    set pool(failure) {}
    set pool(left) 0
    set pool(prefix) {}
    set pool(workers) [worker_count]
    set pool(free) {}
    for {set worker 1} {$worker <= $pool(workers)} {incr worker} {
        lappend pool(free) $worker
    }
}

proc run::finish {} {
    variable pool
    if {$pool(failure) eq ""} {
        file delete -force [accrue::path build run [pid]]
    }
}

# Stops the pool: no queued deck starts, and the running ones end and are stored.
proc run::stop {message} {
    variable pool
    if {$pool(failure) eq ""} {
        set pool(failure) $message
    }
    foreach job $pool(queue) {
        run::release [lindex $job 0] {}
        incr pool(left) -1
    }
    set pool(queue) {}
}

# Hands a deck's result to every request that waits for it; an empty result leaves them without.
proc run::release {share result} {
    variable requests
    variable slots
    foreach slot $slots($share) {
        lassign $slot id index
        if {[dict size $result]} {
            lset requests($id,results) $index $result
            lset requests($id,complete) $index 1
        }
        incr requests($id,outstanding) -1
        if {$requests($id,outstanding) == 0} {
            run::wake $requests($id,waiter)
        }
    }
    unset slots($share)
}

# Queues the decks that the cache lacks and returns the request's number. A deck that
# is already queued or running for another request is run once for both.
proc run::submit {decks} {
    variable pool
    variable requests
    variable slots
    if {$pool(failure) ne ""} {
        error $pool(failure)
    }
    set id [expr {$pool(requests) + 1}]
    set results {}
    set complete {}
    set hits {}
    set misses {}
    set index 0
    foreach item $decks {
        set key [cache::key [dict get $item text]]
        set stored [expr {[dict exists $item stored] ? [dict get $item stored] : [dict get $item expect]}]
        set hit [cache::lookup $key $stored]
        lappend results $hit
        lappend complete [expr {[dict size $hit] > 0}]
        if {[dict size $hit]} {
            lappend hits $item
        } else {
            lappend misses [list $index $key $item]
        }
        incr index
    }
    if {[llength $misses] && $pool(prefix) eq ""} {
        set prefix [run::prefix]
        util::need_tool [lindex $prefix 0]
        set pool(prefix) $prefix
    }
    set pool(requests) $id
    set requests($id,results) $results
    set requests($id,complete) $complete
    set requests($id,waiter) {}
    set requests($id,outstanding) [llength $misses]
    foreach miss $misses {
        lassign $miss index key item
        set share [list $key [expr {[dict exists $item post] ? [dict get $item post] : {}}]]
        if {[info exists slots($share)]} {
            lappend slots($share) [list $id $index]
            continue
        }
        set slots($share) [list [list $id $index]]
        lappend pool(queue) [list $share $key $item]
        incr pool(left)
    }

    # cached decks are reported once the count of decks to run is known
    foreach item $hits {
        run::progress $item 0 cached
    }
    run::launch_next
    return $id
}

# The results of a finished request, or the pool's failure where one is missing.
proc run::take {id} {
    variable pool
    variable requests
    set results $requests($id,results)
    set complete [expr {0 ni $requests($id,complete)}]
    array unset requests $id,*
    if {!$complete} {
        error [expr {$pool(failure) ne "" ? $pool(failure) : "decks of request $id did not run"}]
    }
    return $results
}

proc run::launch_next {} {
    variable pool
    while {$pool(failure) eq "" && [llength $pool(queue)] && [llength $pool(free)]} {
        set pool(queue) [lassign $pool(queue) job]
        set pool(free) [lassign $pool(free) worker]
        lassign $job share key item
        set folder [worker_folder $worker [expr {[dict exists $item spiceinit] ? [dict get $item spiceinit] : {}}]]
        set deck_path [file join $folder deck.sp]
        util::write_file $deck_path [dict get $item text]

        # The log is copied from the pipe rather than redirected in the shell, so
        # that the pipe closes when ngspice exits and the event loop never waits on it.
        set log [open [file join $folder out.log] w]
        fconfigure $log -translation binary -buffering none
        set command [list sh -c {cd "$1" && shift && OMP_NUM_THREADS=1 exec "$@" deck.sp} sh $folder {*}$pool(prefix) 2>@1]
        set channel [open |$command r]
        fconfigure $channel -blocking 0 -translation binary
        set started [clock milliseconds]
        fileevent $channel readable [list run::finished $channel $log $worker $share $key $item $folder $started]
        incr pool(running)
    }
}

proc run::finished {channel log worker share key item folder started} {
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
            run::post $worker $share $key $item $folder $started $result
            return
        }
        run::done $worker $share $key $item $started $result
    } on error failure {
        run::done $worker $share $key $item $started {} $failure
    }
}

# POST-PROCESSING
# A deck's post command (the integration of its waveforms, say) runs in a tclsh of its
# own in the worker's folder, which the worker keeps meanwhile. Run in the pool's own
# event loop, it would hold back the launch of every other deck.
proc run::post {worker share key item folder started result} {
    set script [join [list \
        [list source -encoding utf-8 [accrue::path tcl accrue.tcl]] \
        [list set command [dict get $item post]] \
        [list set folder $folder] \
        [list set result $result] \
        {dict for {name value} [{*}$command $folder $result] {puts "$name = $value"}}] \n]
    util::write_file [file join $folder post.tcl] $script\n
    set channel [open |[list [info nameofexecutable] -encoding utf-8 [file join $folder post.tcl] 2>@1] r]
    fconfigure $channel -blocking 0 -encoding utf-8
    set run::post_output($channel) ""
    fileevent $channel readable [list run::post_finished $channel $worker $share $key $item $folder $started $result]
}

proc run::post_finished {channel worker share key item folder started result} {
    variable post_output
    append post_output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    set text $post_output($channel)
    unset post_output($channel)
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    util::write_file [file join $folder post.log] $text
    set script [file join $folder post.tcl]
    try {
        if {$status} {
            error "$script: [lindex [split [string trim $text] \n] 0]"
        }
        set values [dict create]
        set line_number 0
        foreach line [split $text \n] {
            incr line_number
            if {$line eq ""} {
                continue
            }
            if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![util::is_number $value]} {
                error "$script: post.log line $line_number is no 'name = number': $line"
            }
            dict set values $name $value
        }
        run::done $worker $share $key $item $started [dict merge $result $values]
    } on error failure {
        run::done $worker $share $key $item $started {} $failure
    }
}

# The end of a deck: stored and handed on, or the pool stopped by its failure.
proc run::done {worker share key item started result {failure {}}} {
    variable pool
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set pool(deck_seconds) [expr {$pool(deck_seconds) + $seconds}]
    incr pool(decks_run)
    incr pool(running) -1
    incr pool(left) -1
    if {$failure eq ""} {
        try {
            cache::store $key [dict get $item text] $result $seconds
            run::progress $item $seconds run
        } on error message {
            set failure $message
        }
    }
    if {$failure ne ""} {
        set result {}
        run::stop $failure
    }
    lappend pool(free) $worker
    run::release $share $result
    run::launch_next
}

# Decks queued or running across the whole pool
proc run::left {} {
    variable pool
    return $pool(left)
}

# The decks run and deck seconds since the counts before and the wall time since started
# (clock milliseconds), with the busy share: deck seconds over wall time times workers.
proc run::busy {before started} {
    set after [run::counts]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set seconds [expr {[dict get $after deck_seconds] - [dict get $before deck_seconds]}]
    set workers [dict get $after workers]
    return [dict create decks [expr {[dict get $after decks_run] - [dict get $before decks_run]}] \
        deck_seconds [format %.1f $seconds] wall [format %.1f $wall] workers $workers \
        busy [format %.4f [expr {$wall > 0 ? $seconds / ($wall * $workers) : 0.0}]]]
}

# Deck seconds and decks run since the process began, for a caller's busy share.
proc run::counts {} {
    variable pool
    return [dict create deck_seconds $pool(deck_seconds) decks_run $pool(decks_run) workers [worker_count]]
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

# A line of progress other than a deck's
proc run::note {line} {
    variable quiet
    variable progress_channel
    if {$quiet} {
        return
    }
    puts $progress_channel $line
    flush $progress_channel
}

proc run::progress {item seconds how} {
    variable quiet
    variable pool
    variable progress_channel
    if {$quiet} {
        return
    }
    puts $progress_channel [format "%-44s %4d points %7.1f s  %-6s %d left" \
        [dict get $item label] [llength [dict get $item points]] $seconds $how $pool(left)]
    flush $progress_channel
}
