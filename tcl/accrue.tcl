package require Tcl 8.6

# ENCODING
# tclsh takes its system encoding from the locale, ISO 8859-1 where LANG is unset,
# so sources, files, tool output and the console are set to UTF-8 here.
encoding system utf-8
foreach channel {stdout stderr} {
    fconfigure $channel -encoding utf-8
}

namespace eval accrue {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc accrue::path {args} {
    variable root
    return [file join $root {*}$args]
}

# Reports of the checks go to reports/, or where reports is set (a fixed-list run).
namespace eval accrue {
    variable reports reports
}

proc accrue::report {name} {
    variable reports
    return [accrue::path $reports $name]
}

foreach part {util config table waveform deck cache run caps cv measure held disable grid liberty check_energy check_disable histogram check_path bench check_power check_map corners} {
    source [file join $accrue::root tcl $part.tcl]
}
# every kit adapter, each of which enters itself in config::adapters
foreach path [lsort [glob -directory [file join $accrue::root kits] *.tcl]] {
    source $path
}
