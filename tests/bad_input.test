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

# A failed run leaves its worker folder for reading, so each test clears this process's own.
proc clear_runs {} {
    file delete -force [accrue::path build run [pid]]
}

# COMMAND LINE
# bin/accrue runs from a copy of the sources, so that whatever it writes lands
# in the copy's build folder and never in the working tree's.
set tree [file join [tcltest::temporaryDirectory] tree_[pid]]
file mkdir $tree
foreach folder {bin tcl kits cells decks signoff} {
    file copy [accrue::path $folder] [file join $tree $folder]
}

# Runs the copy's bin/accrue with a private cache. Returns the exit status, the
# last line on stderr, the files under the copy's build folder and the cache entries.
proc accrue_command {environment args} {
    global tree
    set cache [file join [tcltest::temporaryDirectory] command_cache_[pid]]
    file delete -force $cache [file join $tree build char] [file join $tree build lib]
    file mkdir $cache
    set errors [file join [tcltest::temporaryDirectory] stderr_[pid].txt]
    set status 0
    if {[catch {exec env ACCRUE_CACHE=$cache {*}$environment [info nameofexecutable] \
            [file join $tree bin accrue] {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    set message [lindex [split [string trim [util::read_file $errors]] \n] end]
    set written [glob -nocomplain -directory [file join $tree build] char/*/* lib/*/*]
    set entries [cache_entries $cache]
    file delete -force $cache $errors
    return [list $status $message $written $entries]
}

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

# A kit of symbolic links to the real one, with real folders down to every file
proc kit_copy {folder} {
    set real [sky130::root]
    set copy [file join $folder [file tail $real]]
    file mkdir [file join $copy libs.tech]
    file link -symbolic [file join $copy libs.ref] [file join $real libs.ref]
    link_tree [file join $real libs.tech combined] [file join $copy libs.tech combined]
    return $folder
}

# The PATH less every folder that holds the tool
proc path_without {tool} {
    set kept {}
    foreach folder [split $::env(PATH) :] {
        if {$folder ne "" && ![file exists [file join $folder $tool]]} {
            lappend kept $folder
        }
    }
    return [join $kept :]
}

# Tcl remembers where it found each command, so that memory is cleared on both sides.
proc without_tool {tool body} {
    set path $::env(PATH)
    set ::env(PATH) [path_without $tool]
    array unset ::auto_execs
    try {
        return [uplevel 1 $body]
    } finally {
        set ::env(PATH) $path
        array unset ::auto_execs
    }
}

proc build_netlist {case} {
    global tree
    file mkdir [file join $tree build cells]
    file copy -force [accrue::path tests cases $case] [file join $tree build cells accrue_bitcap_buf.spice]
    return [file join $tree build cells accrue_bitcap_buf.spice]
}

test bad-1.1 {a missing kit file names the file and line that include it} -setup {
    set kit [kit_copy [file join [tcltest::temporaryDirectory] kit_[pid]]]
    set missing [file join $kit sky130A libs.tech combined continuous parameters_cap_nom.spice]
} -body {
    set saved [util::pdk_root]
    set ::env(PDK_ROOT) $kit
    array unset sky130::included
    set whole [expr {$missing in [sky130::included_files tt]}]
    set ::env(PDK_ROOT) $saved
    array unset sky130::included
    file delete $missing
    list $whole {*}[accrue_command [list PDK_ROOT=$kit] char --corner tt_025C_1v80 sky130_fd_sc_hd__buf_2]
} -cleanup {
    file delete -force $kit
} -match glob -result {1 1 {accrue: */sky130.lib.spice:*: missing kit file */kit_*/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice (section tt)} {} {}}

test bad-1.5 {with PDK_ROOT unset or empty the kits are found in /opt/pdk, and a kit missing there fails} -setup {
    set saved [util::pdk_root]
} -body {
    unset -nocomplain ::env(PDK_ROOT)
    set unset [util::kit_folder sky130A]
    set ::env(PDK_ROOT) ""
    set empty [util::kit_folder ihp-sg13g2]
    list $unset $empty [catch {util::kit_folder nokit} message] $message
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {/opt/pdk/sky130A /opt/pdk/ihp-sg13g2 1 {missing kit folder /opt/pdk/nokit}}

test bad-1.2 {an unknown cell names the description file it looked for} -body {
    accrue_command {} char --corner tt_025C_1v80 no_such_cell
} -match glob -result {1 {accrue: unknown cell 'no_such_cell': no */tree_*/cells/no_such_cell.tcl} {} {}}

test bad-1.3 {a garbled netlist names the netlist and its line} -body {
    set path [build_netlist netlist_garbled.spice]
    set sized [measure::check_netlist [config::cell accrue_bitcap_buf] \
        [util::read_file [accrue::path cells sized accrue_bitcap_buf.spice]] sized]
    list [string length $sized] {*}[accrue_command {} char --corner tt_025C_1v80 accrue_bitcap_buf]
} -cleanup {
    file delete -force [file join $tree build cells]
} -match glob -result {[1-9]* 1 {accrue: */build/cells/accrue_bitcap_buf.spice:3: ports 'A VGND VNB VPB VPWR Y Xinput_n drive_b A VGND VNB sky130_fd_pr__nfet_01v8' differ from the description's 'A VGND VNB VPB VPWR Y'} {} {}}

test bad-1.4 {a port list that differs from the cell description names the netlist and its line} -body {
    build_netlist netlist_ports.spice
    accrue_command {} char --corner tt_025C_1v80 accrue_bitcap_buf
} -cleanup {
    file delete -force [file join $tree build cells]
} -match glob -result {1 {accrue: */build/cells/accrue_bitcap_buf.spice:3: ports 'A VGND VNB VPWR VPB Y' differ from the description's 'A VGND VNB VPB VPWR Y'} {} {}}

# SIMULATOR
proc case_deck {name fields points} {
    global corner
    return [deck::make [dict create template tests/cases/$name.sp corner $corner \
        label "$name tt_025C_1v80 test" fields $fields points $points]]
}

# The log beside the deck that a failure message names
proc failed_log {message} {
    if {![regexp {^(\S+/deck\.sp): } $message -> deck]} {
        return ""
    }
    return [util::read_file [file join [file dirname $deck] out.log]]
}

proc log_line {text number} {
    return [lindex [split $text \n] $number-1]
}

test bad-2.1 {a failed measure names the deck and the log line} -setup {
    set folder [private_cache]
} -body {
    set deck [case_deck rc_delay {half 0.9 target 2} {{label p1 params {rval 1e3}}}]
    set status [catch {run::decks [list $deck]} message]
    regexp {\(log line (\d+)\)$} $message -> number
    list $status $message [string trim [log_line [failed_log $message] $number]] [cache_entries $folder]
} -cleanup {
    clear_runs
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -match glob -result {1 {*/deck.sp: ngspice: meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=2 rise=1 failed! (log line *)} {meas tran delay * failed!} {}}

test bad-2.2 {a value that is not a number names the deck and the log line} -setup {
    set folder [private_cache]
} -body {
    set deck [case_deck log_of_zero {} {{label p1 params {vbias 0}}}]
    set status [catch {run::decks [list $deck]} message]
    regexp {\(log line (\d+)\)$} $message -> number
    list $status $message [log_line [failed_log $message] $number] [cache_entries $folder]
} -cleanup {
    clear_runs
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -match glob -result {1 {*/deck.sp: p1_ln = -inf is not a number (log line *)} {p1_ln = -inf} {}}

# One run of the kit's nfet_01v8 at 1 um and then at 30 um, past its last bin
# (20.2 um). The bin error and the failed reset share it, because the models
# take about 8 s to load.
proc bin_run {} {
    global bin_run corner
    if {[info exists bin_run]} {
        return $bin_run
    }
    set saved [expr {[info exists ::env(ACCRUE_CACHE)] ? $::env(ACCRUE_CACHE) : ""}]
    set folder [private_cache]
    set deck [deck::make [dict create template tests/cases/nfet_bins.sp corner $corner \
        label "nfet_bins tt_025C_1v80 op" points {{label p1 params {len 1}} {label p2 params {len 30}}}]]
    set status [catch {run::decks [list $deck]} message]
    set bin_run [dict create deck $deck status $status message $message log [failed_log $message] \
        entries [cache_entries $folder]]
    clear_runs
    file delete -force $folder
    set ::env(ACCRUE_CACHE) $saved
    return $bin_run
}

test bad-2.3 {a model-bin error names the deck and the log line} -body {
    set run [bin_run]
    set message [dict get $run message]
    regexp {\(log line (\d+)\)$} $message -> number
    list [dict get $run status] $message [log_line [dict get $run log] $number] [dict get $run entries]
} -match glob -result {1 {*/deck.sp: ngspice: could not find a valid modelname (log line *)} {could not find a valid modelname} {}}

# ngspice 45 drops the circuit when a reset fails, so the second point prints no
# value at all. A simulator that kept the old circuit would print the first
# point's lines again under the second point's names, which the mark catches.
test bad-2.4 {no stale value passes a failed reset, with or without its error lines} -body {
    set run [bin_run]
    set deck [dict get $run deck]
    set expect [dict get $deck expect]
    set text [dict get $run log]
    set kept {}
    foreach line [split $text \n] {
        set error 0
        foreach pattern $run::error_patterns {
            if {[regexp $pattern $line]} {
                set error 1
            }
        }
        if {!$error} {
            lappend kept $line
        }
    }
    set bare [join $kept \n]
    set repeated [string map {p1_ p2_} [join [lsearch -all -inline -regexp $kept {^p1_\w+ = }] \n]]
    catch {run::parse $text $expect deck.sp} whole
    catch {run::parse $bare $expect deck.sp} stripped
    set values [run::parse "$bare\n$repeated" $expect deck.sp]
    catch {run::check_marks $values [dict get $deck points] deck.sp} stale
    list $whole $stripped [dict get $values p2_id] $stale [dict get $run entries]
} -match glob -result {{deck.sp: ngspice: could not find a valid modelname (log line *)} {deck.sp: ngspice printed no value for p2_id} -* {deck.sp: point p2 ran the circuit of point 1 (a failed reset)} {}}

# Polled through the event loop while run::decks waits. The ngspice process is
# killed once its log holds the ready line, that is, once the transient has begun.
# The poll limit only keeps a broken launcher from hanging the test.
proc kill_when_ready {record polls} {
    set pid ""
    set log ""
    if {[file exists [file join $record pid]] && [file exists [file join $record folder]]} {
        set pid [string trim [util::read_file [file join $record pid]]]
        set log [file join [string trim [util::read_file [file join $record folder]]] out.log]
    }
    if {[string is integer -strict $pid] && [file exists $log]
        && [string match *accrue_ready* [util::read_file $log]]} {
        exec kill -KILL $pid
        set ::killer killed
        return
    }
    if {$polls > 3000} {
        set ::killer "no ready line"
        if {[string is integer -strict $pid]} {
            exec kill -KILL $pid
        }
        return
    }
    after 20 [list kill_when_ready $record [incr polls]]
}

test bad-2.5 {an ngspice killed part way names the deck and caches nothing} -setup {
    set folder [private_cache]
    set record [file join [tcltest::temporaryDirectory] record_[pid]]
    file mkdir $record
    set ::env(ACCRUE_LAUNCHER) [list sh [accrue::path tests cases launch_record.sh] $record ngspice -b]
} -body {
    set deck [case_deck long_transient {} {{label p1 params {rval 1e3}}}]
    set ::killer waiting
    after 20 [list kill_when_ready $record 0]
    set status [catch {run::decks [list $deck]} message]
    list $status $::killer $message [cache_entries $folder]
} -cleanup {
    clear_runs
    unset ::env(ACCRUE_LAUNCHER)
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder $record
} -match glob -result {1 killed {*/deck.sp: ngspice was killed (SIGKILL)} {}}

# MISSING TOOLS
test bad-3.1 {ngspice off the PATH stops the command line and the runner} -setup {
    set folder [private_cache]
} -body {
    set command [accrue_command [list PATH=[path_without ngspice]] char --corner tt_025C_1v80 sky130_fd_sc_hd__buf_2]
    set deck [dict create text "* no simulator\n.end\n" expect {} points {} label "none tt_025C_1v80 test" spiceinit [sky130::spiceinit]]
    catch {without_tool ngspice {run::decks [list $deck]}} runner
    list {*}$command $runner [cache_entries $folder] [util::need_tool ngspice]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {1 {accrue: ngspice is not on the PATH} {} {} {ngspice is not on the PATH} {} {}}

test bad-3.2 {sta off the PATH stops the timed-path check} -setup {
    set folder [private_cache]
    set script [makeFile "puts accrue_end\n" sta_end.tcl]
} -body {
    catch {without_tool sta {check_path::run_sta $script}} message
    list $message [string trim [check_path::run_sta $script]] [cache_entries $folder]
} -cleanup {
    removeFile sta_end.tcl
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {{sta is not on the PATH} accrue_end {}}

# bin/accrue check map calls this check before it runs Yosys.
test bad-3.3 {yosys off the PATH fails the tool check} -setup {
    set folder [private_cache]
} -body {
    catch {without_tool yosys {util::need_tool yosys}} message
    list $message [util::need_tool yosys] [cache_entries $folder]
} -cleanup {
    unset ::env(ACCRUE_CACHE)
    file delete -force $folder
} -result {{yosys is not on the PATH} {} {}}

file delete -force $tree
cleanupTests
