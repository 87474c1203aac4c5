source [file join [file dirname [info script]] common.tcl]

set corner [config::corner tt_025C_1v80]
set run::quiet 1
unset -nocomplain ::env(ACCRUE_LAUNCHER)

proc private_cache {} {
    set folder [file join [tcltest::temporaryDirectory] cache_[pid]_[clock microseconds]]
    file mkdir $folder
    set ::env(ACCRUE_CACHE) $folder
    return $folder
}

# Every name in a cache folder, temporary (hidden) folders included
proc cache_entries {folder} {
    set names [glob -nocomplain -tails -directory $folder -types hidden *]
    lappend names {*}[glob -nocomplain -tails -directory $folder *]
    return [lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]]
}

proc rc_deck {label target points} {
    global corner
    set list {}
    set index 0
    foreach value $points {
        lappend list [dict create label p[incr index] params [list rval $value]]
    }
    return [deck::make [dict create template tests/cases/rc_delay.sp corner $corner \
        label "rc_cell tt_025C_1v80 $label" fields [list half 0.9 target $target] points $list]]
}

proc deck_key {deck} {
    return [cache::key [dict get $deck text]]
}

# A kit of symbolic links to the real one. Folders are made real down to every
# file, so that one file can be replaced by a copy without touching the kit.
proc link_tree {from to} {
    file mkdir $to
    foreach path [glob -nocomplain -directory $from *] {
        set target [file join $to [file tail $path]]
        if {[file isdirectory $path]} {
            link_tree $path $target
        } else {
            file link -symbolic $target $path
        }
    }
}

proc kit_copy {folder} {
    set real [sky130::root]
    set copy [file join $folder [file tail $real]]
    file mkdir [file join $copy libs.tech]
    file link -symbolic [file join $copy libs.ref] [file join $real libs.ref]
    link_tree [file join $real libs.tech combined] [file join $copy libs.tech combined]
    return $folder
}

# sky130::included_files and util::sha256_file keep what they read, so both are
# cleared whenever the kit under PDK_ROOT changes.
proc forget_kit {} {
    array unset sky130::included
    array unset util::file_hashes
}

# Lines of the first text that the second does not hold
proc changed_lines {first second} {
    set lines {}
    foreach line [split $first \n] {
        if {[lsearch -exact [split $second \n] $line] < 0} {
            lappend lines $line
        }
    }
    return $lines
}

# KEYS
test cache-1.1 {the key follows the deck text, and equal text gives an equal key} -body {
    set first [rc_deck "delay 0" 0.9 {1e3}]
    set again [rc_deck "delay 0" 0.9 {1e3}]
    set second [rc_deck "delay 0" 0.9 {2e3}]
    list [expr {[deck_key $first] eq [deck_key $again]}] [expr {[deck_key $first] ne [deck_key $second]}] \
        [changed_lines [dict get $second text] [dict get $first text]]
} -result {1 1 {{alterparam rval = 2000}}}

test cache-1.2 {a changed netlist changes the key of the deck that inlines it} -body {
    set spec [dict create template tests/cases/levels.sp corner $corner points {} \
        fields {cell x instance x inputs x input_current x levels {}}]
    set first [deck::make [dict merge $spec {netlist ".subckt cell a b\nR1 a b 1k\n.ends"}]]
    set second [deck::make [dict merge $spec {netlist ".subckt cell a b\nR1 a b 2k\n.ends"}]]
    expr {[deck_key $first] ne [deck_key $second]}
} -result 1

# The version comes from 'ngspice -v', so a script that prints another banner
# is placed first on the PATH. The version and Tcl's command lookups are both
# remembered, so both are cleared on the way in and out.
proc with_banner {script body} {
    set bin [file join [tcltest::temporaryDirectory] banner_[pid]]
    file mkdir $bin
    file copy -force [accrue::path tests cases $script] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set path $::env(PATH)
    set saved [expr {[info exists deck::version] ? $deck::version : ""}]
    set ::env(PATH) $bin:$path
    unset -nocomplain deck::version
    array unset ::auto_execs
    try {
        return [uplevel 1 $body]
    } finally {
        set ::env(PATH) $path
        unset -nocomplain deck::version
        if {$saved ne ""} {
            set deck::version $saved
        }
        array unset ::auto_execs
        file delete -force $bin
    }
}

test cache-1.3 {the key follows the ngspice version in the deck header} -body {
    set real [rc_deck "delay 0" 0.9 {1e3}]
    set later [with_banner ngspice_99.sh {rc_deck "delay 0" 0.9 {1e3}}]
    set restored [rc_deck "delay 0" 0.9 {1e3}]
    list [expr {[deck_key $real] ne [deck_key $later]}] [changed_lines [dict get $later text] [dict get $real text]] \
        [expr {[deck_key $restored] eq [deck_key $real]}]
} -result {1 {{* ngspice-99}} 1}

test cache-1.4 {an ngspice banner without a version fails the deck} -body {
    with_banner ngspice_garbled.sh {rc_deck "delay 0" 0.9 {1e3}}
} -returnCodes error -result {cannot read the ngspice version from 'ngspice -v'}

proc kit_deck {} {
    global corner
    return [deck::make [dict create template tests/cases/nfet_bins.sp corner $corner \
        label "nfet_bins tt_025C_1v80 op" points {{label p1 params {len 1}}}]]
}

test cache-1.5 {the key follows the content of every included kit file} -setup {
    set saved [util::pdk_root]
    set root [kit_copy [file join [tcltest::temporaryDirectory] kit_[pid]]]
    set ::env(PDK_ROOT) $root
    forget_kit
} -body {
    set before [kit_deck]
    set file [file join $root sky130A libs.tech combined continuous parameters_cap_nom.spice]
    set text [util::read_file $file]
    file delete $file
    util::write_file $file "$text* a changed copy\n"
    forget_kit
    set after [kit_deck]
    set changed [changed_lines [dict get $after text] [dict get $before text]]
    list [expr {[deck_key $before] ne [deck_key $after]}] [llength $changed] \
        [string match {\* kit * sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice} [lindex $changed 0]]
} -cleanup {
    set ::env(PDK_ROOT) $saved
    forget_kit
    file delete -force $root
} -result {1 1 1}

test cache-1.6 {the key is the SHA-256 of the deck's UTF-8 bytes, as tcllib's sha256 gives it} -body {
    package require sha256
    set text "* deck at 25 °C, 2 µm\n[string repeat {Xdut A Y VPWR VGND VPB VNB cell } 800]"
    list [util::sha256_text abc] [util::sha256_text ""] \
        [expr {[util::sha256_text $text] eq [sha2::sha256 -hex [encoding convertto utf-8 $text]]}]
} -result {ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855 1}

# STORED ENTRIES
test cache-2.1 {a stored entry reads back, and a garbled one counts as absent and is removed} -setup {
    set folder [private_cache]
} -body {
    set key [cache::key "* deck text"]
    cache::store $key "* deck text" {p1_x 1.5}
    set first [cache::lookup $key {p1_x}]
    set channel [open [file join $folder $key result.txt] w]
    puts $channel "p1_x = one and a half"
    close $channel
    set second [cache::lookup $key {p1_x}]
    list $first $second [cache_entries $folder]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {{p1_x 1.5} {} {}}

test cache-2.2 {an entry missing an expected name counts as absent} -setup {
    set folder [private_cache]
} -body {
    set key [cache::key "* other text"]
    cache::store $key "* other text" {p1_x 1.5}
    list [cache::lookup $key {p1_x p1_y}] [cache_entries $folder]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {{} {}}

test cache-2.3 {an entry without its result file counts as absent and is removed} -setup {
    set folder [private_cache]
} -body {
    set key [cache::key "* third text"]
    cache::store $key "* third text" {p1_x 1.5}
    file delete [file join $folder $key result.txt]
    list [cache::lookup $key {p1_x}] [cache_entries $folder]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {{} {}}

# A word among the values, such as the edge that the energy reference once carried in
# its post-processed figures, would read back as garbled and send the deck to run again.
test cache-2.7 {a result with a value that is not a number is refused, and nothing is stored} -setup {
    set folder [private_cache]
} -body {
    set key [cache::key "* fourth text"]
    list [catch {cache::store $key "* fourth text" {p1_x 1.5 p1_in_rise_out_edge rise}} message] $message \
        [cache_entries $folder]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {1 {result p1_in_rise_out_edge = 'rise' is not a number, and the cache would read it back as garbled} {}}

test cache-2.8 {an entry keeps the run time it was stored with, and a garbled one fails} -setup {
    set folder [private_cache]
} -body {
    set timed [cache::key "* timed text"]
    cache::store $timed "* timed text" {p1_x 1.5} 12.345
    set bare [cache::key "* bare text"]
    cache::store $bare "* bare text" {p1_x 1.5}
    set first [list [cache::seconds $timed] [cache::seconds $bare]]
    util::write_file [file join $folder $timed seconds.txt] "soon\n"
    list $first [catch {cache::seconds $timed} message] [string match {*seconds.txt: garbled run time 'soon'} $message]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {{12.35 {}} 1 1}

test cache-2.4 {a second store of one key leaves one whole entry} -setup {
    set folder [private_cache]
} -body {
    set key [cache::key "* same text"]
    cache::store $key "* same text" {p1_x 1.5}
    cache::store $key "* same text" {p1_x 1.5}
    list [cache_entries $folder] [cache::lookup $key {p1_x}]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -match glob -result {[0-9a-f]* {p1_x 1.5}}

foreach {case damage} {5 garbled 6 missing} {
    test cache-2.$case "a stored entry with a $damage result is run again and replaced by a whole entry" -setup {
        set folder [private_cache]
        set progress [file join [tcltest::temporaryDirectory] progress_[pid].txt]
        set run::progress_channel [open $progress w]
        set run::quiet 0
    } -body {
        set deck [rc_deck "delay 0" 0.9 {1e3 2e3}]
        set key [deck_key $deck]
        cache::store $key [dict get $deck text] {p1_mark 1 p1_delay 7e-10 p2_mark 2 p2_delay 1.4e-9}
        set result [file join $folder $key result.txt]
        if {$damage eq "garbled"} {
            util::write_file $result "p1_mark = 1\np1_delay = 7e-10\np2_mark = 2\np2_del"
        } else {
            file delete $result
        }
        set first [lindex [run::decks [list $deck]] 0]
        set stored [cache::lookup $key [dict get $deck expect]]
        set second [lindex [run::decks [list $deck]] 0]
        close $run::progress_channel
        set words [lmap line [split [string trim [util::read_file $progress]] \n] {lindex $line end-2}]
        list $words [expr {$stored eq $first}] [expr {$second eq $first}] \
            [expr {abs([dict get $first p2_delay] / [dict get $first p1_delay] - 2.0) < 0.01}] \
            [cache_entries $folder]
    } -cleanup {
        set run::quiet 1
        set run::progress_channel stdout
        unset ::env(ACCRUE_CACHE)
        file delete -force $folder $progress
    } -match glob -result {{run cached} 1 1 1 [0-9a-f]*}
}

# WRITERS
# Two processes store the same keys at once. A start file releases them together,
# so that their renames of one key really race.
test cache-3.1 {two writers of the same keys leave whole entries and no temporary folder} -setup {
    set folder [private_cache]
    set start [file join [tcltest::temporaryDirectory] start_[pid]]
    file delete $start
} -body {
    set keys 12
    set writers {}
    for {set writer 0} {$writer < 2} {incr writer} {
        lappend writers [open |[list [info nameofexecutable] [accrue::path tests cases cache_writer.tcl] \
            $folder $start $keys 30 2>@1] r]
    }
    util::write_file $start go\n
    set reports {}
    foreach channel $writers {
        lappend reports [string trim [read $channel]]
        close $channel
    }
    set whole 0
    for {set index 0} {$index < $keys} {incr index} {
        set text "* cache writer deck $index"
        set key [cache::key $text]
        set entry [file join $folder $key]
        set result [cache::lookup $key [list p1_value p40_value]]
        if {[dict size $result] == 40 && [dict get $result p40_value] eq "$index.40"
            && [util::read_file [file join $entry deck.sp]] eq $text
            && [lsort [glob -tails -directory $entry *]] eq {deck.sp result.txt}} {
            incr whole
        }
    }

    # a cut-short result file of one entry must read as absent
    set key [cache::key "* cache writer deck 0"]
    set path [file join $folder $key result.txt]
    set text [util::read_file $path]
    util::write_file $path [string range $text 0 end-20]
    set cut [cache::lookup $key [list p1_value p40_value]]

    list $reports $whole [llength [cache_entries $folder]] [lsearch -all -inline [cache_entries $folder] .*] $cut
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder $start
} -result {{{stored 360} {stored 360}} 12 11 {} {}}

# FAILED AND KILLED RUNS
test cache-4.1 {a deck that fails on an error line leaves no entry, and its good neighbour is stored} -setup {
    set folder [private_cache]
    set run::jobs 2
} -body {
    set good [rc_deck "delay 0" 0.9 {1e3}]
    set bad [rc_deck "delay 1" 2 {1e3}]
    set status [catch {run::decks [list $good $bad]} message]
    list $status [string match {*/deck.sp: ngspice: meas tran delay * failed! (log line *)} $message] \
        [expr {[cache_entries $folder] eq [list [deck_key $good]]}]
} -cleanup {
    set run::jobs 0
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder [accrue::path build run [pid]]
} -result {1 1 1}

# Both launchers let ngspice print every value first, so only the exit counts against the run.
foreach {case ending launcher pattern} {
    2 {a bad exit status} {sh -c {ngspice -b "$@"; exit 3} sh} {*/deck.sp: ngspice exited with status 3 (log line *)}
    3 {a kill} {sh -c {ngspice -b "$@"; kill -KILL $$} sh} {*/deck.sp: ngspice was killed (SIGKILL)}
} {
    test cache-4.$case "a run that ends with $ending leaves no entry" -setup {
        set folder [private_cache]
        set ::env(ACCRUE_LAUNCHER) $launcher
    } -body {
        set deck [rc_deck "delay 0" 0.9 {1e3}]
        set status [catch {run::decks [list $deck]} message]
        set log [util::read_file [file join [file dirname [lindex [split $message :] 0]] out.log]]
        list $status [string match $pattern $message] [regexp {p1_delay = \S+} $log] [cache_entries $folder]
    } -cleanup {
        unset ::env(ACCRUE_LAUNCHER)
        unset ::env(ACCRUE_CACHE)
        file delete -force $folder [accrue::path build run [pid]]
    } -result {1 1 1 {}}
}

cleanupTests
