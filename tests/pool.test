source [file join [file dirname [info script]] common.tcl]

set corner [config::corner tt_025C_1v80]
unset -nocomplain ::env(ACCRUE_LAUNCHER)

# STUB DECKS
# tests/cases/ngspice_stub.tcl stands in for ngspice: it notes when each deck starts and
# ends, can wait for a file that another deck touches, and can fail.
proc stub_setup {} {
    set folder [file join [tcltest::temporaryDirectory] pool_[pid]_[clock microseconds]]
    file mkdir $folder [file join $folder cache]
    set ::env(ACCRUE_CACHE) [file join $folder cache]
    set ::env(ACCRUE_LAUNCHER) [list [info nameofexecutable] [accrue::path tests cases ngspice_stub.tcl] \
        [file join $folder events.txt]]
    set run::quiet 1
    return $folder
}

proc stub_cleanup {folder} {
    set run::quiet 0
    set run::jobs 0
    unset -nocomplain ::env(ACCRUE_LAUNCHER) ::env(ACCRUE_CACHE)
    file delete -force $folder
}

proc stub_deck {label value {fields {}}} {
    global corner
    return [deck::make [dict create template tests/cases/stub.sp corner $corner label $label \
        fields [dict merge [dict create label $label wait {} touch {} fail {}] $fields] \
        points [list [dict create label p1 params [list value $value steps 100]]]]]
}

# A stand-in cell: one deck a stage, each stage started when the one before it ends.
proc stub_cell {name stages} {
    set values {}
    set index 0
    foreach fields $stages {
        incr index
        set result [lindex [run::decks [list [stub_deck "$name stage $index" $index $fields]]] 0]
        lappend values [dict get $result p1_value]
    }
    return $values
}

proc events {folder} {
    set lines [split [string trim [util::read_file [file join $folder events.txt]]] \n]
    return [lmap line $lines {lrange $line 0 end-[string match end* $line]}]
}

proc before {events first second} {
    set a [lsearch -exact $events $first]
    set b [lsearch -exact $events $second]
    if {$a < 0 || $b < 0} {
        error "no event '$first' or '$second' in $events"
    }
    return [expr {$a < $b}]
}

# INTERLEAVING
# A's first deck can end only after B's second deck has ended, so a pool that ran the
# cells one after the other would leave it waiting until its poll count ran out.
test pool-1.1 {decks of two cells interleave, and a stage waits only for its own previous stage} -setup {
    set folder [stub_setup]
    set run::jobs 2
    set marker [file join $folder b2.done]
} -body {
    set values [run::together [list \
        [list stub_cell a [list [list wait $marker] {}]] \
        [list stub_cell b [list {} [list touch $marker]]]]]
    set events [events $folder]
    list $values \
        [before $events {end b stage 1} {start b stage 2}] \
        [before $events {end b stage 2} {end a stage 1}] \
        [before $events {end a stage 1} {start a stage 2}] \
        [llength $events]
} -cleanup {
    stub_cleanup $folder
} -result {{{1 2} {1 2}} 1 1 1 8}

test pool-1.2 {a stage inside a cell runs its own commands side by side} -setup {
    set folder [stub_setup]
    set run::jobs 2
    set marker [file join $folder inner.done]
} -body {
    run::together [list [list run::together [list \
        [list stub_cell inner_a [list [list wait $marker]]] \
        [list stub_cell inner_b [list [list touch $marker]]]]]]
} -cleanup {
    stub_cleanup $folder
} -result {{1 1}}

test pool-1.3 {one worker runs the same decks one after another} -setup {
    set folder [stub_setup]
    set run::jobs 1
} -body {
    run::together [list [list stub_cell a {{} {}}] [list stub_cell b {{} {}}]]
    set events [events $folder]
    set overlapping 0
    foreach {start end} $events {
        if {[lindex $start 0] ne "start" || [lindex $end 0] ne "end" || [lrange $start 1 end] ne [lrange $end 1 end]} {
            set overlapping 1
        }
    }
    list [llength $events] $overlapping
} -cleanup {
    stub_cleanup $folder
} -result {8 0}

test pool-1.4 {a deck that two commands ask for at once runs once for both} -setup {
    set folder [stub_setup]
    set run::jobs 2
} -body {
    set values [run::together [list [list stub_cell same {{}}] [list stub_cell same {{}}]]]
    list $values [events $folder]
} -cleanup {
    stub_cleanup $folder
} -result {{1 1} {{start same stage 1} {end same stage 1}}}

# FAILURE
# B's first deck fails while A's first deck runs. A's deck ends and is stored, A's second
# stage never starts, and a later run of A alone runs that second stage only.
test pool-2.1 {a failing deck of one cell fails the run and leaves no library, and the other cell's stored results stay valid} -setup {
    set folder [stub_setup]
    set run::jobs 2
    set saved_root $accrue::root
    set accrue::root [file join $folder tree]
    file mkdir [file join $accrue::root tests cases]
    file copy [file join $saved_root tests cases stub.sp] [file join $accrue::root tests cases stub.sp]
    set library [liberty::library_path tt_025C_1v80]
    util::write_file $library "library (stale) {}\n"
    set marker [file join $folder b1.failed]
    set ::stages [dict create \
        a [list [list wait $marker] {}] \
        b [list [list touch $marker fail 1] {}]]
    proc stub_characterise {cell corner} {
        return [dict create name $cell values [stub_cell $cell [dict get $::stages $cell]]]
    }
} -body {
    set code [catch {measure::characterise_all [list a $corner b $corner] stub_characterise} message]
    set first [events $folder]
    set a_result [file exists [measure::char_path tt_025C_1v80 a]]
    file delete [file join $folder events.txt]
    measure::characterise_all [list a $corner] stub_characterise
    list $code [string match "*deck.sp: ngspice: Error: a stub that fails*" $message] \
        [file exists $library] $a_result $first [events $folder] \
        [dict get [util::read_file [measure::char_path tt_025C_1v80 a]] values]
} -cleanup {
    set accrue::root $saved_root
    rename stub_characterise {}
    unset ::stages
    stub_cleanup $folder
} -result {1 1 0 0 {{start a stage 1} {start b stage 1} {end b stage 1} {end a stage 1}} {{start a stage 2} {end a stage 2}} {1 2}}

test pool-2.2 {an error in one command's own code stops the pool} -setup {
    set folder [stub_setup]
    set run::jobs 1
} -body {
    set code [catch {run::together [list \
        {error "a measurement that fails"} \
        [list stub_cell b {{} {}}]]} message]
    list $code $message [file exists [file join $folder events.txt]]
} -cleanup {
    stub_cleanup $folder
} -result {1 {a measurement that fails} 0}

test pool-2.3 {after a failed run the pool runs again} -setup {
    set folder [stub_setup]
} -body {
    catch {run::decks [list [stub_deck "x stage 1" 1 {fail 1}]]}
    dict get [lindex [run::decks [list [stub_deck "y stage 1" 7]]] 0] p1_value
} -cleanup {
    stub_cleanup $folder
} -result 7

# POST-PROCESSING
# A post command runs in a tclsh of its own, which sources the project and nothing of
# the test, so the commands here are lambdas.
proc post_deck {label post} {
    set deck [stub_deck $label 3]
    dict set deck post $post
    dict set deck stored [concat [dict get $deck expect] p1_twice]
    return $deck
}

test pool-4.1 {a post command's values join the deck's result and the cache} -setup {
    set folder [stub_setup]
} -body {
    set deck [post_deck "post stage 1" {apply {{folder result} {
        dict create p1_twice [expr {2 * [dict get $result p1_value]}] p1_pid [pid]}}}]
    set result [lindex [run::decks [list $deck]] 0]
    list [dict get $result p1_value] [dict get $result p1_twice] [expr {[dict get $result p1_pid] != [pid]}] \
        [dict size [cache::lookup [cache::key [dict get $deck text]] [dict get $deck stored]]]
} -cleanup {
    stub_cleanup $folder
} -result {3 6 1 4}

test pool-4.2 {a post command that fails, or gives a value that is not a number, fails the deck} -setup {
    set folder [stub_setup]
} -body {
    set raising [catch {run::decks [list [post_deck "post stage 1" {apply {{folder result} {error "no waveform here"}}}]]} one]
    set wordy [catch {run::decks [list [post_deck "post stage 2" {apply {{folder result} {dict create p1_twice rise}}}]]} two]
    list $raising [string match "*/post.tcl: no waveform here" $one] $wordy [string match "*/post.tcl: post.log line 1 is no 'name = number': p1_twice = rise" $two]
} -cleanup {
    stub_cleanup $folder
} -result {1 1 1 1}

# PROGRESS
test pool-3.1 {a line a deck, a line a cell with the decks left across the pool, and the busy share} -setup {
    set folder [stub_setup]
    set run::jobs 2
    set saved_root $accrue::root
    set accrue::root [file join $folder tree]
    file mkdir [file join $accrue::root tests cases]
    file copy [file join $saved_root tests cases stub.sp] [file join $accrue::root tests cases stub.sp]
    proc stub_characterise {cell corner} {
        return [dict create name $cell values [stub_cell $cell {{} {}}]]
    }
    set run::quiet 0
    set path [file join $folder progress.txt]
    set run::progress_channel [open $path w]
} -body {
    set figures [measure::characterise_all [list a $corner b $corner] stub_characterise]
    close $run::progress_channel
    set run::progress_channel stdout
    set lines [split [string trim [util::read_file $path]] \n]
    list [llength [lsearch -all -regexp $lines {^[ab] stage [12]\s+1 points\s+\S+ s\s+run\s+\d+ left$}]] \
        [llength [lsearch -all -regexp $lines {^[ab] tt_025C_1v80 characterised at \S+ s, \d+ decks left in the pool$}]] \
        [regexp {^pool: 4 decks run, \S+ deck-seconds in \S+ s on 2 workers, \S+ % busy$} [lindex $lines end]] \
        [dict get $figures decks] [dict get $figures workers]
} -cleanup {
    set accrue::root $saved_root
    rename stub_characterise {}
    stub_cleanup $folder
} -result {4 2 1 4 2}

test pool-3.2 {where the steps are timed, each char call adds its pool under its step, and elsewhere writes nothing} -setup {
    set folder [file join [tcltest::temporaryDirectory] steps_[pid]]
    file delete -force $folder
    set saved [array get ::env ACCRUE_STEP*]
    unset -nocomplain ::env(ACCRUE_STEPS) ::env(ACCRUE_STEP)
    set figures {decks 6 deck_seconds 13.0 wall 3.0 workers 8 busy 0.5417}
} -body {
    measure::record_pool $figures {typ_1p20V_25C} 3
    set before [file exists $folder]
    set ::env(ACCRUE_STEPS) [file join $folder steps.tsv]
    set ::env(ACCRUE_STEP) kit_lib
    measure::record_pool $figures {typ_1p20V_25C} 3
    set ::env(ACCRUE_STEP) char
    measure::record_pool [dict replace $figures decks 150] {tt_025C_1v80 ss_100C_1v60} 7
    list $before [lmap pool [bench::read_pools [file join $folder pools.tsv]] {dict values $pool}]
} -cleanup {
    unset -nocomplain ::env(ACCRUE_STEPS) ::env(ACCRUE_STEP)
    array set ::env $saved
    file delete -force $folder
} -result {0 {{kit_lib typ_1p20V_25C 3 6 13.0 3.0 8 0.5417} {char tt_025C_1v80,ss_100C_1v60 7 150 13.0 3.0 8 0.5417}}}

cleanupTests
