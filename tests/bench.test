source [file join [file dirname [info script]] common.tcl]

set corner [config::corner tt_025C_1v80]
set description [config::cell accrue_bitcap_buf]
# output and drive_b levels of each state, as measure::levels returns them
set states [dict create s0 [dict create i_supply 5e-12 levels {0.0 1.8}] \
                        s1 [dict create i_supply 7e-12 levels {1.8 0.0}]]
set times [dict create points 49 session 60.0 per_point 392.0 load 6.0 per_point_load 294.0]

# One deck through a stand-in launcher, with its folders removed after.
proc fake_run {launcher deck name} {
    set saved $run::launcher
    set run::launcher $launcher
    try {
        return [bench::run_deck $deck $name]
    } finally {
        set run::launcher $saved
        file delete -force [accrue::path build run [pid]]
    }
}

# printed windows of a session, 1 ns times the point's index
proc session_windows {count} {
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        dict set result p${index}_tw [expr {$index * 1e-9}]
    }
    return $result
}

# FIGURES
test bench-1.1 {ratio, share and times per point from given times} -body {
    set figures [bench::figures $times]
    lmap key {ratio share single_load session_mean single_mean estimate} {format %.4f [dict get $figures $key]}
} -result {6.5333 0.1000 6.0000 1.1020 2.0000 5.8000}

test bench-1.2 {a loading time above the one-session time fails} -body {
    bench::figures [dict replace $times load 61.0]
} -returnCodes error -result {loading time 61 s is not below the one-session time 60 s}

test bench-1.3 {a loading time equal to the one-session time fails} -body {
    bench::figures [dict replace $times load 60.0]
} -returnCodes error -result {loading time 60 s is not below the one-session time 60 s}

foreach {case key value message} {
    4 session 0 {one-session time 0 is not positive}
    5 per_point -3.5 {per-point total time -3.5 is not positive}
    6 load 0.0 {loading time 0.0 is not positive}
    7 points 0 {point count 0 is not positive}
    8 points 4.5 {point count 4.5 is not a whole number}
    9 session {12 s} {one-session time: '12 s' is not a number}
    10 load nan {loading time: 'nan' is not a number}
    11 per_point {} {per-point total time: '' is not a number}
} {
    test bench-1.$case "a bad $key ($value) fails" -body {
        bench::figures [dict replace $times $key $value]
    } -returnCodes error -result $message
}

test bench-1.12 {a missing time fails} -body {
    bench::figures [dict remove $times per_point]
} -returnCodes error -result {no per-point total time given}

test bench-1.13 {the point time for a ratio of 20 with 49 points} -body {
    set needed [bench::point_time_for 20 49 6.0]
    set session [expr {6.0 + 49 * $needed}]
    set figures [bench::figures [dict create points 49 session $session per_point [expr {49 * 6.0 + 49 * $needed}] \
        load 6.0 per_point_load [expr {49 * 6.0}]]]
    format %.4f [dict get $figures ratio]
} -result 20.0000

test bench-1.14 {a ratio out of reach fails} -body {
    bench::point_time_for 60 49 6.0
} -returnCodes error -result {a ratio of 60 cannot be reached with 49 points}

test bench-1.15 {a per-point loading time above the per-point total fails} -body {
    bench::figures [dict replace $times per_point_load 400.0]
} -returnCodes error -result {per-point loading time 400 s is not below the per-point total time 392 s}

# DECKS
test bench-2.1 {the base grid is seven transitions by seven loads, in the order of characterisation} -body {
    set points [bench::points $description]
    set pairs [lmap point $points {list [dict get $point params slew] [dict get $point params cload]}]
    set loads [grid::loads [dict get $description max_capacitance]]
    list [llength $points] [dict get [lindex $points 0] label] [dict get [lindex $points end] label] \
        [expr {$pairs eq [grid::pairs [grid::slews $description] $loads]}] [lindex $loads end] \
        [lmap point [lrange $points 0 7] {dict get $point vars carry}]
} -result {49 p1 p49 1 3e-13 {0 1 1 1 1 1 1 0}}

test bench-2.2 {the one-session deck holds exactly the 49 points, as measure::arc_deck writes it with one rusage line} -body {
    set decks [bench::decks accrue_bitcap_buf $corner $states]
    set session [dict get $decks session]
    set lines [split [dict get $session text] \n]
    set marks [regexp -all -inline -line {^alterparam accrue_mark = (\d+)$} [dict get $session text]]
    set again [measure::arc_deck accrue_bitcap_buf $corner $states [bench::points $description] other]
    set control [lsearch -exact $lines .control]
    list [llength [dict get $session points]] [llength $marks] [lindex $marks end] \
        [expr {[dict get $again text] eq [join [lreplace $lines $control+1 $control+1] \n]}]
} -result {49 98 49 1}

test bench-2.3 {every per-point deck holds one point with the session's parameters and names} -body {
    set decks [bench::decks accrue_bitcap_buf $corner $states]
    set session [dict get $decks session]
    set single [bench::single_decks accrue_bitcap_buf $corner $states [dict get $session points] [session_windows 49]]
    set parameters [lsearch -all -inline -regexp [split [dict get $session text] \n] {^alterparam (slew|cload|tw) }]
    set differ {}
    set index 0
    foreach deck $single point [dict get $session points] {
        set label [dict get $point label]
        set names [lsearch -all -inline -glob [dict get $session expect] ${label}_*]
        set lines [split [dict get $deck text] \n]
        set own [lindex [dict get $deck points] 0]
        if {[llength [dict get $deck points]] != 1
            || [dict get $own label] ne $label
            || [dict get $own params] ne [dict get $point params]
            || [lsearch -all -inline -regexp $lines {^alterparam (slew|cload|tw) }] ne [lrange $parameters [expr {3 * $index}] [expr {3 * $index + 2}]]
            || [dict get $deck expect] ne $names
            || [llength [lsearch -all -exact $lines {alterparam accrue_mark = 1}]] != 1
            || [lsearch -all -exact $lines {rusage netloadtime}] != [lsearch -exact $lines .control] + 1} {
            lappend differ $label
        }
        incr index
    }
    list [llength $single] [llength $parameters] $differ
} -result {49 147 {}}

test bench-2.4 {a point that carries its row's window starts alone from the window the session handed it} -body {
    set decks [bench::decks accrue_bitcap_buf $corner $states]
    set session [dict get $decks session]
    set single [bench::single_decks accrue_bitcap_buf $corner $states [dict get $session points] [session_windows 49]]
    set rows {}
    foreach index {0 1 6 7 48} {
        set deck [lindex $single $index]
        set point [lindex [dict get $session points] $index]
        lappend rows [list [dict get $point vars carry] \
            [regexp -all -inline -line {^set (?:tw_start|carry|tw_min) = \S+$} [dict get $deck text]] \
            [expr {[dict get [lindex [dict get $deck points] 0] vars tw_min] == [dict get $point vars tw_min]}]]
    }
    set rows
} -result {{0 {{set tw_min = 3.34e-11} {set tw_start = 4e-10} {set carry = 0}} 1}\
 {1 {{set tw_min = 3.34e-11} {set tw_start = 1e-09} {set carry = 0}} 1}\
 {1 {{set tw_min = 3.34e-11} {set tw_start = 6e-09} {set carry = 0}} 1}\
 {0 {{set tw_min = 7.69e-11} {set tw_start = 4e-10} {set carry = 0}} 1}\
 {1 {{set tw_min = 5e-09} {set tw_start = 4.8e-08} {set carry = 0}} 1}}

test bench-2.5 {a carried window that the session did not print fails} -body {
    set decks [bench::decks accrue_bitcap_buf $corner $states]
    set points [dict get $decks session points]
    bench::single_decks accrue_bitcap_buf $corner $states $points [dict remove [session_windows 49] p1_tw]
} -returnCodes error -result {point p2 carries a window, but the session printed none before it}

test bench-2.6 {the loading deck is the session deck outside its point block, and quits} -body {
    set decks [bench::decks accrue_bitcap_buf $corner $states]
    set lines [split [dict get $decks load text] \n]
    set session [split [dict get $decks session text] \n]
    set control [lsearch -exact $lines .control]
    set first [lsearch -glob $session {alterparam *}]
    list [expr {[lrange $lines 0 $control+3] eq [lrange $session 0 $first-1]}] \
        [lrange $lines $control end] [lrange $session end-2 end] [dict get $decks load expect]
} -result {1 {.control {rusage netloadtime} {set numdgt=12} {set window = 0} quit .endc .end {}} {.endc .end {}} {}}

test bench-2.7 {ngspice's loading time is read from the log} -body {
    list [bench::netlist_load_time "Circuit: x\nNetlist loading time= 6.63281\n\nngspice-45 done\n" load/deck.sp] \
        [catch {bench::netlist_load_time "ngspice-45 done\n" load/deck.sp} message] $message
} -result {6.63281 1 {load/deck.sp: ngspice printed no netlist loading time}}

test bench-2.8 {the rusage line stands right after .control} -body {
    set decks [bench::decks accrue_bitcap_buf $corner $states]
    set lines [split [dict get $decks session text] \n]
    expr {[lsearch -all -exact $lines {rusage netloadtime}] == [lsearch -exact $lines .control] + 1}
} -result 1

# RUNS
test bench-3.1 {a launcher that exits non-zero fails the bench with the deck path} -body {
    set decks [bench::decks accrue_bitcap_buf $corner $states]
    fake_run false [dict get $decks session] session
} -returnCodes error -match glob -result {*/build/run/*/session/deck.sp: ngspice exited with status 1}

test bench-3.2 {a run that prints no values fails with the deck path} -body {
    set decks [bench::decks accrue_bitcap_buf $corner $states]
    set points [dict get $decks session points]
    set single [bench::single_decks accrue_bitcap_buf $corner $states $points [session_windows 49]]
    fake_run true [lindex $single 16] p17
} -returnCodes error -match glob -result {*/p17/deck.sp: ngspice printed no value for p17_delay_in_rise}

test bench-3.3 {an ngspice error line names the line as well as the deck} -body {
    set deck [dict create text "* x\n" expect {} points {} label x spiceinit [sky130::spiceinit]]
    fake_run {sh -c {echo "Error: circuit not parsed."; exit 1} ngspice} $deck load
} -returnCodes error -match glob -result {*/load/deck.sp: ngspice: Error: circuit not parsed. (log line 1)}

test bench-3.4 {a point that ran the previous circuit fails} -body {
    set deck [dict create text "* x\n" expect {p2_x p2_mark} points {{label p2}} label x spiceinit [sky130::spiceinit]]
    fake_run {sh -c {printf 'p2_x = 1\np2_mark = 0\n'} ngspice} $deck p2
} -returnCodes error -match glob -result {*/p2/deck.sp: point p2 ran the circuit of point 0 (a failed reset)}

test bench-3.5 {a passing run gives its values and a time, in a production worker folder, with no cache} -setup {
    set cache [file join [tcltest::temporaryDirectory] cache_[pid]_[clock microseconds]]
    file mkdir $cache
    set ::env(ACCRUE_CACHE) $cache
} -body {
    set deck [dict create text "* x\n" expect {p1_x p1_mark} points {{label p1}} label x spiceinit [sky130::spiceinit]]
    set launcher [list sh -c {cat .spiceinit > init.copy; printf 'p1_x = 2.5\np1_mark = 1\n'} ngspice]
    set saved $run::launcher
    set run::launcher $launcher
    try {
        set run [bench::run_deck $deck p1]
        set init [util::read_file [file join [file dirname [dict get $run path]] init.copy]]
    } finally {
        set run::launcher $saved
        file delete -force [accrue::path build run [pid]]
    }
    list [dict get $run result] [string is double -strict [dict get $run seconds]] \
        [expr {$init eq "[join [sky130::spiceinit] \n]\n"}] [glob -nocomplain -directory $cache *]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $cache
} -result {{p1_x 2.5 p1_mark 1} 1 1 {}}

# REPORT
set data [dict merge [bench::figures $times] [dict create cell accrue_bitcap_buf corner tt_025C_1v80 \
    input A output Y session_runs {58.0 60.0 62.0} timed_loads {5.0 6.0 7.0} \
    load_runs {5.5 6.0 6.5} load_counts {5.4 5.9 6.4} doublings_session 12 doublings_single 12 cores 8 \
    commit {commit 2b38603 with uncommitted changes} \
    pool {decks 100 deck_seconds 2000.0 wall 300.0 workers 8 busy 0.8333 cells 7}]]

test bench-4.1 {the report names the command, the commit and the figures} -body {
    set text [bench::report_text [dict merge $data [dict create samples {{load 0.5 ngspice 0} {load 0.7 ngspice 0}}]]]
    list [string match "*`make bench`*commit 2b38603 with uncommitted changes.*" $text] \
        [string match {*| ratio (per-point over one-session) | 6.53 |*} $text] \
        [string match {*| one-session wall time, mean of 3 runs | 60.0 s |*| one-session wall time, range | 58.0 s to 62.0 s |*} $text] \
        [string match {*| loading share of the one-session run | 10.0 % |*} $text] \
        [string match {*The windows doubled 12 times in either way*} $text] \
        [string match {*No other ngspice process was seen*} $text] \
        [string match {*shared the machine*} $text]
} -result {1 1 1 1 1 1 0}

test bench-4.2 {other ngspice runs seen at a check are reported} -body {
    set text [bench::report_text [dict merge $data [dict create samples {{load 3.1 ngspice 2} {load 2.0 ngspice 0} {load 2.5 ngspice 1}}]]]
    list [string match {*running at 2 of the 3 checks (at most 2 at once), so the wall times were taken while other runs shared the machine.*} $text] \
        [string match {*No other ngspice process*} $text]
} -result {1 0}

test bench-4.3 {the ratio is explained from the loading and point times} -body {
    set far [bench::report_text [dict merge $data [dict create samples {{load 0.5 ngspice 0}}]]]
    set close [bench::figures {points 49 session 12.0 per_point 272.9 load 5.96 per_point_load 266.1}]
    set near [bench::report_text [dict merge $data $close [dict create samples {{load 0.5 ngspice 0}}]]]
    set above [bench::report_text [dict merge $data [dict create samples {{load 0.5 ngspice 0}} ratio 30.0]]]
    list [string match {*give 5.80. The ratio is 20 where a point takes L·(N − 20)/(19·N) = 0.187 s after loading, and our points took 1.102 s each*well below 20.*} $far] \
        [string match {*we measured 22.74.*Loading is 50 % of the one-session run, and a process per point repeats it for every point, so the measured ratio is near the expected one, a little above it because our points take less than that.*} $near] [string match {*Loading is 10 % of the one-session run, and a process per point repeats it for every point, so the ratio rises above 20 towards its limit of N = 49.*} $above]
} -result {1 1 1}

test bench-4.4 {a no-point loading time above the per-point mean is shown as such} -body {
    set text [bench::report_text [dict merge $data [dict create samples {{load 0.5 ngspice 0}} load_runs {9.0 9.0 9.0}]]]
    list [string match {*a point would take less than nothing (-1.000 s) after loading in a process of its own, against 2.000 s*} $text] \
        [string match {*a point would take 2.000 s after loading in a process of its own*} [bench::report_text [dict merge $data [dict create samples {{load 0.5 ngspice 0}}]]]]
} -result {1 1}

test bench-4.5 {the busy share of the cold pool stands beside the ratio} -body {
    set text [bench::report_text [dict merge $data [dict create samples {{load 0.5 ngspice 0}}]]]
    list [string match {*| ratio (per-point over one-session) | 6.53 |*| cores' busy share, 7 cells in one pool from an empty cache | 83.3 % |*} $text] \
        [string match {*100 decks, 2000 deck-seconds in 300 s of wall time on 8 workers.*83.3 % busy*} $text]
} -result {1 1}

# CI STEPS
proc steps_file {lines} {
    set path [file join [tcltest::temporaryDirectory] steps_[pid].tsv]
    util::write_file $path [join $lines \n]\n
    return $path
}

set ci_steps [list "caps\t60.0\t300.0\t0" "char\t300.2\t2400.0\t0" "lib\t1.0\t1.0\t0" \
    "checks\t200.0\t1500.0\t0" "corners\t100.0\t600.0\t0" "kit_caps\t10.0\t18.0\t0" "kit_lib\t60.0\t240.0\t0" "kit_checks\t20.0\t90.0\t0" "tcltest\t120.0\t600.0\t0" "signoff\t500.0\t1200.0\t0" "signoff_sg13g2\t20.0\t30.0\t0"]
set ci_pool {step char corners tt_025C_1v80 cells 7 decks 150 deck_seconds 2000.0 wall 300.5 workers 8 busy 0.8319}
set ci_pools [list $ci_pool {step kit_lib corners typ_1p20V_25C cells 3 decks 6 deck_seconds 13.0 wall 3.0 workers 8 busy 0.5417}]

test bench-5.1 {the CI table gives each step's wall time and core-minutes, signoff's faults apart, and the sum against 60 minutes} -body {
    set text [bench::ci_text [bench::read_steps [steps_file $ci_steps]] $ci_pools 180.0 "commit abc1234" 8]
    list [string match "*clean clone of commit abc1234, on this machine's 8 cores*" $text] \
        [string match {*| characterisation | `bin/accrue char` | 5 min 00 s | 40.0 |*} $text] \
        [string match {*| signoff | `signoff run signoff/accrue.toml` | 8 min 20 s | 20.0 |
| signoff, checks before the faults | | 5 min 20 s | |
| signoff, faults | | 3 min 00 s | |*} $text] \
        [string match {*| our own checks outside tt, fixed lists | `bin/accrue check energy path disable map --committed --fixed` | 1 min 40 s | 10.0 |*} $text] \
        [string match {*| sum | | 23 min 11 s | 116.3 |*} $text] \
        [string match {*23 min 11 s against CI's 60 min 00 s, 39 % of it.*} $text] \
        [string match {*| characterisation | tt_025C_1v80 | 7 | 150 | 2000 | 300 s | 8 | 83.2 % |
| characterisation and Liberty of the second kit | typ_1p20V_25C | 3 | 6 | 13 | 3 s | 8 | 54.2 % |*} $text]
} -result {1 1 1 1 1 1 1}

test bench-5.2 {a missing step, a failed step, a garbled line or faults longer than signoff fail} -body {
    set missing [catch {bench::ci_text [bench::read_steps [steps_file [lrange $ci_steps 0 end-1]]] $ci_pools 180.0 c 8} one]
    set failed [catch {bench::ci_text [bench::read_steps [steps_file [lreplace $ci_steps 1 1 "char\t300.5\t2400.0\t2"]]] $ci_pools 180.0 c 8} two]
    set garbled [catch {bench::read_steps [steps_file [lreplace $ci_steps 1 1 "char\tlong\t2400.0\t0"]]} three]
    set twice [catch {bench::read_steps [steps_file [concat $ci_steps [list "lib\t1.0\t1.0\t0"]]]} four]
    set longer [catch {bench::ci_text [bench::read_steps [steps_file $ci_steps]] $ci_pools 500.1 c 8} five]
    list $missing $one $failed $two $garbled [string match {*:2: garbled step line*} $three] \
        $twice [string match {*:12: step lib is recorded twice} $four] $longer $five
} -result {1 {the CI run recorded no step signoff_sg13g2} 1 {step char ended with status 2} 1 1 1 1 1 {signoff's faults took 500.1 s of a 500.0 s run}}

# The base run's checks took 40 core-seconds more and its char 60 fewer; by hand the sums
# are 6959 and 6979 core-seconds, 116.0 and 116.3 core-minutes, +0.3 apart.
test bench-5.5 {two runs stand side by side, step by step, with the change either way and the sums} -body {
    set after [bench::read_steps [steps_file $ci_steps]]
    set before [bench::read_steps [steps_file [lreplace [lreplace $ci_steps 1 1 "char\t290.0\t2340.0\t0"] 3 3 "checks\t210.0\t1540.0\t0"]]]
    set text [bench::compare_text $before "commit 1111111" $after "commit 2222222"]
    list [string match "*at commit 1111111 and at commit 2222222*" $text] \
        [string match {*| characterisation | 4 min 50 s | 39.0 | 5 min 00 s | 40.0 | +1.0 |*} $text] \
        [string match {*| our own checks | 3 min 30 s | 25.7 | 3 min 20 s | 25.0 | -0.7 |*} $text] \
        [string match {*| sum | 23 min 11 s | 116.0 | 23 min 11 s | 116.3 | +0.3 |*} $text] \
        [catch {bench::compare_text [dict remove $before kit_caps] b $after a} message] $message
} -result {1 1 1 1 1 {the run at b recorded no step kit_caps}}

test bench-5.3 {a garbled or empty pools file, or a signoff report without its figures, fails} -body {
    set pools [file join [tcltest::temporaryDirectory] pools_[pid].tsv]
    util::write_file $pools "char\ttt_025C_1v80\t7\t150\t2000.0\t300.5\t8\n"
    set short [catch {bench::read_pools $pools} one]
    util::write_file $pools "char\ttt_025C_1v80\t7\t150\tlong\t300.5\t8\t0.83\n"
    set word [catch {bench::read_pools $pools} two]
    util::write_file $pools "\n"
    set empty [catch {bench::read_pools $pools} three]
    set report [file join [tcltest::temporaryDirectory] report_[pid].json]
    util::write_file $report {{"checks": {"arcs": {"seconds": 12.5}}}}
    list $short [string match {*:1: 7 fields where 8 were expected} $one] $word [string match {*:1: deck_seconds 'long' is not a number} $two] \
        $empty [string match {*: no char call} $three] \
        [catch {bench::signoff_faults $report} four] [string match {*no seconds of the faults check} $four]
} -result {1 1 1 1 1 1 1 1}

test bench-5.7 {the characterisation is the one char call of the step char, whatever the order} -body {
    set kit [lindex $ci_pools 1]
    list [dict get [bench::char_pool [list $kit $ci_pool]] decks] [dict get [bench::char_pool [list $ci_pool $kit]] decks] \
        [catch {bench::char_pool [list $kit]} one] $one [catch {bench::char_pool [list $ci_pool $ci_pool]} two] $two
} -result {150 150 1 {the step char made 0 char calls, not one} 1 {the step char made 2 char calls, not one}}

test bench-5.6 {each run read is kept in the history, a second run of one commit replacing its line} -body {
    set path [file join [tcltest::temporaryDirectory] runs_[pid].tsv]
    file delete $path
    set steps [bench::read_steps [steps_file $ci_steps]]
    bench::record_run $path aaa1111 $steps $ci_pool
    bench::record_run $path bbb2222 $steps $ci_pool
    set runs [bench::record_run $path aaa1111 $steps [dict replace $ci_pool wall 200.0]]
    set text [bench::history_text $runs]
    set blank [bench::history_text [bench::record_run $path ddd4444 $steps {}]]
    util::write_file $path "[util::read_file $path]ccc3333\t1.0\t2.0\n"
    set garbled [file join [tcltest::temporaryDirectory] garbled_[pid].tsv]
    util::write_file $garbled "eee5555\t1.0\t2.0\t-\t-\t-\tx\n"
    list [lmap run $runs {dict get $run commit}] [dict get [lindex $runs 0] wall] [dict get [lindex $runs 0] core_minutes] \
        [string match {*| aaa1111 | 23 min 11 s | 116.3 | 200 s | 2000 | 150 | 83.2 % |*} $text] \
        [string match {*A row without*} $text] \
        [string match {*| ddd4444 | 23 min 11 s | 116.3 | | | | |*A row without the characterisation's figures*} $blank] \
        [catch {bench::read_history $path} message] [string match {*:6: 3 fields where 7 were expected} $message] \
        [catch {bench::read_history $garbled} other] [string match {*:1: busy 'x' is not a number} $other]
} -result {{bbb2222 aaa1111} 1391.2 116.3 1 0 1 1 1 1 1}

test bench-5.4 {a section is written in its place and keeps the others} -body {
    set path [file join [tcltest::temporaryDirectory] sections_[pid].md]
    file delete $path
    util::write_section $path "# Title" {ci bench} bench "make bench" "## Bench\n\nfirst\n"
    util::write_section $path "# Title" {ci bench} ci "bin/accrue report ci" "## CI\n\nsteps\n"
    util::write_section $path "# Title" {ci bench} bench "make bench" "## Bench\n\nsecond\n"
    set text [util::read_file $path]
    list $text [catch {util::write_section $path "# Title" {ci bench} other x y} message] $message
} -result {{# Title

<!-- section ci, written by bin/accrue report ci -->
## CI

steps

<!-- section bench, written by make bench -->
## Bench

second
} 1 {/tmp/accrue-tests-*/sections_*.md has no section other}} -match glob

foreach path [glob -nocomplain -directory [tcltest::temporaryDirectory] *_[pid].*] {
    file delete $path
}

cleanupTests
