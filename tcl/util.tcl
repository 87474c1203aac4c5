namespace eval util {}

# translation lf keeps a lone carriage return in the text (run::log_lines).
proc util::read_file {path {translation auto}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8 -translation $translation
    set text [read $channel]
    close $channel
    return $text
}

# Write through a temporary file and a rename, so readers never see half a file.
proc util::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return $path
}

# Of the UTF-8 bytes of a text. tcllib's sha256 in plain Tcl takes about 0.14 s for a
# 25 kB deck, and sha256sum about 0.01 s, so the text goes to sha256sum through a pipe.
proc util::sha256_text {text} {
    set channel [open |[list sha256sum] r+]
    fconfigure $channel -translation binary
    puts -nonewline $channel [encoding convertto utf-8 $text]
    close $channel write
    set line [read $channel]
    close $channel
    set digest [lindex $line 0]
    if {![regexp {^[0-9a-f]{64}$} $digest]} {
        error "sha256sum printed '$line' where a digest was expected"
    }
    return $digest
}

# The kit's model files run to megabytes, so hash them with sha256sum rather than in Tcl.
proc util::sha256_file {path} {
    variable file_hashes
    set path [file normalize $path]
    if {![info exists file_hashes($path)]} {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        set file_hashes($path) [lindex [exec sha256sum $path] 0]
    }
    return $file_hashes($path)
}

proc util::need_tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not on the PATH"
    }
}

# Tcl reads nan and inf as doubles, and a simulator value must be neither.
proc util::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc util::number {value context} {
    if {![util::is_number $value]} {
        error "$context: '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc util::fmt {value} {
    return [format %.10g $value]
}

proc util::mean {values} {
    if {[llength $values] == 0} {
        error "mean of an empty list"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc util::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# The commit that a report names, with a plain word where the sources differ from it.
proc util::commit {} {
    set root [accrue::path]
    if {[catch {exec git -C $root rev-parse --short HEAD 2>/dev/null} hash] || [string trim $hash] eq ""} {
        return "an uncommitted tree"
    }
    if {[catch {exec git -C $root status --porcelain -- tcl decks cells kits bin benches signoff 2>/dev/null} changes]
        || [string trim $changes] ne ""} {
        return "commit [string trim $hash] with uncommitted changes"
    }
    return "commit [string trim $hash]"
}

# A report whose sections different commands write. Each section starts with a marker
# line that names it and its command, and writing one keeps the others in their order.
proc util::write_section {path title order name command text} {
    if {$name ni $order} {
        error "$path has no section $name"
    }
    set sections [dict create]
    if {[file exists $path]} {
        set current ""
        foreach line [split [util::read_file $path] \n] {
            if {[regexp {^<!-- section ([a-z_]+)} $line -> current]} {
                if {$current ni $order} {
                    error "$path: unknown section '$current'"
                }
            }
            if {$current ne ""} {
                dict append sections $current $line\n
            }
        }
    }
    dict set sections $name "<!-- section $name, written by $command -->\n[string trimright $text \n]\n\n"
    set text "$title\n\n"
    foreach section $order {
        if {[dict exists $sections $section]} {
            append text [dict get $sections $section]
        }
    }
    return [util::write_file $path "[string trimright $text \n]\n"]
}

# A path inside a folder, from that folder; a path outside it as it is
proc util::relative {base path} {
    set base [file normalize $base]
    set path [file normalize $path]
    if {[string first $base/ $path] != 0} {
        return $path
    }
    return [string range $path [string length $base]+1 end]
}

# The kits' folder: PDK_ROOT, else where .ci/run and the Makefile look for them
namespace eval util {
    variable pdk_root /opt/pdk
}

proc util::pdk_root {} {
    variable pdk_root
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return $pdk_root
}

# A kit's folder, which must be there
proc util::kit_folder {name} {
    set path [file join [util::pdk_root] $name]
    if {![file isdirectory $path]} {
        error "missing kit folder $path"
    }
    return $path
}

# A subcircuit of a kit's cell netlist, from its .subckt line to its .ends, and the
# number of the line that opens it; both kit adapters read their cells so.
proc util::subckt {path cell} {
    set text [util::read_file $path]
    if {![regexp -indices -nocase -line "^\\.subckt\\s+$cell\\s" $text start]} {
        error "$path has no subcircuit $cell"
    }
    set from [lindex $start 0]
    if {![regexp -indices -nocase -line -start $from {^\.ends\M[^\n]*} $text end]} {
        error "$path: subcircuit $cell has no .ends"
    }
    return [list [string range $text $from [lindex $end 1]] [llength [split [string range $text 0 $from] \n]]]
}

# Area of a cell from a LEF's SIZE statement, in square micrometres.
proc util::lef_area {path cell} {
    if {![regexp "MACRO $cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" [util::read_file $path] -> width height]} {
        error "$path has no SIZE for $cell"
    }
    return [expr {$width * $height}]
}
