package require tcltest
namespace import ::tcltest::*
configure -verbose e
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] accrue-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# the tests' own pools stay out of a timed run's records
unset -nocomplain ::env(ACCRUE_STEPS) ::env(ACCRUE_STEP)

# The scratch folder goes when the file ends. tclsh ends a script through the exit
# command, so it is wrapped here.
rename ::exit ::tests_exit
proc ::exit {{status 0}} {
    file delete -force $::scratch
    ::tests_exit $status
}

source -encoding utf-8 [file join [file dirname [file dirname [file normalize [info script]]]] tcl accrue.tcl]
