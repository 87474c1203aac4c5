package require Tcl 8.6

namespace eval accrue {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc accrue::path {args} {
    variable root
    return [file join $root {*}$args]
}

foreach part {util config table deck cache run caps cv measure disable grid liberty check_energy check_path bench} {
    source [file join $accrue::root tcl $part.tcl]
}
source [file join $accrue::root kits sky130.tcl]
