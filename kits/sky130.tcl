namespace eval kit {
    variable name sky130A
    variable cell_library sky130_fd_sc_hd
    variable supplies {VPWR VGND VPB VNB}
    variable pg_pins {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
    # the input transitions of the kit's templates, ns
    variable kit_slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    # the timed path (tcl/check_path.tcl): the kit buffer driving the bit-plate buffer
    variable path {
        verilog tests/cases/path_top.v top path_top
        cells {{u1 sky130_fd_sc_hd__buf_2 A X} {u2 accrue_bitcap_buf A Y}}
    }
    # the Yosys mapping (tcl/check_map.tcl): four bits of a SAR capacitor-DAC slice with its
    # sampling switch; abc leaves out multi-output and isolation cells, so they are kept
    # off its list
    variable map {
        verilog tests/cases/cdac_slice.v top cdac_slice techmap tests/cases/cdac_map.v
        bit_outputs bit_out buffer {accrue_bitcap_buf A Y}
        expected {accrue_bitcap_buf 4 accrue_sample_mim 1}
        dont_use {sky130_fd_sc_hd__fa* sky130_fd_sc_hd__ha* sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe_*}
        flop_dont_use {sky130_fd_sc_hd__lpflow_*}
        tie {sky130_fd_sc_hd__conb_1 HI sky130_fd_sc_hd__conb_1 LO}
    }

    # Model decks of the kit. Signoff and our Liberty use the combined deck, and the
    # documents' MIM figures were made with the ngspice tree.
    variable model_decks {
        combined {libs.tech combined sky130.lib.spice}
        ngspice {libs.tech ngspice sky130.lib.spice}
    }
}
dict set config::adapters sky130hd kit

proc kit::root {} {
    variable name
    return [util::kit_folder $name]
}

proc kit::model_lib {{deck combined}} {
    variable model_decks
    if {![dict exists $model_decks $deck]} {
        error "unknown model deck '$deck' (known: [join [dict keys $model_decks] {, }])"
    }
    set path [file join [root] {*}[dict get $model_decks $deck]]
    if {![file readable $path]} {
        error "missing kit file $path"
    }
    return $path
}

# A path inside the kit, from the kit's root (sky130A)
proc kit::relative {path} {
    set base [file normalize [root]]
    set path [file normalize $path]
    if {[string first $base/ $path] != 0} {
        return $path
    }
    return [string range $path [string length $base]+1 end]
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
proc kit::section_lines {section {deck combined}} {
    set lib [model_lib $deck]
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
proc kit::included_files {section {deck combined}} {
    variable included
    if {[info exists included($deck,$section)]} {
        return $included($deck,$section)
    }
    set lib [model_lib $deck]
    set body [kit::section_body $lib $section]
    set text [util::read_file $lib]
    regexp -indices -line "^\\.lib\\s+$section\\s*\$" $text start
    set first [expr {[llength [split [string range $text 0 [lindex $start 1]] \n]] - 1}]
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
    set included($deck,$section) $files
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
proc kit::model_lines {corner {deck combined}} {
    set section [section $corner]
    set lines {}
    set base [file normalize $::env(PDK_ROOT)]
    foreach path [included_files $section $deck] {
        set relative [string range $path [string length $base]+1 end]
        lappend lines "* kit [util::sha256_file $path] $relative"
    }
    lappend lines ".lib [model_lib $deck] $section"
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
    return [lindex [util::subckt [cell_spice] $cell] 0]
}

proc kit::subckt_line {cell} {
    return [lindex [util::subckt [cell_spice] $cell] 1]
}

proc kit::liberty {corner_name} {
    variable cell_library
    set path [file join [root] libs.ref $cell_library lib ${cell_library}__$corner_name.lib]
    if {![file readable $path]} {
        error "missing kit file $path"
    }
    return $path
}

# The kit corner whose Liberty gives a corner's header and kit cells. The kit ships no
# Liberty for the RC corners, whose transistors are tt at 25 C and 1.80 V, so they take
# tt_025C_1v80's.
proc kit::liberty_corner {corner} {
    set name [dict get $corner name]
    if {[dict get $corner res] eq "nominal" && [dict get $corner cap] eq "nominal"} {
        return $name
    }
    if {[dict get $corner process] ne "tt" || [dict get $corner vdd] != 1.8 || [dict get $corner temp] != 25} {
        error "corner $name: the kit ships no Liberty for it, and only an RC corner at tt, 25 C and 1.80 V takes tt_025C_1v80's"
    }
    return tt_025C_1v80
}

# The kit Liberty of a corner (tt_025C_1v80's for an RC corner)
proc kit::liberty_of {corner} {
    return [kit::liberty [kit::liberty_corner $corner]]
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
    return [util::lef_area [lef] $cell]
}

# A cell of ours over its driver's area. A MIM plate is placed over the driver, so the
# macro takes the larger of the two (the plate's side plus 0.14 um of met3 enclosure
# each way). A MOS plate is placed beside the driver and adds its gate grown by the
# gate margin.
proc kit::plate_area {description area} {
    if {![dict exists $description plate]} {
        return $area
    }
    set class [dict get $description plate class]
    set side [measure::plate_side [dict get $description name] $class]
    if {[dict get [caps::class $class] template] eq "cap_mos"} {
        return [expr {$area + ($side + $measure::gate_margin) ** 2}]
    }
    return [expr {max($area, ($side + 0.28) ** 2)}]
}

# MODEL CARDS
# A SPICE number with its scale suffix (-0.025u, 1.0u, 2meg) as a plain double
proc kit::spice_number {text context} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "$context: '$text' is not a number"
    }
    set suffix [string tolower $suffix]
    foreach {name factor} $scales {
        if {[string match $name* $suffix]} {
            return [expr {double($mantissa) * $factor}]
        }
    }
    if {$suffix ne ""} {
        error "$context: '$text' has an unknown scale suffix"
    }
    return [expr {double($mantissa)}]
}

# Statements of a model file with their continuation lines joined, each with its first line number
proc kit::statements {text {offset 0}} {
    set statements {}
    set line_number $offset
    foreach line [split $text \n] {
        incr line_number
        set line [string trim [regsub {(^|\s)(;|\$\s).*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $statements]} {
            lassign [lindex $statements end] first body
            lset statements end [list $first "$body [string range $line 1 end]"]
            continue
        }
        lappend statements [list $line_number $line]
    }
    return $statements
}

# The text of each file that a section loads. The library file itself contributes
# only its section, because it holds every other section's parameters too.
proc kit::section_texts {section deck} {
    set lib [model_lib $deck]
    set texts {}
    foreach path [included_files $section $deck] {
        if {$path eq $lib} {
            set whole [util::read_file $lib]
            regexp -indices -line "^\\.lib\\s+$section\\s*\$" $whole start
            set offset [expr {[llength [split [string range $whole 0 [lindex $start 1]] \n]] - 1}]
            lappend texts [list $path [section_body $lib $section] $offset]
        } else {
            lappend texts [list $path [util::read_file $path] 0]
        }
    }
    return $texts
}

# Global .param values of a section, by name (lower case): value, text, file and line.
# Parameters local to a subcircuit are skipped. A name set twice to different
# values is an error, because the reader could not say which one ngspice keeps.
proc kit::params {section names {deck combined}} {
    set wanted [lmap name $names {string tolower $name}]
    set helpers {corner_factor mc_pr_switch}
    set found [dict create]
    foreach entry [section_texts $section $deck] {
        lassign $entry path text line_number
        set lower [string tolower $text]
        set mentioned 0
        foreach key [concat $wanted $helpers] {
            if {[string first $key $lower] >= 0} {
                set mentioned 1
                break
            }
        }
        if {!$mentioned} {
            continue
        }
        set depth 0
        set in_param 0
        foreach line [split $text \n] {
            incr line_number
            set line [string trim [regsub {(^|\s)(;|\$\s).*$} $line ""]]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[regexp -nocase {^\.subckt\s} $line]} {
                incr depth
            } elseif {[regexp -nocase {^\.ends\M} $line]} {
                incr depth -1
            }
            if {[regexp -nocase {^\.param(?:\s+(.*))?$} $line -> assignments]} {
                set in_param 1
            } elseif {$in_param && [string index $line 0] eq "+"} {
                set assignments [string range $line 1 end]
            } else {
                set in_param 0
                continue
            }
            if {$depth > 0} {
                continue
            }
            foreach {- name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}(?:\s*\+\s*[^=]*[^=\s])?|'[^']*'|[^\s=]+)(?=\s+[A-Za-z_][A-Za-z0-9_]*\s*=|\s*$)} $assignments] {
                set key [string tolower $name]
                if {$key ni $wanted && $key ni $helpers} {
                    continue
                }
                set record [dict create text [string trim $value] file $path line $line_number]
                if {[dict exists $found $key] && [dict get $found $key text] ne [dict get $record text]} {
                    error "$path:$line_number: $name = [dict get $record text] differs from [dict get $found $key file]:[dict get $found $key line] ($name = [dict get $found $key text])"
                }
                if {![dict exists $found $key]} {
                    dict set found $key $record
                }
            }
        }
    }
    foreach key $wanted {
        if {![dict exists $found $key]} {
            error "[model_lib $deck]: section $section sets no parameter $key"
        }
    }
    set result [dict create]
    foreach key $wanted {
        set record [dict get $found $key]
        dict set record value [param_value [dict get $record text] $found "[dict get $record file]:[dict get $record line]: $key"]
        dict set result $key $record
    }
    return $result
}

# A plain number, or the combined library's {nominal+corner_factor*shift} with
# its Monte Carlo term, which vanishes while MC_PR_SWITCH is 0.
proc kit::param_value {text found context} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?[a-zA-Z]*}
    if {[regexp "^$number\$" $text]} {
        return [spice_number $text $context]
    }
    if {![regexp -nocase "^\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}(.*)\$" $text -> nominal shift rest]} {
        error "$context: cannot evaluate '$text'"
    }
    foreach name {corner_factor mc_pr_switch} {
        if {![dict exists $found $name]} {
            error "$context: '$text' needs $name, which the section does not set"
        }
        set $name [spice_number [dict get $found $name text] "$context: $name"]
    }
    set rest [string trim $rest]
    if {$rest ne "" && (![regexp -nocase {^\+\s*process_mc_factor\s*\*\s*mc_pr_switch\s*\*} $rest] || $mc_pr_switch != 0)} {
        error "$context: cannot evaluate '$text'"
    }
    return [expr {[spice_number $nominal $context] + $corner_factor * [spice_number $shift $context]}]
}

# The first .subckt of a device among a section's files: file, line and its statements
proc kit::model_subckt {section device {deck combined}} {
    set files [lmap entry [section_texts $section $deck] {lindex $entry 0}]
    return [find_subckt $device $files]
}

proc kit::find_subckt {device files} {
    foreach path $files {
        set text [util::read_file $path]
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$device\\s" $text]} {
            continue
        }
        set body {}
        set inside 0
        foreach statement [statements $text] {
            lassign $statement line_number line
            if {!$inside && [regexp -nocase "^\\.subckt\\s+$device\\s" $line]} {
                set inside 1
                set first $line_number
            }
            if {$inside} {
                lappend body $statement
                if {[regexp -nocase {^\.ends\M} $line]} {
                    return [dict create file $path line $first statements $body]
                }
            }
        }
        error "$path:$first: subcircuit $device has no .ends"
    }
    error "no .subckt $device in [llength $files] model files"
}

# MODEL BINS
# Bin cards of a MOS subcircuit: the .model cards named after the model of its
# M line, each with lmin, lmax, wmin and wmax in metres. ngspice takes a bin when
# lmin <= L < lmax and wmin <= W < wmax, after the instance scale.
proc kit::read_bins {device files} {
    set subckt [find_subckt $device $files]
    set path [dict get $subckt file]
    set model ""
    foreach statement [dict get $subckt statements] {
        if {[regexp -nocase {^m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+([A-Za-z_][A-Za-z0-9_]*)\s} [lindex $statement 1] -> model]} {
            break
        }
    }
    if {$model eq ""} {
        error "$path:[dict get $subckt line]: subcircuit $device has no transistor line"
    }
    set bins {}
    foreach statement [dict get $subckt statements] {
        lassign $statement line_number line
        if {![regexp -nocase "^\\.model\\s+($model\\.\\d+)\\s+\[np\]mos\\M(.*)\$" $line -> name card]} {
            continue
        }
        set bin [dict create name $name file $path line $line_number]
        foreach key {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$key\\s*=\\s*(\\S+)" $card -> value]} {
                error "$path:$line_number: bin $name has no $key"
            }
            dict set bin $key [spice_number $value "$path:$line_number: $key of $name"]
        }
        lappend bins $bin
    }
    if {[llength $bins] == 0} {
        error "$path:[dict get $subckt line]: subcircuit $device has no bin cards of $model"
    }
    return $bins
}

# The instance scale that '.option scale' sets, 1 where no file sets it
proc kit::read_scale {files} {
    set scales {}
    foreach path $files {
        foreach statement [statements [util::read_file $path]] {
            lassign $statement line_number line
            if {[regexp -nocase {^\.options?\M.*\mscale\s*=\s*(\S+)} $line -> value]} {
                lappend scales [spice_number $value "$path:$line_number: scale"]
            }
        }
    }
    set scales [lsort -unique -real $scales]
    if {[llength $scales] > 1} {
        error "the model files set more than one scale: [join $scales {, }]"
    }
    return [expr {[llength $scales] ? [lindex $scales 0] : 1.0}]
}

proc kit::device_bins {section device} {
    variable bins
    set key [model_lib],$section,$device
    if {![info exists bins($key)]} {
        set files [included_files $section]
        set bins($key) [dict create scale [read_scale $files] bins [read_bins $device $files]]
    }
    return $bins($key)
}

# MIM CARDS
# Parameter names of a MIM card: its area density, its perimeter density ("" where the
# card has none) and the terms that bias its drawn width, each read from the card's text.
proc kit::mim_card {section device {deck combined}} {
    set subckt [model_subckt $section $device $deck]
    set where "[dict get $subckt file]:[dict get $subckt line]"
    set text [join [lmap statement [dict get $subckt statements] {lindex $statement 1}] \n]
    set name {([A-Za-z_][A-Za-z0-9_]*)}
    if {![regexp -nocase "\\mcarea\\s*=\\s*\['\{\]?\\s*$name\\s*\\*" $text -> area]} {
        error "$where: no area term in the card of $device"
    }
    set perimeter ""
    regexp -nocase "\\mcperim\\s*=\\s*\['\{\]?\\s*$name\\s*\\*" $text -> perimeter
    if {![regexp -nocase {\mwc\s*=\s*['\{]?\s*w\s*([^'\}\n]*)} $text -> width]} {
        error "$where: no width term in the card of $device"
    }
    set bias [lmap {- term} [regexp -all -inline -nocase "$name\\s*\\*\\s*1e6" $width] {string tolower $term}]
    return [dict create file [dict get $subckt file] line [dict get $subckt line] \
        area [string tolower $area] perimeter [string tolower $perimeter] bias $bias]
}
