namespace eval kit {
    variable name sky130A
    variable cell_library sky130_fd_sc_hd
    variable supplies {VPWR VGND VPB VNB}
}

proc kit::root {} {
    variable name
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $path]} {
        error "missing kit folder $path"
    }
    return $path
}

proc kit::model_lib {} {
    set path [file join [root] libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "missing kit file $path"
    }
    return $path
}

# Signoff loads the same section for each corner: the process sections carry
# nominal resistors and capacitors, and only hh, ll, hl and lh vary them (with tt devices).
proc kit::section {corner} {
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res eq "nominal" && $cap eq "nominal"} {
        if {$process ni {tt ss ff sf fs}} {
            error "corner [dict get $corner name]: no section serves process '$process'"
        }
        return $process
    }
    if {$process ne "tt"} {
        error "corner [dict get $corner name]: the kit varies resistors and capacitors only with tt devices"
    }
    set letters {high h low l}
    if {![dict exists $letters $res] || ![dict exists $letters $cap]} {
        error "corner [dict get $corner name]: res '$res' and cap '$cap' must each be high or low"
    }
    return [dict get $letters $res][dict get $letters $cap]
}

# Every file that the section pulls in, through nested includes, in a fixed order.
proc kit::included_files {section} {
    variable included
    if {[info exists included($section)]} {
        return $included($section)
    }
    set lib [model_lib]
    set text [util::read_file $lib]
    if {![regexp -indices -line "^\\.lib\\s+$section\\s*\$" $text start]
        || ![regexp -indices -line "^\\.endl\\s+$section\\s*\$" $text end]} {
        error "$lib has no section '$section'"
    }
    set body [string range $text [lindex $start 1]+1 [lindex $end 0]-1]
    set files [list $lib]
    set pending [kit::includes_of $body [file dirname $lib]]
    while {[llength $pending]} {
        set pending [lassign $pending path]
        set path [file normalize $path]
        if {$path in $files} {
            continue
        }
        if {![file readable $path]} {
            error "missing kit file $path (included by section $section of $lib)"
        }
        lappend files $path
        lappend pending {*}[kit::includes_of [util::read_file $path] [file dirname $path]]
    }
    set included($section) $files
    return $files
}

proc kit::includes_of {text folder} {
    set paths {}
    foreach {- path} [regexp -all -inline -line -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?} $text] {
        lappend paths [file join $folder $path]
    }
    foreach {- path} [regexp -all -inline -line -nocase {^\s*\.lib\s+"?([^"\s]+)"?\s+\S+} $text] {
        lappend paths [file join $folder $path]
    }
    return $paths
}

# Deck header lines: the kit files' hashes go into the deck text, so a changed
# model file changes the cache key.
proc kit::model_lines {corner} {
    set section [section $corner]
    set lines {}
    set base [file normalize $::env(PDK_ROOT)]
    foreach path [included_files $section] {
        set relative [string range $path [string length $base]+1 end]
        lappend lines "* kit [util::sha256_file $path] $relative"
    }
    lappend lines ".lib [model_lib] $section"
    return $lines
}

proc kit::cell_spice {} {
    variable cell_library
    set path [file join [root] libs.ref $cell_library spice $cell_library.spice]
    if {![file readable $path]} {
        error "missing kit file $path"
    }
    return $path
}

proc kit::subckt {cell} {
    set path [cell_spice]
    set text [util::read_file $path]
    if {![regexp -indices -nocase -line "^\\.subckt\\s+$cell\\s" $text start]} {
        error "$path has no subcircuit $cell"
    }
    set from [lindex $start 0]
    if {![regexp -indices -nocase -line -start $from {^\.ends\M[^\n]*} $text end]} {
        error "$path: subcircuit $cell has no .ends"
    }
    return [string range $text $from [lindex $end 1]]
}

proc kit::liberty {corner_name} {
    variable cell_library
    set path [file join [root] libs.ref $cell_library lib ${cell_library}__$corner_name.lib]
    if {![file readable $path]} {
        error "missing kit file $path"
    }
    return $path
}

proc kit::lef {} {
    variable cell_library
    set path [file join [root] libs.ref $cell_library lef $cell_library.lef]
    if {![file readable $path]} {
        error "missing kit file $path"
    }
    return $path
}

# Area of a kit cell from its LEF SIZE statement, in square micrometres.
proc kit::cell_area {cell} {
    set path [lef]
    set text [util::read_file $path]
    if {![regexp "MACRO $cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]} {
        error "$path has no SIZE for $cell"
    }
    return [expr {$width * $height}]
}
