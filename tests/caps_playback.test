source [file join [file dirname [info script]] common.tcl]

# The checks below judge their own cases, not the project's listed misses.
set config::pending_file [file join [tcltest::temporaryDirectory] pending_empty_[pid]]
close [open $config::pending_file w]

set run::jobs 2
set run::quiet 1
set corner [config::corner tt_025C_1v80]

proc point {class side device played} {
    set error [playback::relative_error $played $device]
    return [dict create class $class side $side device $device device_re_im 0.0 played $played \
        evaluated $played error $error pass [playback::passes $error]]
}

# A corner's figures with this playback and nothing else to judge
proc figures {classes} {
    return [dict create corner tt_025C_1v80 temp 25 plates {} temperatures {} classes {} \
        playback [dict create corner tt_025C_1v80 limit 1e-3 classes $classes]]
}

proc check {data} {
    return [caps::judge tt_025C_1v80 {} $data {}]
}

# LIMIT
test playback-1.1 {the error is the played fit less the device, over the device} -body {
    format %.6f [expr {100 * [playback::relative_error 19.845 19.8]}]
} -result 0.227273

test playback-1.2 {the playback holds at 0.099 % and misses at 0.101 %, both ways} -body {
    lmap percent {0.099 -0.099 0.101 -0.101} {
        playback::passes [playback::relative_error [expr {100.0 * (1 + $percent / 100)}] 100.0]
    }
} -result {1 1 0 0}

test playback-1.3 {the worst point is the largest miss in either order, the first of a tie} -body {
    set small [point nfet_gate 7.5 100.0 100.05]
    set large [point pfet_gate 3 100.0 99.92]
    set equal [point nfet_gate 17 100.0 100.08]
    list [dict get [playback::worst [list $small $large]] side] [dict get [playback::worst [list $large $small]] side] \
        [dict get [playback::worst [list $large $equal]] side] [dict get [playback::worst [list $equal $large]] side]
} -result {3 3 3 17}

# CHECK
test playback-2.1 {the check passes points inside the limit} -setup {
    set data [figures [dict create nfet_gate [dict create area 7.84 edge 0.33 const 0 \
        points [list [point nfet_gate 3 71.6 71.65] [point nfet_gate 17 2272.8 2272.9]]]]]
} -body {
    check $data
} -match glob -output {nfet_gate playback*side     3 um*pass*side    17 um*pass*} -result 2

test playback-2.2 {the check names every miss} -setup {
    set data [figures [dict create \
        nfet_gate [dict create area 7.84 edge 0.33 const 0 points [list [point nfet_gate 3 71.6 71.7]]] \
        pfet_gate [dict create area 7.95 edge 0.17 const 0 points [list [point pfet_gate 3 71.37 71.84] [point pfet_gate 7.5 448.4 448.4]]]]]
} -body {
    check $data
} -match glob -output {*MISS*MISS*pass*} -returnCodes error -result {capacitor check at tt_025C_1v80: nfet_gate fit misses the device at 3 um at tt_025C_1v80 by +0.1397 %; pfet_gate fit misses the device at 3 um at tt_025C_1v80 by +0.6585 %}

test playback-2.4 {a miss with a row on the pending list is listed, and the rest still fail} -setup {
    set data [figures [dict create \
        nfet_gate [dict create area 7.84 edge 0.33 const 0 points [list [point nfet_gate 3 71.6 71.7]]] \
        pfet_gate [dict create area 7.95 edge 0.17 const 0 points [list [point pfet_gate 3 71.37 71.84]]]]]
    set saved $config::pending_file
    set config::pending_file [file join [tcltest::temporaryDirectory] pending_listed_[pid]]
    util::write_file $config::pending_file "miss:caps:playback:tt_025C_1v80/pfet_gate/3um  the fit misses by +0.65 %\n"
} -body {
    check $data
} -cleanup {
    file delete $config::pending_file
    set config::pending_file $saved
} -match glob -output {*listed miss: pfet_gate fit misses the device at 3 um at tt_025C_1v80 by +0.6585 % (listed as miss:caps:playback:tt_025C_1v80/pfet_gate/3um)*} \
    -returnCodes error -result {capacitor check at tt_025C_1v80: nfet_gate fit misses the device at 3 um at tt_025C_1v80 by +0.1397 %}

test playback-2.5 {a pending row under which nothing misses fails} -setup {
    set data [figures [dict create nfet_gate [dict create area 7.84 edge 0.33 const 0 \
        points [list [point nfet_gate 3 71.6 71.65]]]]]
    set saved $config::pending_file
    set config::pending_file [file join [tcltest::temporaryDirectory] pending_stale_[pid]]
    util::write_file $config::pending_file "miss:caps:playback:tt_025C_1v80/nfet_gate/3um  the fit misses\n"
} -body {
    check $data
} -cleanup {
    file delete $config::pending_file
    set config::pending_file $saved
} -match glob -output {*pass*} -returnCodes error -result {capacitor check at tt_025C_1v80: */pending_stale_* lists miss:caps:playback:tt_025C_1v80/nfet_gate/3um, but nothing misses there}

test playback-2.3 {a point is judged from its two values, not from its stored error} -setup {
    set edited [dict merge [point pfet_gate 3 71.37 71.84] {error 0.0 pass 1}]
    set data [figures [dict create pfet_gate [dict create area 7.95 edge 0.17 const 0 points [list $edited]]]]
} -body {
    check $data
} -match glob -output {*MISS*} -returnCodes error -result {capacitor check at tt_025C_1v80: pfet_gate fit misses*}

test playback-2.6 {missing and garbled playback results fail} -body {
    set garbled [figures [dict create nfet_gate [dict create points [list {class nfet_gate side 3 device 71.6}]]]]
    set empty [figures {}]
    lmap data [list [dict remove $empty playback] $garbled $empty] {
        catch {check $data} message
        set message
    }
} -result {{garbled playback results} {garbled playback point of nfet_gate (no number for played)} {garbled playback results}}

# DECK
test playback-3.1 {a playback side that the fit saw is refused} -body {
    playback::deck cap_mim_m3_1 $corner {area 2.0 edge 0.6 const 0.045 sides {1 3 10}}
} -returnCodes error -result {cap_mim_m3_1: playback side 3 um was one of the fitted sides}

test playback-3.2 {the playback deck declares the fit at full precision and the device beside it} -body {
    set deck [playback::deck pfet_gate $corner {area 7.953946532063 edge 0.171865 const -0.2619 sides {1 2 5 10 15 20}}]
    set text [dict get $deck text]
    regexp -line {^\.param fit_area=(\S+) fit_edge=(\S+) fit_const=(\S+)$} $text -> area edge const
    list [expr {$area == 7.953946532063 && $edge == 0.171865 && $const == -0.2619}] \
        [regexp {Xdevice 0 plate 0 0 sky130_fd_pr__pfet_01v8 w='side' l='side'} $text] \
        [regexp {Vdevice plate 0 dc 0\.9 ac 1} $text] [llength [dict get $deck points]]
} -result {1 1 1 3}

# NGSPICE
# The ideal capacitor must carry exactly the fitted value, so a unit slip in the
# deck's expression shows as a played value that differs from the fit in Tcl.
test playback-4.1 {the exact MIM fit plays back on the device at 3, 7.5 and 25 um} -body {
    set fit {area 2.0 edge 0.6 const 0.045 sides {1 2 5 10 20 30}}
    set result [playback::collect $corner [dict create cap_mim_m3_1 $fit] \
        [run::decks [list [playback::deck cap_mim_m3_1 $corner $fit]]]]
    lmap point [dict get $result classes cap_mim_m3_1 points] {
        list [dict get $point side] [format %.6f [dict get $point device]] \
            [expr {abs([dict get $point played] / [dict get $point evaluated] - 1) < 1e-9}] [dict get $point pass]
    }
} -result {{3 19.845000 1 1} {7.5 117.045000 1 1} {25 1265.045000 1 1}}

cleanupTests
