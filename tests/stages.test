source [file join [file dirname [info script]] common.tcl]

# STAGES CALL NO CHECK
# The stages and the char and lib commands of bin/accrue, and every procedure that
# they name, followed from body to body. A name inside a check's namespace (check_*)
# on any path fails. Calls through a name built at run time are not seen.
namespace eval stages {
    variable namespaces {deck run cache measure grid held liberty caps cv disable}
    variable commands {command_char command_lib}
}

# Body text without its comment lines
proc stages::code {body} {
    return [join [lsearch -all -inline -not -regexp [split $body \n] {^\s*#}] \n]
}

# procedures: name -> body. Returns each path from a root to a name in a check's
# namespace, as a list of names.
proc stages::check_calls {procedures roots} {
    set seen [dict create]
    set paths {}
    set queue [lmap root $roots {list $root}]
    while {[llength $queue]} {
        set queue [lassign $queue path]
        set name [lindex $path end]
        if {[dict exists $seen $name]} {
            continue
        }
        dict set seen $name 1
        if {![dict exists $procedures $name]} {
            error "no procedure $name"
        }
        set code [stages::code [dict get $procedures $name]]
        foreach called [lsort -unique [regexp -all -inline {\mcheck_[A-Za-z0-9_]+::[A-Za-z0-9_]+} $code]] {
            lappend paths [concat $path [list $called]]
        }
        # a qualified name anywhere, a global one only where a command starts
        set words [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*(?:::[A-Za-z_][A-Za-z0-9_]*)+} $code]
        foreach {- word} [regexp -all -inline -line {(?:^|[\[;\{])\s*([A-Za-z_][A-Za-z0-9_]*)(?![A-Za-z0-9_:])} $code] {
            lappend words $word
        }
        foreach word [lsort -unique $words] {
            if {$word ne $name && [dict exists $procedures $word] && ![dict exists $seen $word]} {
                lappend queue [concat $path [list $word]]
            }
        }
    }
    return $paths
}

# Every procedure of the tree and of bin/accrue, by name without the leading ::
proc stages::procedures {} {
    set result [dict create]
    set spaces [list ::]
    while {[llength $spaces]} {
        set spaces [lassign $spaces space]
        lappend spaces {*}[namespace children $space]
        foreach name [info procs ${space}::*] {
            dict set result [string trimleft $name :] [info body $name]
        }
    }
    set accrue [interp create]
    try {
        $accrue eval [list set argv0 -]
        $accrue eval [list source [accrue::path bin accrue]]
        foreach name [$accrue eval {info procs ::*}] {
            dict set result [string trimleft $name :] [$accrue eval [list info body $name]]
        }
    } finally {
        interp delete $accrue
    }
    return $result
}

proc stages::roots {procedures} {
    variable namespaces
    variable commands
    set roots {}
    foreach space $namespaces {
        set names [lsearch -all -inline -glob [dict keys $procedures] ${space}::*]
        if {![llength $names]} {
            error "the stage $space has no procedures"
        }
        lappend roots {*}$names
    }
    foreach command $commands {
        if {![dict exists $procedures $command]} {
            error "bin/accrue has no $command"
        }
        lappend roots $command
    }
    return $roots
}

test stages-1.1 {no stage and neither the char nor the lib command reaches a check} -body {
    set procedures [stages::procedures]
    lmap path [stages::check_calls $procedures [stages::roots $procedures]] {join $path " -> "}
} -result {}

test stages-1.2 {a call two steps down, in another namespace, is found with its path} -body {
    stages::check_calls {
        measure::one {set value [grid::two x]}
        grid::two {# check_energy::run in a comment is no call
            return [check_energy::judge energy 1 2]}
        check_energy::judge {return 0}
        corners::other {check_path::run x}
    } {measure::one}
} -result {{measure::one grid::two check_energy::judge}}

test stages-1.3 {a check's variable counts as much as its procedure, and an unreached procedure not at all} -body {
    stages::check_calls {
        command_lib {if {$check_energy::fixed} return}
        command_check {check_energy::run x}
    } {command_lib}
} -result {{command_lib check_energy::fixed}}

test stages-1.6 {a global procedure is followed where it is called, not where its name is a variable} -body {
    stages::check_calls {
        command_char {set options [dict get $options corners]
            foreach x $options {write_verilog $x}}
        write_verilog {return [list [options -x]]}
        options {set check_energy::committed 1}
    } {command_char}
} -result {{command_char write_verilog options check_energy::committed}}

test stages-1.4 {a stage with no procedures, a missing command or an unknown root fails} -body {
    list [catch {stages::roots {deck::make {}}} one] $one \
         [catch {stages::check_calls {} {measure::gone}} two] $two
} -result {1 {the stage run has no procedures} 1 {no procedure measure::gone}}

test stages-1.5 {the char half of disable is in the stage, and its check half is a check} -body {
    set procedures [stages::procedures]
    list [dict exists $procedures disable::table] [dict exists $procedures disable::check] \
         [dict exists $procedures check_disable::check] [dict exists $procedures command_char]
} -result {1 0 1 1}

cleanupTests
