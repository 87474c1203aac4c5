namespace eval bench {
    variable load_every 12      ;# per-point runs between two runs of the session and the no-point deck
    variable expected_ratio 20
    variable report reports/performance.md
}

# DECKS
# The base grid of the cell's arc in the order and with the windows that characterisation gives it.
proc bench::points {description} {
    set slews [grid::slews $description]
    set loads [grid::loads [dict get $description max_capacitance]]
    return [measure::arc_points $description [measure::point_order [grid::pairs $slews $loads]]]
}

# One deck of every point, and the same deck with no points.
proc bench::decks {cell corner states} {
    set points [bench::points [config::cell $cell]]
    set session [bench::timed [measure::arc_deck $cell $corner $states $points "bench session"]]
    set load [bench::load_deck [bench::timed [measure::arc_deck $cell $corner $states {} "bench load"]]]
    return [dict create session $session load $load]
}

# The session's points one to a deck. A point that carries its row's window has no row
# in a process of its own, and from its shortest window the 0.01 ns, 0.3 pF point is still
# unsettled after six doublings and its run fails. Such a point starts instead from the
# window that the session handed it (the previous point's printed tw), so both ways run
# the same transients.
proc bench::single_decks {cell corner states points result} {
    set decks {}
    set previous {}
    foreach point $points {
        if {[dict get $point vars carry]} {
            set name [expr {$previous eq "" ? "" : "[dict get $previous label]_tw"}]
            if {$name eq "" || ![dict exists $result $name]} {
                error "point [dict get $point label] carries a window, but the session printed none before it"
            }
            dict set point vars tw_start [dict get $result $name]
            dict set point vars carry 0
        }
        lappend decks [bench::timed [measure::arc_deck $cell $corner $states [list $point] "bench [dict get $point label]"]]
        set previous $point
    }
    return $decks
}

# rusage prints ngspice's own loading time. It must come first in the control section,
# because the reset of every point overwrites the figure with that of the reload.
proc bench::timed {deck} {
    return [bench::insert $deck .control 1 {rusage netloadtime}]
}

# ngspice -b treats a deck that runs no analysis as failed ("no simulations run!", status 1),
# so the loading deck quits at the end of its control section.
proc bench::load_deck {deck} {
    return [bench::insert $deck .endc 0 quit]
}

proc bench::insert {deck marker offset added} {
    set lines [split [dict get $deck text] \n]
    set found [lsearch -all -exact $lines $marker]
    if {[llength $found] != 1} {
        error "[dict get $deck label]: [llength $found] '$marker' lines where one was expected"
    }
    dict set deck text [join [linsert $lines [expr {[lindex $found 0] + $offset}] $added] \n]
    return $deck
}

# RUNS
# The same .spiceinit as a production worker (the deck's own), in a folder named for the run.
proc bench::folder {name spiceinit} {
    set folder [accrue::path build run [pid] $name]
    file mkdir $folder
    util::write_file [file join $folder .spiceinit] [join $spiceinit \n]\n
    return $folder
}

# One deck through the production launcher, timed from launch to exit, with no cache.
# The log is judged as production judges it, so a failed run never returns a time.
proc bench::run_deck {deck name} {
    set folder [bench::folder $name [dict get $deck spiceinit]]
    set deck_path [file join $folder deck.sp]
    set log [file join $folder out.log]
    util::write_file $deck_path [dict get $deck text]
    file delete -force $log
    set command [list sh -c {cd "$1" && shift && OMP_NUM_THREADS=1 exec "$@" deck.sp > out.log 2>&1} \
        sh $folder {*}[run::prefix]]

    set started [clock microseconds]
    set status [catch {exec {*}$command} message options]
    set seconds [expr {([clock microseconds] - $started) / 1e6}]

    set text [expr {[file exists $log] ? [run::read_log $log] : ""}]
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDKILLED {
                error "$deck_path: ngspice was killed ([lindex $code 2])"
            }
            CHILDSTATUS {
                run::error_lines $text $deck_path
                error "$deck_path: ngspice exited with status [lindex $code 2]"
            }
            default {
                error "$deck_path: $message"
            }
        }
    }
    if {![file exists $log]} {
        error "$deck_path: ngspice left no log"
    }
    set result [run::parse $text [dict get $deck expect] $deck_path]
    run::check_marks $result [dict get $deck points] $deck_path
    return [dict create seconds $seconds result $result log $text path $deck_path]
}

proc bench::netlist_load_time {text path} {
    if {![regexp -line {(?:^|\r)Netlist loading time\s*=\s*(\S+)} $text -> value]} {
        error "$path: ngspice printed no netlist loading time"
    }
    return [util::number $value "$path: netlist loading time"]
}

proc bench::doublings {result points} {
    set total 0
    foreach point $points {
        incr total [expr {round([dict get $result [dict get $point label]_doublings])}]
    }
    return $total
}

# MACHINE
# The one-minute load average and the number of ngspice processes, taken between our own runs.
proc bench::machine {} {
    set load {}
    if {![catch {exec uptime} line]} {
        regexp {load average:\s*([0-9.]+)} $line -> load
    }
    set count 0
    if {![catch {exec ps -C ngspice -o pid=} listing]} {
        set count [llength [lsearch -all -regexp [split $listing \n] {^\s*[0-9]+\s*$}]]
    }
    return [dict create load $load ngspice $count]
}

# FIGURES
# times in seconds: session and per_point (wall), load and per_point_load (ngspice's loading
# time in the session and summed over the per-point processes), and the point count.
proc bench::figures {times} {
    foreach {key name} {points {point count} session {one-session time} per_point {per-point total time}
                        load {loading time} per_point_load {per-point loading time}} {
        if {![dict exists $times $key]} {
            error "no $name given"
        }
        set value($key) [util::number [dict get $times $key] $name]
        if {$value($key) <= 0} {
            error "$name [dict get $times $key] is not positive"
        }
    }
    if {$value(points) != round($value(points))} {
        error "point count [dict get $times points] is not a whole number"
    }
    set count [expr {round($value(points))}]
    if {$value(load) >= $value(session)} {
        error "loading time [util::fmt $value(load)] s is not below the one-session time [util::fmt $value(session)] s"
    }
    if {$value(per_point_load) >= $value(per_point)} {
        error "per-point loading time [util::fmt $value(per_point_load)] s is not below the per-point total time [util::fmt $value(per_point)] s"
    }
    set point_time [expr {$value(session) - $value(load)}]
    return [dict create points $count session $value(session) per_point $value(per_point) \
        load $value(load) per_point_load $value(per_point_load) \
        ratio [expr {$value(per_point) / $value(session)}] \
        share [expr {$value(load) / $value(session)}] \
        single_load [expr {$value(per_point_load) / $count}] \
        session_mean [expr {$point_time / $count}] \
        single_mean [expr {($value(per_point) - $value(per_point_load)) / $count}] \
        estimate [expr {($count * $value(load) + $point_time) / $value(session)}]]
}

# The mean time a point may take after loading for the ratio to reach target.
proc bench::point_time_for {target points load} {
    if {$target <= 1 || $target >= $points} {
        error "a ratio of $target cannot be reached with $points points"
    }
    return [expr {$load * ($points - $target) / (($target - 1.0) * $points)}]
}

# BENCH
# The session and the no-point deck run before the per-point runs and again after every
# load_every of them. The loading time of identical processes varies widely on a shared
# machine, and runs spread over the bench see the same conditions as the per-point runs.
proc bench::time_runs {corner} {
    variable load_every
    set cell [set [config::adapter $corner]::bit_cell]
    set description [config::cell $cell]
    set samples [list [bench::machine]]

    # The levels deck runs first and untimed, so that every timed run finds the kit files in the page cache.
    set levels [bench::run_deck [measure::levels_deck $cell $corner] levels]
    set states [measure::levels [dict get $levels result] $corner $description]
    set decks [bench::decks $cell $corner $states]
    set session [dict get $decks session]
    set points [dict get $session points]
    set loads {}
    set sessions {}

    # one session
    lappend samples [bench::machine]
    lappend loads [bench::load_run [dict get $decks load] [llength $loads]]
    lappend samples [bench::machine]
    lappend sessions [bench::session_run $session [llength $sessions]]
    set first [lindex $sessions 0]

    # one process per point
    set total 0.0
    set total_load 0.0
    set single_loads {}
    set doublings 0
    set count 0
    foreach deck [bench::single_decks $cell $corner $states $points [dict get $first result]] {
        set point [lindex [dict get $deck points] 0]
        set label [dict get $point label]
        lappend samples [bench::machine]
        set single_run [bench::run_deck $deck $label]
        set total [expr {$total + [dict get $single_run seconds]}]
        lappend single_loads [bench::netlist_load_time [dict get $single_run log] [dict get $single_run path]]
        incr doublings [bench::doublings [dict get $single_run result] [list $point]]
        bench::progress "point $label" 1 [dict get $single_run seconds]
        if {[incr count] % $load_every == 0} {
            lappend samples [bench::machine]
            lappend loads [bench::load_run [dict get $decks load] [llength $loads]]
            lappend samples [bench::machine]
            lappend sessions [bench::session_run $session [llength $sessions]]
        }
    }
    lappend samples [bench::machine]
    file delete -force [accrue::path build run [pid]]
    set pool [bench::pool_run $corner]
    lappend samples [bench::machine]

    set session_seconds [lmap run $sessions {dict get $run seconds}]
    set session_loads [lmap run $sessions {dict get $run netlist}]
    set figures [bench::figures [dict create points [llength $points] \
        session [util::mean $session_seconds] per_point $total \
        load [util::mean $session_loads] per_point_load [tcl::mathop::+ {*}$single_loads]]]
    return [dict merge $figures [dict create cell $cell corner [dict get $corner name] \
        input [lindex [dict get $description inputs] 0] output [lindex [dict get $description outputs] 0] \
        session_runs $session_seconds timed_loads [concat $session_loads $single_loads] \
        load_runs [lmap run $loads {dict get $run seconds}] load_counts [lmap run $loads {dict get $run netlist}] \
        doublings_session [bench::doublings [dict get $first result] $points] \
        doublings_single $doublings samples $samples cores [util::cores] commit [util::commit] pool $pool]]
}

# Every cell of the library in one pool from an empty cache of its own, for the busy share.
proc bench::pool_run {corner} {
    set saved [expr {[info exists ::env(ACCRUE_CACHE)] ? $::env(ACCRUE_CACHE) : ""}]
    set cache [accrue::path build bench-cache-[pid]]
    file delete -force $cache
    set ::env(ACCRUE_CACHE) $cache
    set cells [config::library_cells $corner]
    try {
        set started [clock milliseconds]
        set before [run::counts]
        run::together [lmap cell $cells {list measure::characterise $cell $corner}]
        set figures [run::busy $before $started]
    } finally {
        if {$saved eq ""} {
            unset ::env(ACCRUE_CACHE)
        } else {
            set ::env(ACCRUE_CACHE) $saved
        }
        file delete -force $cache
    }
    return [dict merge $figures [dict create cells [llength $cells]]]
}

proc bench::load_run {deck index} {
    set run [bench::run_deck $deck load[incr index]]
    dict set run netlist [bench::netlist_load_time [dict get $run log] [dict get $run path]]
    bench::progress "load $index (no points)" 0 [dict get $run seconds]
    return $run
}

proc bench::session_run {deck index} {
    set run [bench::run_deck $deck session[incr index]]
    dict set run netlist [bench::netlist_load_time [dict get $run log] [dict get $run path]]
    bench::progress "session $index" [llength [dict get $deck points]] [dict get $run seconds]
    return $run
}

proc bench::progress {label points seconds} {
    if {$run::quiet} {
        return
    }
    puts [format "bench %-28s %4d points %7.1f s" $label $points $seconds]
    flush stdout
}

# REPORT
proc bench::machine_text {samples cores} {
    set first [lindex $samples 0]
    set last [lindex $samples end]
    set busy 0
    set most 0
    foreach sample $samples {
        set count [dict get $sample ngspice]
        if {$count > 0} {
            incr busy
        }
        set most [expr {max($most, $count)}]
    }
    set text "The machine has $cores cores. We took the one-minute load average and counted ngspice processes\
before the bench, before each timed run and after the bench, [llength $samples] times in all."
    if {[dict get $first load] ne "" && [dict get $last load] ne ""} {
        append text " The load average was [dict get $first load] before the bench and [dict get $last load] after it."
    }
    if {$busy > 0} {
        append text " Other ngspice processes were running at $busy of the [llength $samples] checks (at most $most at once),\
so the wall times were taken while other runs shared the machine."
    } else {
        append text " No other ngspice process was seen at any check, though a short run between two checks would not have been."
    }
    return $text
}

proc bench::report_text {data} {
    variable expected_ratio
    variable load_every
    set points [dict get $data points]
    set load [dict get $data load]
    set single_load [dict get $data single_load]
    set session_mean [dict get $data session_mean]
    set single_mean [dict get $data single_mean]
    set ratio [dict get $data ratio]
    set corner [dict get $data corner]
    set load_runs [dict get $data load_runs]
    set load_wall [util::mean $load_runs]
    set load_count [util::mean [dict get $data load_counts]]
    set session_runs [dict get $data session_runs]
    set timed_loads [dict get $data timed_loads]
    set load_range [expr {[tcl::mathfunc::max {*}$timed_loads] - [tcl::mathfunc::min {*}$timed_loads]}]
    set pool [dict get $data pool]
    set lines [list "## One ngspice session against one process per point" "" \
        "Written by `make bench` (`tclsh bin/accrue bench --corner $corner`) on [dict get $data commit]." "" \
        "We run the base grid of [dict get $data cell] [dict get $data input] to [dict get $data output] at $corner\
(seven input transitions by seven loads, $points points) from `decks/arc.sp` in two ways.\
The first is one deck that holds every point and loads the models once, as the decks of `bin/accrue char` do.\
The second is the same points one to a deck, each in its own ngspice process, with the same parameters." "" \
        "A point whose input transition matches the previous point's starts from the window that the previous point settled on.\
Run alone with that setting, such a point would start from its shortest window, and the 0.01 ns, 0.3 pF point is then still unsettled after six doublings, so its run fails.\
Each such point therefore starts its own deck from the window that the session handed it, so both ways run the same transients." "" \
        "Each process runs alone, through the production launcher (`[join [run::prefix] { }]`), in a worker folder with the production `.spiceinit`.\
The cache is neither read nor written. Every log is judged as in production (error lines, printed names and point marks), so a failed run stops the bench and is never timed.\
The levels deck of the cell runs first and untimed, so that the kit files are in the page cache for every timed run.\
The one-session deck ran [llength $session_runs] times, once before the per-point runs and once after every $load_every of them, and each per-point deck ran once." "" \
        "### Loading time" "" \
        "The loading time is ngspice's own count of it in each timed process.\
Every timed deck is the deck that `measure::arc_deck` writes with one line added at the start of its control section (`rusage netloadtime`),\
which prints the netlist loading time of the process before its first point.\
Over the [llength $timed_loads] timed processes the count ranged from [format %.2f [tcl::mathfunc::min {*}$timed_loads]] s\
to [format %.2f [tcl::mathfunc::max {*}$timed_loads]] s, although every process loaded the same models and netlist." "" \
        [format "We also timed the same deck with no points, which reads the models and the netlist and quits.\
It ran %d times, before each run of the session, and its wall time ranged from %.2f s to %.2f s (mean %.2f s), of which ngspice counted %.2f s on average as loading.\
With that mean as the loading time of every per-point process, a point would take %s after loading in a process of its own, against %.3f s from the counts of the processes themselves.\
The loading of one process differs from that of another by up to %.2f s, %.0f times the %.3f s that a point takes after loading in the session,\
so we use the count of each process rather than the wall time of another." \
            [llength $load_runs] [tcl::mathfunc::min {*}$load_runs] [tcl::mathfunc::max {*}$load_runs] \
            $load_wall $load_count [bench::seconds_or_less [expr {([dict get $data per_point] - $points * $load_wall) / $points}]] $single_mean \
            $load_range [expr {$load_range / $session_mean}] $session_mean] "" \
        "| figure | value |" "|---|---:|" \
        "| points | $points |" \
        [format "| one-session wall time, mean of %d runs | %.1f s |" [llength $session_runs] [dict get $data session]] \
        [format "| one-session wall time, range | %.1f s to %.1f s |" [tcl::mathfunc::min {*}$session_runs] [tcl::mathfunc::max {*}$session_runs]] \
        [format "| per-point total wall time | %.1f s |" [dict get $data per_point]] \
        [format "| ratio (per-point over one-session) | %.2f |" $ratio] \
        [format "| loading time, one session (mean) | %.2f s |" $load] \
        [format "| loading share of the one-session run | %.1f %% |" [expr {100 * [dict get $data share]}]] \
        [format "| mean loading time, own processes | %.2f s |" $single_load] \
        [format "| mean time per point after loading, one session | %.3f s |" $session_mean] \
        [format "| mean time per point after loading, own process | %.3f s |" $single_mean] \
        [format "| wall time of the deck with no points, mean of %d runs | %.2f s |" [llength $load_runs] $load_wall] \
        "| window doublings, one session | [dict get $data doublings_session] |" \
        "| window doublings, own processes | [dict get $data doublings_single] |" \
        [format "| cores' busy share, %d cells in one pool from an empty cache | %.1f %% |" \
            [dict get $pool cells] [expr {100 * [dict get $pool busy]}]] \
        "" "### Ratio" ""]

    set text [format "A ratio near %d was expected, and we measured %.2f." $expected_ratio $ratio]
    append text [format " With N points, a loading time L and a total point time P after loading,\
the ratio is about (N·L + P)/(L + P). The one-session figures (N = %d, L = %.2f s, P = %.1f s) give %.2f." \
        $points $load [expr {$points * $session_mean}] [dict get $data estimate]]
    set needed [bench::point_time_for $expected_ratio $points $load]
    append text [format " The ratio is %d where a point takes L·(N − %d)/(%d·N) = %.3f s after loading,\
and our points took %.3f s each in the session." \
        $expected_ratio $expected_ratio [expr {$expected_ratio - 1}] $needed $session_mean]
    if {abs($ratio / $expected_ratio - 1.0) <= 0.25} {
        append text [format " Loading is %.0f %% of the one-session run, and a process per point repeats it for every point,\
so the measured ratio is near the expected one, a little %s because our points take %s than that." \
            [expr {100 * [dict get $data share]}] [expr {$ratio > $expected_ratio ? "above it" : "below it"}] \
            [expr {$session_mean < $needed ? "less" : "more"}]]
    } elseif {$ratio < $expected_ratio} {
        append text [format " Each point runs an operating point and at least one transient over its rise and fall window,\
and the window doubles until the outputs settle, so the points outweigh the loading, which a process per point repeats,\
and the ratio stays well below %d." $expected_ratio]
    } else {
        append text [format " Loading is %.0f %% of the one-session run, and a process per point repeats it for every point,\
so the ratio rises above %d towards its limit of N = %d." \
            [expr {100 * [dict get $data share]}] $expected_ratio $points]
    }
    lappend lines $text ""

    set session_doublings [dict get $data doublings_session]
    set single_doublings [dict get $data doublings_single]
    if {$single_doublings == $session_doublings} {
        set text [format "The windows doubled %d times in either way, so a point did the same work in both." $session_doublings]
    } else {
        set text [format "The windows doubled %d times in the points' own processes against %d times in the session,\
so the two ways did not run exactly the same transients." $single_doublings $session_doublings]
    }
    append text [format " The estimate and the measured ratio differ by %.1f %%.\
The per-point processes loaded in %.2f s on average against %.2f s in the session,\
and a point took %.3f s after loading in a process of its own against %.3f s in the session.\
The time after loading includes the start and exit of a process, which ngspice's count leaves out,\
so the session pays it once and the per-point way once for every point." \
        [expr {100 * abs([dict get $data estimate] / $ratio - 1.0)}] $single_load $load $single_mean $session_mean]
    lappend lines $text "" "### Busy share" "" \
        [format "After the per-point runs, every cell of the library was characterised in one pool from an empty cache of its own,\
as `bin/accrue char` does: %d decks, %.0f deck-seconds in %.0f s of wall time on %d workers.\
The cores were %.1f %% busy (deck seconds over wall time times workers)." \
            [dict get $pool decks] [dict get $pool deck_seconds] [dict get $pool wall] [dict get $pool workers] \
            [expr {100 * [dict get $pool busy]}]] \
        "" "### Machine" "" [bench::machine_text [dict get $data samples] [dict get $data cores]]
    return [join $lines \n]\n
}

proc bench::seconds_or_less {value} {
    if {$value < 0} {
        return [format "less than nothing (%.3f s)" $value]
    }
    return [format "%.3f s" $value]
}

proc bench::write_report {data} {
    variable report
    return [util::write_section [accrue::path $report] "# Run time" {ci bench} bench "make bench" [bench::report_text $data]]
}

# CI STEPS
# A finished CI run's steps (build/ci/steps.tsv, from bin/step), each char call's pool
# beside them (pools.tsv) and signoff's own time of its faults (report.json)
namespace eval bench {
    variable ci_budget 3600.0
    variable ci_steps {
        caps {capacitor stage} {bin/accrue caps}
        char {characterisation} {bin/accrue char}
        lib {Liberty and Verilog} {bin/accrue lib}
        checks {our own checks} {bin/accrue check caps energy path disable power map}
        corners {our own checks outside tt, fixed lists} {bin/accrue check energy path disable map --committed --fixed}
        kit_caps {capacitor stage of the second kit} {bin/accrue caps, check caps (its cap corners)}
        kit_lib {characterisation and Liberty of the second kit} {bin/accrue char, lib (its three corners), verilog}
        kit_checks {our own checks of the second kit} {bin/accrue check energy path map (its three corners)}
        tcltest {tcltest} {tclsh tests/all.tcl}
        signoff {signoff} {signoff run signoff/accrue.toml}
        signoff_sg13g2 {signoff of the second kit} {signoff run signoff/accrue_sg13g2.toml}
    }
}

proc bench::read_steps {path} {
    set steps [dict create]
    set line_number 0
    foreach line [split [util::read_file $path] \n] {
        incr line_number
        if {$line eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 4 || ![util::is_number [lindex $fields 1]] || ![util::is_number [lindex $fields 2]]
            || ![string is integer -strict [lindex $fields 3]]} {
            error "$path:$line_number: garbled step line '$line'"
        }
        lassign $fields name wall cpu status
        if {[dict exists $steps $name]} {
            error "$path:$line_number: step $name is recorded twice"
        }
        dict set steps $name [dict create wall $wall cpu $cpu status $status]
    }
    return $steps
}

# One line a char call: its step, corners, cells, decks, deck-seconds, wall, workers and busy share
namespace eval bench {
    variable pool_columns {step corners cells decks deck_seconds wall workers busy}
}

proc bench::read_pools {path} {
    variable pool_columns
    set pools {}
    set line_number 0
    foreach line [split [util::read_file $path] \n] {
        incr line_number
        if {$line eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != [llength $pool_columns]} {
            error "$path:$line_number: [llength $fields] fields where [llength $pool_columns] were expected"
        }
        set pool [dict create]
        foreach column $pool_columns value $fields {
            if {$column ni {step corners} && ![util::is_number $value]} {
                error "$path:$line_number: $column '$value' is not a number"
            }
            dict set pool $column $value
        }
        lappend pools $pool
    }
    if {![llength $pools]} {
        error "$path: no char call"
    }
    return $pools
}

# The one char call of the characterisation step
proc bench::char_pool {pools} {
    set found [lmap pool $pools {
        if {[dict get $pool step] ne "char"} continue
        set pool
    }]
    if {[llength $found] != 1} {
        error "the step char made [llength $found] char calls, not one"
    }
    return [lindex $found 0]
}

proc bench::signoff_faults {path} {
    package require json
    set report [json::json2dict [util::read_file $path]]
    if {![dict exists $report checks faults seconds]} {
        error "$path: no seconds of the faults check"
    }
    return [dict get $report checks faults seconds]
}

proc bench::minutes {seconds} {
    set whole [expr {int(round($seconds))}]
    return [format "%d min %02d s" [expr {$whole / 60}] [expr {$whole % 60}]]
}

# The commit of a clone whose sources equal it. A CI run writes reports of its own, so
# only the sources are compared.
proc bench::clean_commit {tree} {
    if {[catch {exec git -C $tree rev-parse --short HEAD} hash]} {
        error "$tree is not a git tree: $hash"
    }
    if {[catch {exec git -C $tree status --porcelain -- tcl decks cells kits bin benches signoff tests Makefile .ci} changes]
        || [string trim $changes] ne ""} {
        error "$tree has sources that differ from its commit, so the run is no clean clone"
    }
    return [string trim $hash]
}

# Two runs of the same CI steps, step by step
proc bench::compare_text {before before_name after after_name} {
    variable ci_steps
    set lines [list "### Before and after" "" \
        "The same steps of a clean-clone `bash .ci/run` at $before_name and at $after_name, each on an otherwise idle machine." "" \
        "| step | wall before | core-minutes before | wall after | core-minutes after | change (core-minutes) |" \
        "|---|---:|---:|---:|---:|---:|"]
    set sums {0.0 0.0 0.0 0.0}
    foreach {name label command} $ci_steps {
        set row {}
        foreach steps [list $before $after] run [list $before_name $after_name] {
            if {![dict exists $steps $name]} {
                error "the run at $run recorded no step $name"
            }
            lappend row [dict get $steps $name wall] [dict get $steps $name cpu]
        }
        set sums [lmap sum $sums value $row {expr {$sum + $value}}]
        lassign $row wall_before cpu_before wall_after cpu_after
        lappend lines [format "| %s | %s | %.1f | %s | %.1f | %+.1f |" $label [bench::minutes $wall_before] \
            [expr {$cpu_before / 60.0}] [bench::minutes $wall_after] [expr {$cpu_after / 60.0}] \
            [expr {($cpu_after - $cpu_before) / 60.0}]]
    }
    lassign $sums wall_before cpu_before wall_after cpu_after
    lappend lines [format "| sum | %s | %.1f | %s | %.1f | %+.1f |" [bench::minutes $wall_before] [expr {$cpu_before / 60.0}] \
        [bench::minutes $wall_after] [expr {$cpu_after / 60.0}] [expr {($cpu_after - $cpu_before) / 60.0}]]
    return [join $lines \n]\n
}

proc bench::ci_text {steps pools faults commit cores} {
    variable ci_steps
    variable ci_budget
    set labels [dict create]
    foreach {name label command} $ci_steps {
        dict set labels $name $label
    }
    set lines [list "## CI" "" \
        "We ran `bash .ci/run` on a clean clone of $commit, on this machine's $cores cores, with PATH and an empty HOME as its only environment.\
bin/step times each step: its wall time, and as core-minutes the CPU time of every process that it waited for." "" \
        "| step | command | wall | core-minutes |" "|---|---|---:|---:|"]
    set wall_sum 0.0
    set cpu_sum 0.0
    foreach {name label command} $ci_steps {
        if {![dict exists $steps $name]} {
            error "the CI run recorded no step $name"
        }
        set step [dict get $steps $name]
        if {[dict get $step status] != 0} {
            error "step $name ended with status [dict get $step status]"
        }
        set wall [dict get $step wall]
        set cpu [dict get $step cpu]
        set wall_sum [expr {$wall_sum + $wall}]
        set cpu_sum [expr {$cpu_sum + $cpu}]
        lappend lines [format "| %s | `%s` | %s | %.1f |" $label $command [bench::minutes $wall] [expr {$cpu / 60.0}]]
        if {$name eq "signoff"} {
            if {$faults > $wall} {
                error "signoff's faults took $faults s of a $wall s run"
            }
            lappend lines [format "| signoff, checks before the faults | | %s | |" [bench::minutes [expr {$wall - $faults}]]] \
                [format "| signoff, faults | | %s | |" [bench::minutes $faults]]
        }
    }
    lappend lines [format "| sum | | %s | %.1f |" [bench::minutes $wall_sum] [expr {$cpu_sum / 60.0}]] ""
    lappend lines [format "The steps sum to %s against CI's %s, %.0f %% of it.\
signoff's split between its faults and its other checks is its own count (report.json), and its core-minutes are given for the whole run." \
        [bench::minutes $wall_sum] [bench::minutes $ci_budget] [expr {100 * $wall_sum / $ci_budget}]] ""
    # the characterisation must be one call of its own step
    bench::char_pool $pools
    lappend lines "Each `bin/accrue char` call of that run, under its step, with its pool's decks and deck-seconds.\
The busy share is deck-seconds over wall time times workers." "" \
        "| step | corners | cells | decks | deck-seconds | wall | workers | busy |" "|---|---|---:|---:|---:|---:|---:|---:|"
    foreach pool $pools {
        set label [expr {[dict exists $labels [dict get $pool step]] ? [dict get $labels [dict get $pool step]] : [dict get $pool step]}]
        lappend lines [format "| %s | %s | %d | %d | %.0f | %.0f s | %d | %.1f %% |" $label \
            [join [split [dict get $pool corners] ,] {, }] [dict get $pool cells] [dict get $pool decks] \
            [dict get $pool deck_seconds] [dict get $pool wall] [dict get $pool workers] [expr {100 * [dict get $pool busy]}]]
    }
    return [join $lines \n]\n
}

# The CI section of the report, from the tree of a finished CI run.
# base: the clone of an earlier run of the same steps, whose table stands beside this one's
proc bench::ci_report {tree {base {}}} {
    variable report
    variable history
    set steps [bench::read_steps [file join $tree build ci steps.tsv]]
    set pools [bench::read_pools [file join $tree build ci pools.tsv]]
    set faults [bench::signoff_faults [file join $tree build signoff accrue report.json]]
    set commit [bench::clean_commit $tree]
    set text [bench::ci_text $steps $pools $faults "commit $commit" [dict get [bench::char_pool $pools] workers]]
    if {$base ne ""} {
        set base_steps [bench::read_steps [file join $base build ci steps.tsv]]
        set base_commit [bench::clean_commit $base]

        # A run before pools.tsv kept the figures of its last char call alone, which was
        # the second kit's, so it is recorded without the characterisation's.
        set base_pools [file join $base build ci pools.tsv]
        set base_pool {}
        if {[file exists $base_pools]} {
            set base_pool [bench::char_pool [bench::read_pools $base_pools]]
        }
        bench::record_run [accrue::path $history] $base_commit $base_steps $base_pool
        append text \n[bench::compare_text $base_steps "commit $base_commit" $steps "commit $commit"]
    }
    set runs [bench::record_run [accrue::path $history] $commit $steps [bench::char_pool $pools]]
    append text \n[bench::history_text $runs]
    return [util::write_section [accrue::path $report] "# Run time" {ci bench} ci \
        "tclsh bin/accrue report ci CLONE" $text]
}

# RECORDED RUNS
# Every CI run that report ci has read, one line each in reports/ci_runs.tsv, so that
# the report compares a run with those before it. A second run of one commit replaces
# its line.
namespace eval bench {
    variable history reports/ci_runs.tsv
    variable history_columns {commit wall core_minutes char_wall char_deck_seconds char_decks busy}
    variable char_columns {char_wall char_deck_seconds char_decks busy}
}

proc bench::read_history {path} {
    variable history_columns
    variable char_columns
    set runs {}
    if {![file exists $path]} {
        return $runs
    }
    set line_number 0
    foreach line [split [util::read_file $path] \n] {
        incr line_number
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set fields [split $line \t]
        if {$fields eq $history_columns} {
            continue
        }
        if {[llength $fields] != [llength $history_columns]} {
            error "$path:$line_number: [llength $fields] fields where [llength $history_columns] were expected"
        }
        set run [dict create]
        foreach column $history_columns value $fields {
            set blank [expr {$value eq "-" && $column in $char_columns}]
            if {$column ne "commit" && !$blank && ![util::is_number $value]} {
                error "$path:$line_number: $column '$value' is not a number"
            }
            dict set run $column $value
        }
        lappend runs $run
    }
    return $runs
}

proc bench::record_run {path commit steps pool} {
    variable history_columns
    set wall 0.0
    set cpu 0.0
    dict for {name step} $steps {
        set wall [expr {$wall + [dict get $step wall]}]
        set cpu [expr {$cpu + [dict get $step cpu]}]
    }
    set run [dict create commit $commit wall [format %.1f $wall] core_minutes [format %.1f [expr {$cpu / 60.0}]] \
        char_wall - char_deck_seconds - char_decks - busy -]
    if {[llength $pool]} {
        dict set run char_wall [dict get $pool wall]
        dict set run char_deck_seconds [dict get $pool deck_seconds]
        dict set run char_decks [dict get $pool decks]
        dict set run busy [dict get $pool busy]
    }
    set runs [lmap old [bench::read_history $path] {
        if {[dict get $old commit] eq $commit} continue
        set old
    }]
    lappend runs $run
    set lines [list "# written by tclsh bin/accrue report ci CLONE, one line a clean-clone CI run" [join $history_columns \t]]
    foreach entry $runs {
        lappend lines [join [lmap column $history_columns {dict get $entry $column}] \t]
    }
    util::write_file $path [join $lines \n]\n
    return $runs
}

proc bench::history_text {runs} {
    set lines [list "Every clean-clone run that `tclsh bin/accrue report ci` has read ([string map {reports/ {}} $bench::history], in `reports/`), in order:" "" \
        "| commit | CI wall | core-minutes | characterisation wall | its deck-seconds | its decks | busy |" \
        "|---|---:|---:|---:|---:|---:|---:|"]
    set blank 0
    foreach run $runs {
        if {[dict get $run char_wall] eq "-"} {
            incr blank
            lappend lines [format "| %s | %s | %.1f | | | | |" [dict get $run commit] \
                [bench::minutes [dict get $run wall]] [dict get $run core_minutes]]
            continue
        }
        lappend lines [format "| %s | %s | %.1f | %.0f s | %.0f | %d | %.1f %% |" [dict get $run commit] \
            [bench::minutes [dict get $run wall]] [dict get $run core_minutes] [dict get $run char_wall] \
            [dict get $run char_deck_seconds] [dict get $run char_decks] [expr {100 * [dict get $run busy]}]]
    }
    if {$blank} {
        lappend lines "" "A row without the characterisation's figures is a run that kept only the pool of its last char call,\
which was the second kit's and not the characterisation's."
    }
    return [join $lines \n]\n
}
