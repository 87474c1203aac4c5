namespace eval deck {
    variable options ".options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-15"
    variable point_limit 400
}

proc deck::ngspice_version {} {
    variable version
    if {![info exists version]} {
        util::need_tool ngspice
        catch {exec ngspice -v} banner
        if {![regexp {ngspice-(\S+)} $banner -> number]} {
            error "cannot read the ngspice version from 'ngspice -v'"
        }
        set version ngspice-$number
    }
    return $version
}

# The start-up lines of a corner's sessions, from its kit's adapter
proc deck::spiceinit_of {corner} {
    return [[config::adapter $corner]::spiceinit]
}

# A bare name is a template in decks/, and a name with a folder is a path from the project's root.
proc deck::template {name} {
    set path [accrue::path {*}[deck::source $name]]
    if {![file exists $path]} {
        error "no deck template $path"
    }
    return [util::read_file $path]
}

proc deck::source {name} {
    if {[string match */* $name]} {
        return [file split $name]
    }
    return [list decks $name.sp]
}

# Names of the .param lines ahead of the control section, in lower case
proc deck::declared_params {lines} {
    set names {}
    foreach line $lines {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> body]} {
            continue
        }
        foreach {- name} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} $body] {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Replace {field} by its value. A field left unfilled is an error with its line.
proc deck::fill {text fields source} {
    set map {}
    dict for {key value} $fields {
        lappend map "{$key}" $value
    }
    set text [string map $map $text]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        foreach {- name} [regexp -all -inline {\{([A-Za-z_][A-Za-z0-9_]*)\}} $line] {
            if {$name ne "p"} {
                error "$source:$line_number: no value for the field {$name}"
            }
        }
    }
    return $text
}

# Build a deck from a template. spec keys: template, corner (dict), fields,
# netlist (subcircuit text, inlined so that the cache key covers it), points
# (list of {label params}), session (names printed once per deck).
proc deck::make {spec} {
    variable options
    variable point_limit
    set name [dict get $spec template]
    set source [file join {*}[deck::source $name]]
    set corner [dict get $spec corner]
    set points [expr {[dict exists $spec points] ? [dict get $spec points] : {}}]
    set limit [expr {[dict exists $spec limit] ? [dict get $spec limit] : $point_limit}]
    if {[llength $points] > $limit} {
        error "$source: [llength $points] points, over the limit of $limit a deck"
    }
    set fields [dict create \
        vdd [util::fmt [dict get $corner vdd]] \
        temp [util::fmt [dict get $corner temp]] \
        corner [dict get $corner name] \
        options $options \
        models [join [[config::adapter $corner]::model_lines $corner] \n] \
        netlist [expr {[dict exists $spec netlist] ? [string trim [dict get $spec netlist]] : ""}]]
    if {[dict exists $spec fields]} {
        set fields [dict merge $fields [dict get $spec fields]]
    }
    set init [deck::spiceinit_of $corner]
    set lines [split [deck::fill [deck::template $name] $fields $source] \n]
    set title [lindex $lines 0]
    if {![string match {\**} $title]} {
        error "$source:1: a deck template starts with its title line"
    }
    set header [list $title "* [ngspice_version]" "* spiceinit [join $init {; }]"]

    # point block
    set before {}
    set block {}
    set after {}
    set names {}
    set session {}
    set state before
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\*> point\s*(.*)$} $line -> declared]} {
            set names $declared
            set state block
            continue
        }
        if {[regexp {^\*< point} $line]} {
            set state after
            continue
        }
        if {[regexp {^\* prints\s+(.*)$} $line -> declared]} {
            lappend session {*}$declared
        }
        if {[regexp {^\.control} $line] && $state eq "before"} {
            # ngspice takes a bare parameter as a source's value only in its hsa mode;
            # elsewhere the name goes in braces
            set mark [expr {"set ngbehavior=hsa" in $init ? "accrue_mark" : "{accrue_mark}"}]
            lappend before ".param accrue_mark=0" "Vaccrue_mark accrue_mark 0 $mark"
        }
        lappend $state $line
    }
    if {$state ne "after" && [llength $points]} {
        error "$source: points given but the template has no '*> point' block"
    }
    if {[dict exists $spec point_names]} {
        lappend names {*}[dict get $spec point_names]
    }
    set declared [deck::declared_params $before]
    set unrolled {}
    set expect $session
    set index 0
    foreach point $points {
        incr index
        set label [dict get $point label]
        if {![regexp {^[a-z][a-z0-9_]*$} $label]} {
            error "$source: bad point label '$label'"
        }
        dict for {param value} [dict get $point params] {
            # ngspice ignores alterparam of an undeclared name, so a misspelt one would run the default
            if {[string tolower $param] ni $declared} {
                error "$source: point $label sets '$param', which no .param line of the deck declares"
            }
            lappend unrolled "alterparam $param = [util::fmt $value]"
        }
        if {[dict exists $point vars]} {
            dict for {variable value} [dict get $point vars] {
                lappend unrolled "set $variable = [util::fmt $value]"
            }
        }
        # An operating point reads the mark before the point's own analysis, because
        # small-signal plots hold no DC value for it.
        lappend unrolled "alterparam accrue_mark = $index" "reset" "op" \
            "let ${label}_mark = v(accrue_mark)" "print ${label}_mark" "destroy all"
        foreach line $block {
            lappend unrolled [string map [list "{p}" $label] $line]
        }
        lappend unrolled "destroy all"
        foreach item $names {
            lappend expect ${label}_$item
        }
        lappend expect ${label}_mark
    }
    set text [join [concat $header $before $unrolled $after] \n]
    if {[string first "{p}" $text] >= 0} {
        error "$source: {p} stands outside the point block"
    }
    if {[llength [lsort -unique $expect]] != [llength $expect]} {
        error "$source: a printed name repeats"
    }
    return [dict create text $text expect $expect points $points spiceinit $init \
        label [expr {[dict exists $spec label] ? [dict get $spec label] : $name}]]
}
