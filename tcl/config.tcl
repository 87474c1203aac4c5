namespace eval config {
    variable pending_file {}   ;# tests point this at a list of their own
}

proc config::pending_path {} {
    variable pending_file
    return [expr {$pending_file ne "" ? $pending_file : [accrue::path signoff pending]}]
}

# A reader for the part of TOML that the limits file uses: tables, arrays of
# tables, and keys whose values are strings, numbers or booleans.
proc config::read_toml {path} {
    set result [dict create]
    set target {}
    set line_number 0
    foreach line [split [util::read_file $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z0-9_.]+)\]\]$} $line -> name]} {
            dict lappend result $name [dict create]
            set target [list $name [expr {[llength [dict get $result $name]] - 1}]]
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> name]} {
            if {![dict exists $result $name]} {
                dict set result $name [dict create]
            }
            set target [list $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+?)\s*(#[^"]*)?$} $line -> key value]} {
            error "$path:$line_number: cannot read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [config::toml_array $items "$path:$line_number: $key"]
        } elseif {[regexp {^\{(.*)\}$} $value -> items]} {
            set value [config::toml_table $items "$path:$line_number: $key"]
        } elseif {$value in {true false}} {
        } elseif {![string is double -strict $value]} {
            error "$path:$line_number: cannot read the value of $key"
        }
        set result [config::assign $result $target $key $value]
    }
    return $result
}

# A one-line array of quoted strings or numbers, as a Tcl list.
proc config::toml_array {items context} {
    set values {}
    set rest [string trim $items]
    while {$rest ne ""} {
        set at $rest
        if {[regexp {^"([^"]*)"\s*(,\s*|$)(.*)$} $rest -> text comma rest]} {
            lappend values $text
        } elseif {[regexp {^([^",\s]+)\s*(,\s*|$)(.*)$} $rest -> text comma rest] && [string is double -strict $text]} {
            lappend values $text
        } else {
            error "$context: cannot read the array item at '$at'"
        }
        if {$comma eq "" && $rest ne ""} {
            error "$context: cannot read the array item at '$at'"
        }
    }
    return $values
}

# A one-line inline table of keys set to quoted strings or numbers, as a dict.
proc config::toml_table {items context} {
    set values [dict create]
    set rest [string trim $items]
    while {$rest ne ""} {
        set at $rest
        if {[regexp {^([A-Za-z0-9_]+)\s*=\s*"([^"]*)"\s*(,\s*|$)(.*)$} $rest -> name text comma rest]} {
            dict set values $name $text
        } elseif {[regexp {^([A-Za-z0-9_]+)\s*=\s*([^",\s]+)\s*(,\s*|$)(.*)$} $rest -> name text comma rest] && [string is double -strict $text]} {
            dict set values $name $text
        } else {
            error "$context: cannot read the table item at '$at'"
        }
        if {$comma eq "" && $rest ne ""} {
            error "$context: cannot read the table item at '$at'"
        }
    }
    return $values
}

proc config::assign {result target key value} {
    if {[llength $target] == 0} {
        dict set result $key $value
    } elseif {[llength $target] == 1} {
        dict set result [lindex $target 0] $key $value
    } else {
        lassign $target name index
        set entries [dict get $result $name]
        set entry [lindex $entries $index]
        dict set entry $key $value
        dict set result $name [lreplace $entries $index $index $entry]
    }
    return $result
}

proc config::limits {} {
    return [read_toml [accrue::path signoff accrue.limits.toml]]
}

proc config::corner {name} {
    set limits [limits]
    foreach entry [dict get $limits corner] {
        if {[dict get $entry name] eq $name} {
            foreach {key default} {res nominal cap nominal} {
                if {![dict exists $entry $key]} {
                    dict set entry $key $default
                }
            }
            return [dict replace $entry kit [dict get $limits kit]]
        }
    }
    # the corners of another kit, each from its own limits file, carry that file's kit
    foreach other [config::other_limits] {
        foreach entry [dict get $other corner] {
            if {[dict get $entry name] eq $name} {
                return [dict replace $entry kit [dict get $other kit]]
            }
        }
    }
    error "unknown corner '$name': signoff/accrue.limits.toml has no such \[\[corner\]\]"
}

# The limits files of the other kits that name corners, each read
proc config::other_limits {} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory [accrue::path signoff] *.limits.toml]] {
        if {[file tail $path] eq "accrue.limits.toml"} {
            continue
        }
        set other [read_toml $path]
        if {[dict exists $other corner] && [dict exists $other kit]} {
            lappend found $other
        }
    }
    return $found
}

# The adapter namespace of a corner's kit, which every corner names
namespace eval config {
    variable adapters {}   ;# limits-file kit name to adapter namespace, filled by each kits/*.tcl
}

proc config::adapter {corner} {
    if {![dict exists $corner kit]} {
        error "corner [dict get $corner name] names no kit"
    }
    return [config::adapter_of [dict get $corner kit] "corner [dict get $corner name]"]
}

# The adapter namespace of a kit name; context leads the error where none serves it
proc config::adapter_of {name context} {
    variable adapters
    if {![dict exists $adapters $name]} {
        error "$context: no adapter in kits/ serves the kit '$name'"
    }
    return [dict get $adapters $name]
}

# A setting of a corner's kit adapter: the dict in the adapter's variable, which must hold
# every key. what names it in the errors.
proc config::adapter_setting {corner variable keys what} {
    set adapter [config::adapter $corner]
    if {![info exists ::${adapter}::$variable]} {
        error "the adapter $adapter gives no $what"
    }
    set setting [set ::${adapter}::$variable]
    foreach key $keys {
        if {![dict exists $setting $key]} {
            error "the adapter $adapter's $what gives no $key"
        }
    }
    return $setting
}

# The corners of the limits file of the kit named
proc config::corner_names {kit} {
    if {$kit eq [dict get [limits] kit]} {
        return [lmap entry [dict get [limits] corner] {dict get $entry name}]
    }
    foreach other [config::other_limits] {
        if {[dict get $other kit] eq $kit} {
            return [lmap entry [dict get $other corner] {dict get $entry name}]
        }
    }
    error "no signoff/*.limits.toml has corners of the kit '$kit'"
}

# CELL DESCRIPTIONS
# The cells of a corner's kit, as cells/library.tcl lists them under the kit's name
proc config::library_cells {corner} {
    set interpreter [interp create -safe]
    try {
        interp eval $interpreter [util::read_file [accrue::path cells library.tcl]]
        set kits [interp eval $interpreter {set kits}]
        set name [dict get $corner kit]
        if {![dict exists $kits $name]} {
            error "cells/library.tcl lists no cells of the kit '$name'"
        }
        return [dict get $kits $name]
    } finally {
        interp delete $interpreter
    }
}

# The adapter of a cell's kit, which every description names
proc config::cell_adapter {description} {
    if {![dict exists $description kit]} {
        error "cells/[dict get $description name].tcl names no kit"
    }
    return [config::adapter_of [dict get $description kit] "cells/[dict get $description name].tcl"]
}

proc config::cell {name} {
    set path [accrue::path cells $name.tcl]
    if {![file exists $path]} {
        error "unknown cell '$name': no $path"
    }
    set description [dict create name $name]
    set interpreter [interp create -safe]
    try {
        interp eval $interpreter [util::read_file $path]
        foreach key [interp eval $interpreter {info vars}] {
            if {$key in {tcl_version tcl_patchLevel tcl_platform tcl_interactive}} {
                continue
            }
            dict set description $key [interp eval $interpreter [list set $key]]
        }
    } on error message {
        error "$path: $message"
    } finally {
        interp delete $interpreter
    }
    foreach key {kit ports inputs outputs function source max_capacitance} {
        if {![dict exists $description $key]} {
            error "$path: the cell description sets no '$key'"
        }
    }
    return $description
}

# The pending list: one row a line, its key and then its reason.
# The cells that signoff/pending leaves out of a corner's library, by their rows
# accrue:liberty:CELL/CORNER/present.
proc config::left_out_cells {corner_name {path {}}} {
    set cells {}
    dict for {key reason} [config::pending_rows $path] {
        if {[regexp {^accrue:liberty:([^/*]+)/([^/*]+)/present$} $key -> cell corner] && $corner eq $corner_name} {
            lappend cells $cell
        }
    }
    return $cells
}

proc config::pending_rows {{path {}}} {
    if {$path eq ""} {
        set path [config::pending_path]
    }
    set rows {}
    foreach line [split [util::read_file $path] \n] {
        if {[regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            dict set rows $key $reason
        } elseif {[string trim $line] ne ""} {
            error "$path: cannot read '$line'"
        }
    }
    return $rows
}

# Misses of an own check against the pending list. misses: key -> message, keys
# without the prefix. A miss with a row is listed; one without, and a row under
# which nothing misses, are failures. scope lists the keys' beginnings that the check
# judged (a corner's, say), and only rows under them must hold a miss.
proc config::judge_misses {prefix misses {scope {{}}}} {
    set rows [config::pending_rows]
    set listed {}
    set failures {}
    dict for {key message} $misses {
        if {[dict exists $rows $prefix$key]} {
            lappend listed "$message (listed as $prefix$key)"
        } else {
            lappend failures $message
        }
    }
    foreach row [dict keys $rows $prefix*] {
        set key [string range $row [string length $prefix] end]
        set judged 0
        foreach start $scope {
            if {[string first $start $key] == 0} {
                set judged 1
            }
        }
        if {!$judged} {
            continue
        }
        if {![dict exists $misses $key]} {
            lappend failures "[config::pending_path] lists $row, but nothing misses there"
        }
    }
    return [dict create listed $listed failures $failures]
}
