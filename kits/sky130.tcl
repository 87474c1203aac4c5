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

# The section's own .param and .include lines, with paths made whole, in their order.
proc kit::section_lines {section} {
    set lib [model_lib]
    set body [kit::section_body $lib $section]
    set lines {}
    foreach line [split $body \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> path]} {
            lappend lines ".include [file normalize [file join [file dirname $lib] $path]]"
        } elseif {[regexp -nocase {^\.param\s} $line]} {
            lappend lines $line
        } elseif {$line ne "" && ![string match {\**} $line]} {
            error "$lib: section $section holds a line that is neither .param nor .include: '$line'"
        }
    }
    return $lines
}

proc kit::section_body {lib section} {
    set text [util::read_file $lib]
    if {![regexp -indices -line "^\\.lib\\s+$section\\s*\$" $text start]
        || ![regexp -indices -line "^\\.endl\\s+$section\\s*\$" $text end]} {
        error "$lib has no section '$section'"
    }
    return [string range $text [lindex $start 1]+1 [lindex $end 0]-1]
}

# Every file that the section pulls in, through nested includes, in a fixed order.
proc kit::included_files {section} {
    variable included
    if {[info exists included($section)]} {
        return $included($section)
    }
    set lib [model_lib]
    set body [kit::section_body $lib $section]
    set text [util::read_file $lib]
    regexp -indices -line "^\\.lib\\s+$section\\s*\$" $text start
    set first [llength [split [string range $text 0 [lindex $start 1]] \n]]
    set files [list $lib]
    set pending [kit::includes_of $body [file dirname $lib] $lib $first]
    while {[llength $pending]} {
        set pending [lassign $pending entry]
        lassign $entry path where
        set path [file normalize $path]
        if {$path in $files} {
            continue
        }
        if {![file readable $path]} {
            error "$where: missing kit file $path (section $section)"
        }
        lappend files $path
        lappend pending {*}[kit::includes_of [util::read_file $path] [file dirname $path] $path 0]
    }
    set included($section) $files
    return $files
}

# Included paths with the file and line that name them: .include lines first, then .lib lines.
proc kit::includes_of {text folder source offset} {
    set includes {}
    set libs {}
    set line_number $offset
    foreach line [split $text \n] {
        incr line_number
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?} $line -> path]} {
            lappend includes [list [file join $folder $path] $source:$line_number]
        } elseif {[regexp -nocase {^\s*\.lib\s+"?([^"\s]+)"?\s+\S+} $line -> path]} {
            lappend libs [list [file join $folder $path] $source:$line_number]
        }
    }
    return [concat $includes $libs]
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

proc kit::subckt_line {cell} {
    set text [util::read_file [cell_spice]]
    if {![regexp -indices -nocase -line "^\\.subckt\\s+$cell\\s" $text start]} {
        error "[cell_spice] has no subcircuit $cell"
    }
    return [llength [split [string range $text 0 [lindex $start 0]] \n]]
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
