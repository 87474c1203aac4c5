source [file join [file dirname [info script]] common.tcl]

# signoff 1.6c only notes a corner with no lib, so our own rows stand for such
# corners; this check keeps them in step with each kit's configuration.
proc configured_corners {file} {
    set text [util::read_file [accrue::path signoff $file]]
    return [lmap {- name} [regexp -all -inline {\[\[corner\]\]\s*name\s*=\s*"([^"]+)"\s*lib\s*=} $text] {set name}]
}

test pending-1.1 {every corner of both kits has a lib or a pending row, never both} -body {
    set rows [config::pending_rows]
    set wrong {}
    foreach {file kit} {accrue.toml sky130hd accrue_sg13g2.toml ihp-sg13g2} {
      set configured [configured_corners $file]
      foreach corner [config::corner_names $kit] {
        set listed [dict exists $rows corner:$corner/present]
        set built [expr {$corner in $configured}]
        if {$listed == $built} {
            lappend wrong $corner
        }
      }
    }
    set wrong
} -result {}

test pending-1.2 {every corner row starts with tool: and names the row it stands for} -body {
    set wrong {}
    dict for {key reason} [config::pending_rows] {
        if {[regexp {^corner:(\S+)/present$} $key -> corner]
            && ![regexp "^tool: .*accrue(_sg13g2)?:liberty:$corner/present" $reason]} {
            lappend wrong $key
        }
    }
    set wrong
} -result {}

test pending-1.3 {the locked wildcard rows are never kept} -body {
    set rows [config::pending_rows]
    lmap key {accrue:liberty:* arc:* miss:*} {expr {[dict exists $rows $key] ? $key : [continue]}}
} -result {}

test pending-1.4 {a garbled pending line fails} -body {
    set copy [file join [tcltest::temporaryDirectory] pending]
    file copy -force [accrue::path signoff pending] $copy
    set channel [open $copy a]
    puts $channel "orphan-key-without-reason"
    close $channel
    config::pending_rows $copy
} -cleanup {
    file delete $copy
} -returnCodes error -match glob -result {*pending: cannot read*}

cleanupTests
