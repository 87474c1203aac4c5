package require tcltest
namespace import ::tcltest::*
configure -verbose e
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] accrue-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source -encoding utf-8 [file join [file dirname [file dirname [file normalize [info script]]]] tcl accrue.tcl]
