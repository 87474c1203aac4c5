namespace eval liberty {
    variable header_strings {
        time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit
        delay_model default_operating_conditions
    }
    variable thresholds {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1
    }
    variable nominal {nom_process nom_temperature nom_voltage}
    variable timing_kinds {cell_rise cell_fall rise_transition fall_transition}
    variable power_kinds {rise_power fall_power}
    variable pg_types {primary_power primary_ground nwell pwell}

    # written units, in SI
    variable time_unit 1e-9
    variable capacitance_unit 1e-12
    variable energy_unit 1e-12         ;# 1 V x 1 pF
    # leakage is written in the kit header's own unit, one of these
    variable leakage_units {1nW 1e-9 1pW 1e-12}
}

# PARSER
# liberty::read returns the library group. Every group is a dict with
#   type        group type (library, cell, pin, timing ...)
#   name        first argument, empty for groups such as timing ()
#   args        all arguments, quotes removed
#   line        line on which the group opens
#   attributes  simple attributes by name, quotes removed
#   complex     one {name args line} per complex attribute, in file order
#   groups      child groups in file order
# The library group also carries path. Values stay as the file's text in the
# file's units, and liberty::cell and liberty::table convert them to SI.
# Cell groups that match none of the glob patterns in cells are parsed but not
# kept, because the kit's files hold over 400 cells each.
proc liberty::read {path {cells *}} {
    return [liberty::parse [util::read_file $path] $path $cells]
}

proc liberty::parse {text path {cells *}} {
    set lines [split $text \n]
    set count [llength $lines]
    set depth 0
    set drop 0                         ;# depth of a cell group that is not kept
    set library {}
    set in_comment 0
    set index 0
    while {$index < $count} {
        set number [expr {$index + 1}]
        set statement [liberty::strip_comments [lindex $lines $index] in_comment]
        incr index

        # continuation lines
        while {[string index [string trimright $statement] end] eq "\\"
               || [liberty::open_parentheses $statement]} {
            if {$index >= $count} {
                error "$path:$number: the statement runs past the end of the file"
            }
            set statement [string trimright $statement]
            if {[string index $statement end] eq "\\"} {
                set statement [string range $statement 0 end-1]
            }
            append statement " " [liberty::strip_comments [lindex $lines $index] in_comment]
            incr index
        }

        set rest [string trim $statement]
        while {$rest ne ""} {
            if {$library ne ""} {
                error "$path:$number: text after the library group"
            }

            # end of group
            if {[string index $rest 0] eq "\}"} {
                if {$depth == 0} {
                    error "$path:$number: '\}' closes no group"
                }
                regexp {^\}\s*;?\s*(.*)$} $rest -> rest
                if {$drop == 0} {
                    set child $node($depth)
                    unset node($depth)
                    if {$depth == 1} {
                        set library $child
                        dict set library path $path
                    } else {
                        dict lappend node([expr {$depth - 1}]) groups $child
                    }
                } elseif {$depth == $drop} {
                    set drop 0
                }
                incr depth -1
                continue
            }

            # simple attribute
            if {[regexp {^([A-Za-z_][\w.]*)\s*:\s*("[^"]*"|[^;"{}]*[^;"{}\s])\s*(?:;\s*(.*))?$} $rest -> name value rest]} {
                if {$depth == 0} {
                    error "$path:$number: attribute $name outside the library group"
                }
                if {$drop == 0} {
                    dict set node($depth) attributes $name [liberty::unquote $value]
                }
                continue
            }

            # group or complex attribute
            if {![regexp {^([A-Za-z_][\w.]*)\s*\(((?:"[^"]*"|[^"()])*)\)\s*(.*)$} $rest -> name text rest]} {
                error "$path:$number: cannot read '[string range $rest 0 79]'"
            }
            set arguments [liberty::split_arguments $text $path $number]
            switch -- [string index $rest 0] {
                "\{" {
                    set rest [string trimleft [string range $rest 1 end]]
                    if {$depth == 0 && $name ne "library"} {
                        error "$path:$number: $name group outside a library group"
                    }
                    incr depth
                    if {$drop == 0 && $name eq "cell" && ![liberty::wanted [lindex $arguments 0] $cells]} {
                        set drop $depth
                    }
                    if {$drop == 0} {
                        set node($depth) [dict create type $name name [lindex $arguments 0] \
                            args $arguments line $number attributes {} complex {} groups {}]
                    }
                }
                ";" - "" {
                    set rest [string trimleft [string range $rest 1 end]]
                    if {$depth == 0} {
                        error "$path:$number: attribute $name outside the library group"
                    }
                    if {$drop == 0} {
                        dict lappend node($depth) complex [list $name $arguments $number]
                    }
                }
                default {
                    error "$path:$number: cannot read '[string range $rest 0 79]'"
                }
            }
        }
    }
    if {$in_comment} {
        error "$path: a comment is not closed at the end of the file"
    }
    if {$depth > 0} {
        set open [expr {$drop ? $drop - 1 : $depth}]
        if {$open > 0} {
            error "$path: [liberty::describe $node($open)] is not closed at the end of the file"
        }
        error "$path: a group is not closed at the end of the file"
    }
    if {$library eq ""} {
        error "$path: no library group"
    }
    return $library
}

proc liberty::strip_comments {line state} {
    upvar 1 $state in_comment
    if {!$in_comment && [string first /* $line] < 0} {
        return $line
    }
    set result ""
    while 1 {
        if {$in_comment} {
            set end [string first */ $line]
            if {$end < 0} {
                return $result
            }
            set line [string range $line $end+2 end]
            set in_comment 0
        }
        set start [string first /* $line]
        if {$start < 0} {
            return "$result$line"
        }
        append result [string range $line 0 $start-1] " "
        set line [string range $line $start+2 end]
        set in_comment 1
    }
}

proc liberty::open_parentheses {text} {
    if {[string first ( $text] < 0} {
        return 0
    }
    return [expr {[regexp -all {\(} $text] > [regexp -all {\)} $text]}]
}

proc liberty::split_arguments {text path number} {
    if {[regsub -all {"[^"]*"|[^",\s][^",]*|[\s,]+} $text {}] ne ""} {
        error "$path:$number: cannot read the arguments '[string range $text 0 79]'"
    }
    set arguments {}
    foreach item [regexp -all -inline {"[^"]*"|[^",\s][^",]*} $text] {
        lappend arguments [liberty::unquote [string trim $item]]
    }
    return $arguments
}

proc liberty::unquote {value} {
    if {[string index $value 0] eq "\""} {
        return [string range $value 1 end-1]
    }
    return $value
}

proc liberty::wanted {name patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

# GROUP ACCESS
proc liberty::describe {group} {
    set text [dict get $group type]
    if {[dict get $group name] ne ""} {
        append text " ([dict get $group name])"
    }
    return "$text at line [dict get $group line]"
}

proc liberty::children {group type} {
    set result {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend result $child
        }
    }
    return $result
}

proc liberty::child {group type name} {
    set found {}
    foreach child [liberty::children $group $type] {
        if {[dict get $child name] eq $name} {
            lappend found $child
        }
    }
    if {[llength $found] != 1} {
        error "[liberty::describe $group] has [llength $found] $type groups named '$name'"
    }
    return [lindex $found 0]
}

proc liberty::has {group name} {
    return [dict exists $group attributes $name]
}

proc liberty::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        error "[liberty::describe $group] has no $name"
    }
    return [dict get $group attributes $name]
}

proc liberty::complex {group name} {
    set found {}
    foreach entry [dict get $group complex] {
        if {[lindex $entry 0] eq $name} {
            lappend found $entry
        }
    }
    return $found
}

proc liberty::cells {library} {
    return [lmap cell [liberty::children $library cell] {dict get $cell name}]
}

# UNITS
# Scale to SI of a unit string such as 1ns, 1V, 1nW or 1kohm.
proc liberty::scale {text base} {
    set prefixes {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp {^\s*([-+0-9.eE]+)\s*([A-Za-z]+)\s*$} $text -> factor unit]
        || ![string is double -strict $factor]
        || ![string equal -nocase [string range $unit end-[expr {[string length $base] - 1}] end] $base]} {
        error "cannot read the unit '$text' (expected a multiple of $base)"
    }
    set prefix [string range $unit 0 end-[string length $base]]
    if {![dict exists $prefixes $prefix]} {
        error "cannot read the unit '$text' (unknown prefix '$prefix')"
    }
    return [expr {$factor * [dict get $prefixes $prefix]}]
}

proc liberty::units {library} {
    set path [dict get $library path]
    try {
        set time [liberty::scale [liberty::attribute $library time_unit] s]
        set voltage [liberty::scale [liberty::attribute $library voltage_unit] V]
        set leakage [liberty::scale [liberty::attribute $library leakage_power_unit] W]
        set entries [liberty::complex $library capacitive_load_unit]
        if {[llength $entries] != 1 || [llength [lindex $entries 0 1]] != 2} {
            error "needs exactly one capacitive_load_unit (factor, unit)"
        }
        lassign [lindex $entries 0 1] factor unit
        set capacitance [liberty::scale "$factor$unit" f]
    } on error message {
        error "$path: $message"
    }
    return [dict create time $time voltage $voltage leakage $leakage \
        capacitance $capacitance energy [expr {$voltage * $capacitance}]]
}

# TABLES
proc liberty::templates {library} {
    set templates [dict create]
    foreach type {lu_table_template power_lut_template} {
        foreach group [liberty::children $library $type] {
            set template [dict create line [dict get $group line]]
            foreach key {variable_1 variable_2} {
                if {[liberty::has $group $key]} {
                    dict set template $key [liberty::attribute $group $key]
                }
            }
            foreach key {index_1 index_2} {
                set entries [liberty::complex $group $key]
                if {[llength $entries]} {
                    dict set template $key [lindex $entries 0 1 0]
                }
            }
            dict set templates [dict get $group name] $template
        }
    }
    return $templates
}

proc liberty::variable_scale {variable units} {
    switch -glob -- $variable {
        *transition* {return [dict get $units time]}
        *capacitance* {return [dict get $units capacitance]}
    }
    error "unsupported table variable '$variable'"
}

# Dividing by the inverse of a small unit rounds 1.5 ns to 1.5e-9 s exactly,
# where multiplying by 1e-9 leaves 1.5000000000000002e-9.
proc liberty::numbers {text scale context} {
    set inverse [expr {1.0 / $scale}]
    set result {}
    foreach item [split $text ,] {
        lappend result [expr {[util::number [string trim $item] $context] / $inverse}]
    }
    return $result
}

proc liberty::si {text scale context} {
    return [expr {[util::number [string trim $text] $context] / (1.0 / $scale)}]
}

# One table group in SI: index_1, index_2 (2-D only) and values, a list of
# rows for a 2-D table and a flat list for a 1-D table. A table on the
# predefined scalar template has values only, a single number.
proc liberty::read_table {group value_scale units templates path} {
    set line [dict get $group line]
    set context "$path:$line: [dict get $group type]"
    set name [dict get $group name]
    if {$name eq "scalar"} {
        set entries [liberty::complex $group values]
        if {[llength $entries] != 1 || [llength [lindex $entries 0 1]] != 1} {
            error "$context needs exactly one values attribute with one number"
        }
        return [dict create values [liberty::si [lindex $entries 0 1 0] $value_scale "$context values"]]
    }
    if {![dict exists $templates $name]} {
        error "$context uses the template '$name', which the library does not define"
    }
    set template [dict get $templates $name]
    set table [dict create]
    set variables {}
    foreach key {index_1 index_2} variable {variable_1 variable_2} {
        if {![dict exists $template $variable]} {
            break
        }
        lappend variables $variable
        set entries [liberty::complex $group $key]
        if {[llength $entries]} {
            set text [lindex $entries 0 1 0]
        } elseif {[dict exists $template $key]} {
            set text [dict get $template $key]
        } else {
            error "$context has no $key"
        }
        set scale [liberty::variable_scale [dict get $template $variable] $units]
        dict set table $key [liberty::numbers $text $scale "$context $key"]
    }
    set entries [liberty::complex $group values]
    if {[llength $entries] != 1} {
        error "$context needs exactly one values attribute"
    }
    set rows [lmap text [lindex $entries 0 1] {
        liberty::numbers $text $value_scale "$context values"
    }]
    try {
        switch [llength $variables] {
            1 {
                if {[llength $rows] != 1} {
                    error "a 1-D table needs one values string"
                }
                set rows [lindex $rows 0]
                table::check_1d [dict get $table index_1] $rows
            }
            2 {
                table::check [dict get $table index_1] [dict get $table index_2] $rows
            }
            default {
                error "template '$name' has no variable_1"
            }
        }
    } on error message {
        error "$context: $message"
    }
    dict set table values $rows
    return $table
}

# CELL ACCESS
# A cell in SI units (seconds, farads, joules, watts), as a dict with
#   name, area (square micrometres), cell_leakage_power (when given)
#   pg_pins   {NAME PG_TYPE ...}
#   pins      {NAME {direction ... capacitance ... max_transition ...} ...}
#   leakage   {{when W power P} ...}
#   timing    {{pin Z related A sense S type T cell_rise TABLE ...} ...}
#   power     {{pin Z related A when W rise_power TABLE fall_power TABLE} ...}
#   hidden    {{pin A when W rise_power TABLE fall_power TABLE} ...}
# where TABLE is a dict from liberty::read_table. Hidden power is every
# internal_power group on an input pin.
proc liberty::cell {library name} {
    set path [dict get $library path]
    try {
        return [liberty::summary $library $name]
    } on error message {
        if {[string first $path $message] != 0} {
            set message "$path: $message"
        }
        error $message
    }
}

proc liberty::summary {library name} {
    variable timing_kinds
    variable power_kinds
    set path [dict get $library path]
    set group [liberty::child $library cell $name]
    set units [liberty::units $library]
    set templates [liberty::templates $library]
    set time [dict get $units time]
    set capacitance [dict get $units capacitance]
    set energy [dict get $units energy]

    set result [dict create name $name \
        area [util::number [liberty::attribute $group area] "$path: area of $name"] \
        pg_pins {} pins {} leakage {} timing {} power {} hidden {}]
    if {[liberty::has $group cell_leakage_power]} {
        dict set result cell_leakage_power [liberty::si [liberty::attribute $group cell_leakage_power] \
            [dict get $units leakage] "$path: cell_leakage_power of $name"]
    }

    # supply pins
    foreach pg_pin [liberty::children $group pg_pin] {
        dict set result pg_pins [dict get $pg_pin name] [liberty::attribute $pg_pin pg_type]
    }

    # leakage states
    foreach state [liberty::children $group leakage_power] {
        set when [expr {[liberty::has $state when] ? [liberty::attribute $state when] : ""}]
        set power [liberty::si [liberty::attribute $state value] [dict get $units leakage] \
            "$path:[dict get $state line]: leakage_power value"]
        dict lappend result leakage [dict create when $when power $power]
    }

    # pins, arcs and power
    foreach pin [liberty::children $group pin] {
        set pin_name [dict get $pin name]
        set attributes [dict create]
        dict for {key value} [dict get $pin attributes] {
            switch -glob -- $key {
                *capacitance {
                    set value [liberty::si $value $capacitance "$path: $key of pin $pin_name"]
                }
                *_transition {
                    set value [liberty::si $value $time "$path: $key of pin $pin_name"]
                }
            }
            dict set attributes $key $value
        }
        dict set result pins $pin_name $attributes
        set input [expr {[dict exists $attributes direction] && [dict get $attributes direction] eq "input"}]

        foreach timing [liberty::children $pin timing] {
            set arc [dict create pin $pin_name related [liberty::attribute $timing related_pin] \
                sense [expr {[liberty::has $timing timing_sense] ? [liberty::attribute $timing timing_sense] : ""}] \
                type [expr {[liberty::has $timing timing_type] ? [liberty::attribute $timing timing_type] : "combinational"}]]
            foreach table [dict get $timing groups] {
                set kind [dict get $table type]
                if {$kind in $timing_kinds} {
                    dict set arc $kind [liberty::read_table $table $time $units $templates $path]
                }
            }
            dict lappend result timing $arc
        }

        foreach internal [liberty::children $pin internal_power] {
            set entry [dict create pin $pin_name]
            if {!$input} {
                dict set entry related [liberty::attribute $internal related_pin]
            }
            dict set entry when [expr {[liberty::has $internal when] ? [liberty::attribute $internal when] : ""}]
            foreach table [dict get $internal groups] {
                set kind [dict get $table type]
                if {$kind in $power_kinds} {
                    dict set entry $kind [liberty::read_table $table $energy $units $templates $path]
                }
            }
            dict lappend result [expr {$input ? "hidden" : "power"}] $entry
        }
    }
    return $result
}

# One table of a cell, chosen by pin and kind and narrowed by -related,
# -type and -when. Exactly one group must match.
proc liberty::table {library cell pin kind args} {
    variable timing_kinds
    variable power_kinds
    set filters [dict create]
    foreach {option value} $args {
        if {$option ni {-related -type -when}} {
            error "liberty::table: unknown option '$option'"
        }
        dict set filters [string range $option 1 end] $value
    }
    set summary [liberty::cell $library $cell]
    if {$kind in $timing_kinds} {
        set candidates [dict get $summary timing]
    } elseif {$kind in $power_kinds} {
        set candidates [concat [dict get $summary power] [dict get $summary hidden]]
    } else {
        error "liberty::table: unknown table kind '$kind'"
    }
    set found {}
    foreach entry $candidates {
        if {[dict get $entry pin] ne $pin || ![dict exists $entry $kind]} {
            continue
        }
        set match 1
        dict for {key value} $filters {
            set actual [expr {[dict exists $entry $key] ? [dict get $entry $key] : ""}]
            if {$actual ne $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found [dict get $entry $kind]
        }
    }
    if {[llength $found] != 1} {
        error "[dict get $library path]: $cell pin $pin has [llength $found] $kind tables matching '$filters'"
    }
    return [lindex $found 0]
}

# WHEN STRINGS
# Evaluates a Liberty boolean (!, &, |, ^, parentheses, 0, 1, pin names) for pin levels.
proc liberty::when_true {expression levels} {
    set text [string map {" " ""} $expression]
    if {$text eq ""} {
        error "empty when string"
    }
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()*+01]} $text]
    if {[join $tokens ""] ne $text} {
        error "cannot read the when string '$expression'"
    }
    set program {}
    foreach token $tokens {
        switch -- $token {
            ! { append program "!" }
            & - * { append program " && " }
            | - + { append program " || " }
            ^ { append program " != " }
            ( - ) - 0 - 1 { append program $token }
            default {
                if {![dict exists $levels $token]} {
                    error "the when string '$expression' names $token, which has no level"
                }
                append program [expr {[dict get $levels $token] ? 1 : 0}]
            }
        }
    }
    if {[catch {expr $program} value]} {
        error "cannot evaluate the when string '$expression'"
    }
    return [expr {$value ? 1 : 0}]
}

# KIT HEADER
# The header of a corner, by its kit adapter's rule
proc liberty::kit_header {corner_name} {
    set corner [config::corner $corner_name]
    return [[config::adapter $corner]::header $corner]
}

# The library attributes that the writer takes from a kit file, read from the
# text ahead of the first cell group.
# supplies: the rails whose voltage_map the header must hold; a kit whose Liberty has
# none passes an empty list and writes the map from its corner.
proc liberty::header_of {path supplies} {
    variable header_strings
    variable thresholds
    variable nominal
    set text [util::read_file $path]
    if {[regexp -indices -line {^\s*cell\s*\(} $text start]} {
        set text "[string range $text 0 [lindex $start 0]-1]\}\n"
    }
    set library [liberty::parse $text $path {}]
    set header [dict create path $path library [dict get $library name]]
    set missing {}

    foreach name $header_strings {
        if {[liberty::has $library $name]} {
            dict set header $name [liberty::attribute $library $name]
        } else {
            lappend missing $name
        }
    }
    foreach name [concat [dict keys $thresholds] $nominal] {
        if {[liberty::has $library $name]} {
            dict set header $name [util::number [liberty::attribute $library $name] "$path: $name"]
        } else {
            lappend missing $name
        }
    }

    set entries [liberty::complex $library capacitive_load_unit]
    if {[llength $entries] == 1} {
        dict set header capacitive_load_unit [lindex $entries 0 1]
    } else {
        lappend missing capacitive_load_unit
    }

    set conditions [dict create]
    foreach group [liberty::children $library operating_conditions] {
        dict set conditions [dict get $group name] [dict get $group attributes]
    }
    if {[dict size $conditions] == 0} {
        lappend missing operating_conditions
    } elseif {[dict exists $header default_operating_conditions]
              && ![dict exists $conditions [dict get $header default_operating_conditions]]} {
        lappend missing "operating_conditions ([dict get $header default_operating_conditions])"
    }
    dict set header operating_conditions $conditions

    set voltages [dict create]
    foreach entry [liberty::complex $library voltage_map] {
        lassign [lindex $entry 1] supply voltage
        dict set voltages $supply [util::number $voltage "$path:[lindex $entry 2]: voltage_map $supply"]
    }
    foreach supply $supplies {
        if {![dict exists $voltages $supply]} {
            lappend missing "voltage_map ($supply)"
        }
    }
    dict set header voltage_map $voltages
    if {[llength $supplies]} {
        dict set header supplies $supplies
    }

    if {[llength $missing]} {
        error "$path: the library header has no [join $missing {, }]"
    }
    return $header
}

proc liberty::same {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
}

# The kit header must describe the conditions and thresholds that our decks
# measure with, because the written library takes them from it.
proc liberty::check_header {header corner} {
    variable thresholds
    variable time_unit
    variable capacitance_unit
    variable leakage_units
    set path [dict get $header path]
    set vdd [dict get $corner vdd]
    set temperature [dict get $corner temp]
    set problems {}

    # conditions
    if {![liberty::same [dict get $header nom_voltage] $vdd]} {
        lappend problems "nom_voltage is [util::fmt [dict get $header nom_voltage]] V where the corner has vdd [util::fmt $vdd] V"
    }
    if {![liberty::same [dict get $header nom_temperature] $temperature]} {
        lappend problems "nom_temperature is [util::fmt [dict get $header nom_temperature]] C where the corner has temp [util::fmt $temperature] C"
    }
    set default [dict get $header default_operating_conditions]
    set conditions [dict get $header operating_conditions $default]
    foreach {key expected} [list voltage $vdd temperature $temperature] {
        if {[dict exists $conditions $key] && (![string is double -strict [dict get $conditions $key]]
            || ![liberty::same [dict get $conditions $key] $expected])} {
            lappend problems "operating_conditions ($default) has $key [dict get $conditions $key] where the corner has [util::fmt $expected]"
        }
    }

    # thresholds
    dict for {name expected} $thresholds {
        if {![liberty::same [dict get $header $name] $expected]} {
            lappend problems "$name is [util::fmt [dict get $header $name]], not $expected"
        }
    }

    # units
    foreach {name base expected text} [list time_unit s $time_unit 1ns voltage_unit V 1.0 1V] {
        if {[catch {liberty::scale [dict get $header $name] $base} scale] || ![liberty::same $scale $expected]} {
            lappend problems "$name is '[dict get $header $name]', not $text"
        }
    }
    if {[catch {liberty::leakage_scale $header}]} {
        lappend problems "leakage_power_unit is '[dict get $header leakage_power_unit]', not [join [dict keys $leakage_units] { or }]"
    }
    lassign [dict get $header capacitive_load_unit] factor unit
    if {[catch {liberty::scale "$factor$unit" f} scale] || ![liberty::same $scale $capacitance_unit]} {
        lappend problems "capacitive_load_unit is ($factor, $unit), not (1, pf)"
    }
    if {[dict get $header delay_model] ne "table_lookup"} {
        lappend problems "delay_model is '[dict get $header delay_model]', not table_lookup"
    }

    if {[llength $problems]} {
        error "$path does not match corner [dict get $corner name]: [join $problems {, }]"
    }
}

# The scale in W of a header's leakage_power_unit, one of leakage_units
proc liberty::leakage_scale {header} {
    variable leakage_units
    set text [dict get $header leakage_power_unit]
    if {![catch {liberty::scale $text W} scale]} {
        foreach value [dict values $leakage_units] {
            if {[liberty::same $scale $value]} {
                return $value
            }
        }
    }
    error "leakage_power_unit '$text' is not [join [dict keys $leakage_units] { or }]"
}

# The units that a header gives the cells' text: the leakage scale and the supplies
# whose voltage_map it writes
proc liberty::cell_units {header} {
    if {![dict exists $header supplies]} {
        error "[dict get $header path]: the header names no supplies"
    }
    return [dict create leakage [liberty::leakage_scale $header] supplies [dict get $header supplies]]
}

# WRITER
# The library that bin/accrue lib writes for a corner
proc liberty::library_path {corner_name} {
    return [accrue::path build lib $corner_name accrue_$corner_name.lib]
}

proc liberty::write {path library_name corner cells {header {}}} {
    if {$header eq ""} {
        set header [liberty::kit_header [dict get $corner name]]
    }
    liberty::check_header $header $corner
    set text [liberty::library_text $library_name $header $cells]
    util::write_file $path $text
    return $path
}

proc liberty::value_text {value} {
    if {[string is double -strict $value]} {
        return [util::fmt $value]
    }
    return "\"$value\""
}

proc liberty::list_text {values unit} {
    return "\"[join [lmap value $values {util::fmt [expr {$value / $unit}]}] {, }]\""
}

proc liberty::library_text {library_name header cells} {
    variable thresholds
    variable nominal
    set lines [list "/* Generated by bin/accrue lib from our own ngspice runs; edit the cells and decks, not this file. */" \
        "library (\"$library_name\") \{" "    technology (\"cmos\");"]

    # units and thresholds
    foreach name {delay_model time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        lappend lines "    $name : \"[dict get $header $name]\";"
    }
    lassign [dict get $header capacitive_load_unit] factor unit
    lappend lines "    capacitive_load_unit ([util::fmt $factor], \"$unit\");"
    foreach name [concat [dict keys $thresholds] $nominal] {
        lappend lines "    $name : [util::fmt [dict get $header $name]];"
    }

    # operating conditions and supplies
    set default [dict get $header default_operating_conditions]
    lappend lines "    operating_conditions (\"$default\") \{"
    dict for {key value} [dict get $header operating_conditions $default] {
        lappend lines "        $key : [liberty::value_text $value];"
    }
    lappend lines "    \}" "    default_operating_conditions : \"$default\";"
    set units [liberty::cell_units $header]
    foreach supply [dict get $units supplies] {
        lappend lines "    voltage_map (\"$supply\", [util::fmt [dict get $header voltage_map $supply]]);"
    }

    # templates
    set cell_lines {}
    set sizes [dict create]
    set names {}
    foreach cell $cells {
        lappend cell_lines {*}[liberty::cell_text $cell sizes $units]
        if {[dict get $cell name] in $names} {
            error "cell [dict get $cell name] is given twice"
        }
        lappend names [dict get $cell name]
    }
    foreach name [lsort -dictionary [dict keys $sizes]] {
        lappend lines {*}[liberty::template_text $name [dict get $sizes $name]]
    }

    lappend lines {*}$cell_lines "\}"
    return [join $lines \n]\n
}

# Template indexes are written as 1, 2, 3 ... placeholders, as the kit does,
# because every table carries its own index_1 and index_2.
proc liberty::template_text {name counts} {
    set delay [string match del_* $name]
    set lines [list "    [expr {$delay ? "lu_table_template" : "power_lut_template"}] (\"$name\") \{"]
    set variables [expr {$delay ? {input_net_transition total_output_net_capacitance}
                                : {input_transition_time total_output_net_capacitance}}]
    foreach count $counts variable $variables number {1 2} {
        if {$count ne ""} {
            lappend lines "        variable_$number : $variable;"
        }
    }
    foreach count $counts number {1 2} {
        if {$count eq ""} {
            continue
        }
        set points {}
        for {set point 1} {$point <= $count} {incr point} {
            lappend points $point
        }
        lappend lines "        index_$number (\"[join $points {, }]\");"
    }
    lappend lines "    \}"
    return $lines
}

proc liberty::table_text {indent kind template index_1 index_2 rows value_unit} {
    variable time_unit
    variable capacitance_unit
    if {$template eq "scalar"} {
        return [list "$indent$kind (\"scalar\") \{" \
            "$indent    values ([liberty::list_text [list $rows] $value_unit]);" "$indent\}"]
    }
    set lines [list "$indent$kind (\"$template\") \{"]
    lappend lines "$indent    index_1 ([liberty::list_text $index_1 $time_unit]);"
    if {$index_2 ne ""} {
        lappend lines "$indent    index_2 ([liberty::list_text $index_2 $capacitance_unit]);"
        set quoted [lmap row $rows {liberty::list_text $row $value_unit}]
    } else {
        set quoted [list [liberty::list_text $rows $value_unit]]
    }
    lappend lines "$indent    values ([join $quoted ", \\\n$indent        "]);"
    lappend lines "$indent\}"
    return $lines
}

proc liberty::need {entry keys context} {
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "$context has no $key"
        }
    }
}

# A table given as one number is written on the predefined scalar template.
proc liberty::scalar {table} {
    return [string is double -strict $table]
}

proc liberty::template_for {table name counts sizes_name} {
    upvar 1 $sizes_name sizes
    if {[liberty::scalar $table]} {
        return scalar
    }
    dict set sizes $name $counts
    return $name
}

proc liberty::present {entry keys} {
    set result {}
    foreach key $keys {
        if {[dict exists $entry $key]} {
            lappend result $key
        }
    }
    return $result
}

proc liberty::number_of {entry key context} {
    return [util::number [dict get $entry $key] "$context $key"]
}

# CELL CHECKS
# A cell as the writer takes it, checked before any line is written. Returns the
# supply pins by pg_type, and the arcs and hidden power by pin.
# units: the leakage scale and the supplies of the library (liberty::cell_units)
proc liberty::check_cell {cell units} {
    liberty::need $cell name "cell description"
    set name [dict get $cell name]
    set context "cell $name"
    liberty::need $cell {area pg_pins leakage} $context
    set cell [liberty::with_lists $cell]
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    foreach pin [dict keys $inputs] {
        if {[dict exists $outputs $pin]} {
            error "$context has $pin as both an input and an output"
        }
    }
    liberty::number_of $cell area $context

    set states [dict get $cell leakage]
    if {[llength $states] == 0} {
        error "$context has no leakage states"
    }
    foreach state $states {
        liberty::need $state power "$context leakage state"
        liberty::number_of $state power "$context leakage state"
    }

    set by_type [liberty::check_pg_pins $cell [dict get $units supplies] $context]
    set arcs_by_pin [liberty::check_arcs $cell $context]
    set hidden_by_pin [liberty::check_hidden $cell $context]

    dict for {pin attributes} $inputs {
        set pin_context "$context pin $pin"
        liberty::need $attributes {rise_capacitance fall_capacitance max_transition} $pin_context
        liberty::check_pin_common $attributes $pin_context
    }
    dict for {pin attributes} $outputs {
        set pin_context "$context pin $pin"
        liberty::need $attributes {function max_capacitance} $pin_context
        if {[dict exists $attributes three_state] && [dict get $attributes three_state] ne ""} {
            liberty::check_net_index $attributes [expr {[dict exists $arcs_by_pin $pin] ? [dict get $arcs_by_pin $pin] : {}}] $pin_context
        }
        liberty::check_pin_common $attributes $pin_context
        liberty::number_of $attributes max_capacitance $pin_context
    }
    return [dict create by_type $by_type arcs_by_pin $arcs_by_pin hidden_by_pin $hidden_by_pin]
}

# A cell with no inputs, outputs, arcs or hidden power gives empty lists for them
proc liberty::with_lists {cell} {
    foreach key {inputs outputs arcs hidden} {
        if {![dict exists $cell $key]} {
            dict set cell $key {}
        }
    }
    return $cell
}

# Supply pins by pg_type
proc liberty::check_pg_pins {cell supplies context} {
    variable pg_types
    set by_type [dict create]
    dict for {pg_pin pg_type} [dict get $cell pg_pins] {
        if {$pg_type ni $pg_types} {
            error "$context pg_pin $pg_pin has the unknown pg_type '$pg_type'"
        }
        if {$pg_pin ni $supplies} {
            error "$context pg_pin $pg_pin has no voltage_map entry (the library maps $supplies)"
        }
        dict set by_type $pg_type $pg_pin
    }
    if {[dict size [dict get $cell inputs]] + [dict size [dict get $cell outputs]] > 0} {
        foreach pg_type {primary_power primary_ground} {
            if {![dict exists $by_type $pg_type]} {
                error "$context has signal pins but no $pg_type pg_pin"
            }
        }
    }
    return $by_type
}

# Arcs by output pin
proc liberty::check_arcs {cell context} {
    variable timing_kinds
    variable power_kinds
    set arcs_by_pin [dict create]
    set power_keys [dict create]
    foreach arc [dict get $cell arcs] {
        liberty::need $arc {related pin sense type index_1 index_2} "$context arc"
        set arc_name "$context arc [dict get $arc related] to [dict get $arc pin] ([dict get $arc type])"
        if {![dict exists [dict get $cell inputs] [dict get $arc related]]} {
            error "$arc_name: [dict get $arc related] is not an input of the cell"
        }
        if {![dict exists [dict get $cell outputs] [dict get $arc pin]]} {
            error "$arc_name: [dict get $arc pin] is not an output of the cell"
        }
        set present [liberty::present $arc [concat $timing_kinds $power_kinds]]
        if {[llength $present] == 0} {
            error "$arc_name has no tables"
        }
        foreach kind $present {
            if {[liberty::scalar [dict get $arc $kind]]} {
                continue
            }
            try {
                if {[dict get $arc index_2] eq ""} {
                    table::check_1d [dict get $arc index_1] [dict get $arc $kind]
                } else {
                    table::check [dict get $arc index_1] [dict get $arc index_2] [dict get $arc $kind]
                }
            } on error message {
                error "$arc_name $kind: $message"
            }
        }

        # OpenSTA warns about a delay table without its transition table.
        foreach {delay transition} {cell_rise rise_transition cell_fall fall_transition} {
            if {[dict exists $arc $delay] && ![dict exists $arc $transition]} {
                error "$arc_name has $delay but no $transition"
            }
        }

        if {[llength [liberty::present $arc $power_kinds]]} {
            set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
            set key [list [dict get $arc pin] [dict get $arc related] $when]
            if {[dict exists $power_keys $key]} {
                error "$arc_name: a second internal_power group for pin [dict get $arc pin], related pin [dict get $arc related] and when '$when'"
            }
            dict set power_keys $key 1
        }
        dict lappend arcs_by_pin [dict get $arc pin] $arc
    }
    return $arcs_by_pin
}

# Hidden power by input pin
proc liberty::check_hidden {cell context} {
    variable power_kinds
    set hidden_by_pin [dict create]
    foreach entry [dict get $cell hidden] {
        liberty::need $entry {pin index_1} "$context hidden power"
        set entry_name "$context hidden power on [dict get $entry pin]"
        if {![dict exists [dict get $cell inputs] [dict get $entry pin]]} {
            error "$entry_name: [dict get $entry pin] is not an input of the cell"
        }
        set present [liberty::present $entry $power_kinds]
        if {[llength $present] == 0} {
            error "$entry_name has no tables"
        }
        foreach kind $present {
            if {[liberty::scalar [dict get $entry $kind]]} {
                continue
            }
            try {
                table::check_1d [dict get $entry index_1] [dict get $entry $kind]
            } on error message {
                error "$entry_name $kind: $message"
            }
        }
        dict lappend hidden_by_pin [dict get $entry pin] $entry
    }
    return $hidden_by_pin
}

# A three-state output carries its own capacitance, and OpenSTA adds it to the net,
# so its tables must be indexed by total net capacitance and start above it.
proc liberty::check_net_index {attributes arcs context} {
    variable capacitance_unit
    if {[dict exists $attributes capacitance]} {
        set own [liberty::number_of $attributes capacitance $context]
    } elseif {[dict exists $attributes rise_capacitance] && [dict exists $attributes fall_capacitance]} {
        set own [expr {([liberty::number_of $attributes rise_capacitance $context]
                        + [liberty::number_of $attributes fall_capacitance $context]) / 2.0}]
    } else {
        error "$context is a three-state output with no capacitance"
    }
    foreach arc $arcs {
        if {[dict get $arc index_2] eq ""} {
            continue
        }
        set first [lindex [dict get $arc index_2] 0]
        if {$first < $own} {
            error [format "%s arc %s to %s (%s): index_2 starts at %s pF, below the output's own %s pF; a three-state output's tables are indexed by total net capacitance" \
                $context [dict get $arc related] [dict get $arc pin] [dict get $arc type] \
                [util::fmt [expr {$first / $capacitance_unit}]] [util::fmt [expr {$own / $capacitance_unit}]]]
        }
    }
}

proc liberty::check_pin_common {attributes context} {
    if {[dict exists $attributes capacitance]} {
        if {[dict exists $attributes rise_capacitance] || [dict exists $attributes fall_capacitance]} {
            error "$context gives capacitance with rise_capacitance or fall_capacitance"
        }
        liberty::number_of $attributes capacitance $context
    } elseif {[dict exists $attributes rise_capacitance] || [dict exists $attributes fall_capacitance]} {
        liberty::need $attributes {rise_capacitance fall_capacitance} $context
        liberty::number_of $attributes rise_capacitance $context
        liberty::number_of $attributes fall_capacitance $context
    }
    if {[dict exists $attributes max_transition]} {
        liberty::number_of $attributes max_transition $context
    }
}

# CELL GROUPS
# Lines of one cell group. Template sizes used by its tables are added to the
# dict in sizes_name, keyed by template name.
proc liberty::cell_text {cell sizes_name units} {
    upvar 1 $sizes_name sizes
    set checked [liberty::check_cell $cell $units]
    set cell [liberty::with_lists $cell]
    set name [dict get $cell name]
    set by_type [dict get $checked by_type]

    set lines [list "    cell (\"$name\") \{"]
    if {[dict exists $cell note]} {
        foreach sentence [dict get $cell note] {
            lappend lines "        /* $sentence */"
        }
    }
    set context "cell $name"
    lappend lines "        area : [util::fmt [liberty::number_of $cell area $context]];"
    lappend lines {*}[liberty::leakage_lines [dict get $cell leakage] [dict get $units leakage] $context]
    lappend lines {*}[liberty::pg_pin_lines [dict get $cell pg_pins] $by_type]
    dict for {pin attributes} [dict get $cell inputs] {
        set entries [expr {[dict exists $checked hidden_by_pin $pin] ? [dict get $checked hidden_by_pin $pin] : {}}]
        lappend lines {*}[liberty::input_lines $pin $attributes $by_type $entries "$context pin $pin" sizes]
    }
    dict for {pin attributes} [dict get $cell outputs] {
        set arcs [expr {[dict exists $checked arcs_by_pin $pin] ? [dict get $checked arcs_by_pin $pin] : {}}]
        lappend lines {*}[liberty::output_lines $pin $attributes $by_type $arcs "$context pin $pin" sizes]
    }
    lappend lines "    \}"
    return $lines
}

# cell_leakage_power is the mean of the states
proc liberty::leakage_lines {states leakage_scale context} {
    set powers [lmap state $states {liberty::number_of $state power "$context leakage state"}]
    set lines [list "        cell_leakage_power : [util::fmt [expr {[util::mean $powers] / $leakage_scale}]];"]
    foreach state $states power $powers {
        lappend lines "        leakage_power () \{"
        if {[dict exists $state when] && [dict get $state when] ne ""} {
            lappend lines "            when : \"[dict get $state when]\";"
        }
        lappend lines "            value : [util::fmt [expr {$power / $leakage_scale}]];" "        \}"
    }
    return $lines
}

proc liberty::pg_pin_lines {pg_pins by_type} {
    set lines {}
    dict for {pg_pin pg_type} $pg_pins {
        lappend lines "        pg_pin (\"$pg_pin\") \{" "            pg_type : \"$pg_type\";" \
            "            voltage_name : \"$pg_pin\";"
        set bias [dict get {primary_power nwell primary_ground pwell nwell "" pwell ""} $pg_type]
        if {$bias ne "" && [dict exists $by_type $bias]} {
            lappend lines "            related_bias_pin : \"[dict get $by_type $bias]\";"
        }
        if {$bias eq ""} {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "        \}"
    }
    return $lines
}

proc liberty::input_lines {pin attributes by_type entries context sizes_name} {
    upvar 1 $sizes_name sizes
    variable power_kinds
    variable energy_unit
    set lines [list "        pin (\"$pin\") \{" "            direction : \"input\";"]
    lappend lines {*}[liberty::pin_common $attributes $by_type $context]
    foreach entry $entries {
        set count [llength [dict get $entry index_1]]
        lappend lines "            internal_power () \{"
        if {[dict exists $entry when] && [dict get $entry when] ne ""} {
            lappend lines "                when : \"[dict get $entry when]\";"
        }
        foreach kind $power_kinds {
            if {[dict exists $entry $kind]} {
                set template [liberty::template_for [dict get $entry $kind] pwr_1_$count [list $count ""] sizes]
                lappend lines {*}[liberty::table_text "                " $kind $template \
                    [dict get $entry index_1] "" [dict get $entry $kind] $energy_unit]
            }
        }
        lappend lines "            \}"
    }
    lappend lines "        \}"
    return $lines
}

proc liberty::output_lines {pin attributes by_type arcs context sizes_name} {
    upvar 1 $sizes_name sizes
    variable capacitance_unit
    set lines [list "        pin (\"$pin\") \{"]
    if {[dict exists $attributes note]} {
        lappend lines "            /* [dict get $attributes note] */"
    }
    lappend lines "            direction : \"output\";" \
        "            function : \"[dict get $attributes function]\";"
    if {[dict exists $attributes three_state] && [dict get $attributes three_state] ne ""} {
        lappend lines "            three_state : \"[dict get $attributes three_state]\";"
    }
    lappend lines {*}[liberty::pin_common $attributes $by_type $context]
    lappend lines "            max_capacitance : [util::fmt [expr {[liberty::number_of $attributes max_capacitance $context] / $capacitance_unit}]];"
    foreach arc $arcs {
        lappend lines {*}[liberty::arc_lines $arc sizes]
    }
    lappend lines "        \}"
    return $lines
}

# The timing group and the internal_power group of one arc
proc liberty::arc_lines {arc sizes_name} {
    upvar 1 $sizes_name sizes
    variable timing_kinds
    variable power_kinds
    variable time_unit
    variable energy_unit
    if {[dict get $arc index_2] eq ""} {
        set size [llength [dict get $arc index_1]]
        set counts [list $size ""]
    } else {
        set size "[llength [dict get $arc index_1]]_[llength [dict get $arc index_2]]"
        set counts [list [llength [dict get $arc index_1]] [llength [dict get $arc index_2]]]
    }
    set lines {}
    set timing_lines {}
    foreach kind $timing_kinds {
        if {[dict exists $arc $kind]} {
            set template [liberty::template_for [dict get $arc $kind] del_1_$size $counts sizes]
            lappend timing_lines {*}[liberty::table_text "                " $kind $template \
                [dict get $arc index_1] [dict get $arc index_2] [dict get $arc $kind] $time_unit]
        }
    }
    if {[llength $timing_lines]} {
        lappend lines "            timing () \{" \
            "                related_pin : \"[dict get $arc related]\";" \
            "                timing_sense : \"[dict get $arc sense]\";" \
            "                timing_type : \"[dict get $arc type]\";" \
            {*}$timing_lines "            \}"
    }
    set power_lines {}
    foreach kind $power_kinds {
        if {[dict exists $arc $kind]} {
            set template [liberty::template_for [dict get $arc $kind] pwr_1_$size $counts sizes]
            lappend power_lines {*}[liberty::table_text "                " $kind $template \
                [dict get $arc index_1] [dict get $arc index_2] [dict get $arc $kind] $energy_unit]
        }
    }
    if {[llength $power_lines]} {
        lappend lines "            internal_power () \{" \
            "                related_pin : \"[dict get $arc related]\";"
        if {[dict exists $arc when] && [dict get $arc when] ne ""} {
            lappend lines "                when : \"[dict get $arc when]\";"
        }
        lappend lines {*}$power_lines "            \}"
    }
    return $lines
}

# Supply pins, capacitance and max_transition, shared by inputs and outputs
proc liberty::pin_common {attributes by_type context} {
    variable capacitance_unit
    variable time_unit
    set lines [list "            related_power_pin : \"[dict get $by_type primary_power]\";" \
        "            related_ground_pin : \"[dict get $by_type primary_ground]\";"]
    if {[dict exists $attributes capacitance]} {
        lappend lines "            capacitance : [util::fmt [expr {[liberty::number_of $attributes capacitance $context] / $capacitance_unit}]];"
    } elseif {[dict exists $attributes rise_capacitance]} {
        set rise [liberty::number_of $attributes rise_capacitance $context]
        set fall [liberty::number_of $attributes fall_capacitance $context]
        lappend lines "            capacitance : [util::fmt [expr {($rise + $fall) / 2.0 / $capacitance_unit}]];" \
            "            rise_capacitance : [util::fmt [expr {$rise / $capacitance_unit}]];" \
            "            fall_capacitance : [util::fmt [expr {$fall / $capacitance_unit}]];"
    }
    if {[dict exists $attributes max_transition]} {
        lappend lines "            max_transition : [util::fmt [expr {[liberty::number_of $attributes max_transition $context] / $time_unit}]];"
    }
    return $lines
}

# VERILOG MODELS
# Each specify delay is one table entry: the third input transition and the fourth
# load of the arc's cell_rise and cell_fall, where a typical net of a few fF sits, and
# the third input transition of a table indexed by input transition alone.
namespace eval liberty {
    variable specify_point {2 3}
}

proc liberty::timing_group {data related pin type} {
    foreach timing [dict get $data timing] {
        if {[dict get $timing pin] eq $pin && [dict get $timing related] eq $related && [dict get $timing type] eq $type} {
            return $timing
        }
    }
    error "[dict get $data name]: no $type timing arc from $related to $pin"
}

# The entry of one table of a timing group, or "" where the table is left out of the library.
proc liberty::specify_entry {data timing kind} {
    variable specify_point
    lassign $specify_point row column
    if {![dict exists $timing $kind]} {
        return ""
    }
    set table [dict get $timing $kind]
    set values [dict get $table values]
    set size [expr {[dict exists $table index_2] ? "[expr {$row + 1}] by [expr {$column + 1}]" : $row + 1}]
    if {$row >= [llength $values] || ([dict exists $table index_2] && $column >= [llength [lindex $values $row]])} {
        error "[dict get $data name]: the $kind table from [dict get $timing related] to [dict get $timing pin] is smaller than $size"
    }
    if {[dict exists $table index_2]} {
        return [lindex $values $row $column]
    }
    return [lindex $values $row]
}

# Delays of one specify path with count values: (rise, fall) from the combinational
# arc, or the six-delay form of a three-state output (01, 10, 0z, z1, 1z, z0) from its
# enable and disable arcs. Returns the delays and the tables that are left out.
proc liberty::specify_delays {data related pin {count 2}} {
    switch -- $count {
        2 {
            set timing [liberty::timing_group $data $related $pin combinational]
            set plan [list $timing cell_rise $timing cell_fall]
        }
        6 {
            set enable [liberty::timing_group $data $related $pin three_state_enable]
            set disable [liberty::timing_group $data $related $pin three_state_disable]
            set plan [list $enable cell_rise $enable cell_fall $disable cell_rise \
                           $enable cell_rise $disable cell_fall $enable cell_fall]
        }
        default {
            error "[dict get $data name]: a specify path from $related to $pin with $count delays, where 2 or 6 are written"
        }
    }
    set delays {}
    set missing {}
    foreach {timing kind} $plan {
        set value [liberty::specify_entry $data $timing $kind]
        if {$value eq ""} {
            lappend missing "[dict get $timing type] $kind"
        }
        lappend delays $value
    }
    return [dict create delays $delays missing [lsort -unique $missing]]
}

# Copies the cell's Verilog model, with every specify path's delays taken from the library.
# A path one of whose tables is left out of the library keeps no delay. A cell with no
# timing arcs is copied as it is, and its model must have no specify block.
# A Verilog model from the cell's data at one corner, or at several: the first is the
# typical corner, and each delay is then written min:typ:max, the least and greatest
# over the corners that give it and the first corner's. Each value of a triplet is a
# table entry of its own corner, so it lies inside that corner's range. A path whose
# typical delay is left out carries no delay.
proc liberty::write_verilog {datas source path} {
    set data [lindex $datas 0]
    set timing [dict get $data timing]
    set lines {}
    set paths {}
    set line_number 0
    foreach line [split [util::read_file $source] \n] {
        incr line_number
        if {[regexp {^(\s*)\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([^)]*)\)\s*;(.*)$} $line -> indent related pin values rest]} {
            set count [llength [split $values ,]]
            set delays [liberty::specify_delays $data $related $pin $count]
            if {[llength [dict get $delays missing]]} {
                set line "${indent}// ($related => $pin) has no delay, because [join [dict get $delays missing] { and }] is left out of the library"
            } else {
                set others {}
                foreach other [lrange $datas 1 end] {
                    if {![catch {liberty::specify_delays $other $related $pin $count} found]} {
                        lappend others [dict get $found delays]
                    }
                }
                set numbers {}
                set index 0
                foreach typical [dict get $delays delays] {
                    set text [format %.4f [expr {$typical * 1e9}]]
                    if {[llength $datas] > 1} {
                        set values [list $typical]
                        foreach other $others {
                            if {[lindex $other $index] ne ""} {
                                lappend values [lindex $other $index]
                            }
                        }
                        set text [format "%.4f:%s:%.4f" [expr {[tcl::mathfunc::min {*}$values] * 1e9}] $text \
                            [expr {[tcl::mathfunc::max {*}$values] * 1e9}]]
                    }
                    lappend numbers $text
                    incr index
                }
                set line "${indent}($related => $pin) = ([join $numbers {, }]);$rest"
            }
            lappend paths [list $related $pin]
        } elseif {[regexp {=>} $line]} {
            error "$source:$line_number: cannot read the specify path '$line'"
        } elseif {![llength $timing] && [regexp {^\s*specify\M} $line]} {
            error "$source:$line_number: a specify block for [dict get $data name], which has no timing arcs"
        }
        lappend lines $line
    }
    set arcs [lsort -unique [lmap group $timing {list [dict get $group related] [dict get $group pin]}]]
    if {[lsort -unique $paths] ne $arcs || [llength $paths] != [llength $arcs]} {
        error "$source: specify paths [join [lmap item $paths {join $item { => }}] {, }] for the timing arcs [join [lmap item $arcs {join $item { => }}] {, }]"
    }
    util::write_file $path [join $lines \n]
    return $path
}
