namespace eval sky130 {
    variable name sky130A
    variable limits_kit sky130hd
    variable cell_library sky130_fd_sc_hd
    variable supplies {VPWR VGND VPB VNB}
    # the decks' rails are this kit's own supply ports
    variable rails {VPWR VPWR VGND VGND VPB VPB VNB VNB}
    variable pg_pins {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
    variable startup {{set ngbehavior=hsa} {set ng_nomodcheck} {set num_threads=1}}
    # what bin/accrue builds on this kit's corners
    variable commands {caps char lib verilog check report bench}
    variable checks {corners caps energy path disable power map}
    # the input transitions of the kit's templates, ns
    variable kit_slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    # the cell of bin/accrue report step, and the bit buffer of the bench and the top-plate case
    variable step_cell sky130_fd_sc_hd__buf_2
    variable bit_cell accrue_bitcap_buf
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

    # THE CAPACITOR STAGE (tcl/caps.tcl, tcl/cv.tcl)
    # The plates are sized and drawn at tt alone, as a layout would be.
    variable sizing_corner tt_025C_1v80
    variable report caps.md
    variable side_digits 10   ;# significant digits of a drawn side
    variable temperatures {}
    variable models_note {The ladders, fits, sized plates and playback use the combined sky130 models (`libs.tech/combined/sky130.lib.spice`), which signoff and our Liberty use, and the MIM ladders are run again on `libs.tech/ngspice/sky130.lib.spice` for the documents' figures.}

    # Sides are in um. The MIM limit is the top of its ladder, so a sized plate never
    # extrapolates the fit; MOS sides are held to the kit's model bins instead. The MOS
    # three-plate solve uses 10, 15 and 20 um, the plates that share the bin of the
    # 1.5 pF gates (L from 8 um). The MIM cells take w and l in um.
    variable classes {
        cap_mim_m3_1 {
            kind mim
            device sky130_fd_pr__cap_mim_m3_1
            pins {@ 0}
            size {w='side' l='side'}
            driven {top plate (c0)}
            other {bottom plate (c1)}
            bias 0
            max_side 30
            bins none
            card mim
            ladder {1 2 5 10 20 30}
            three_plate {1 10 20}
            unseen {3 7.5 25}
        }
        cap_mim_m3_2 {
            kind mim
            device sky130_fd_pr__cap_mim_m3_2
            pins {@ 0}
            size {w='side' l='side'}
            driven {top plate (c0)}
            other {bottom plate (c1)}
            bias 0
            max_side 30
            bins none
            card mim
            ladder {1 2 5 10 20 30}
            three_plate {1 10 20}
            unseen {3 7.5 25}
        }
        nfet_gate {
            kind mos
            device sky130_fd_pr__nfet_01v8
            pins {0 @ 0 0}
            size {w='side' l='side'}
            driven gate
            other {source, drain and body}
            bias 1.8
            bins binned
            short nfet_01v8
            oxide {device msky130_fd_pr__nfet_01v8 thickness toxe permittivity epsrox}
            cv {0 1.8}
            cv_unseen {0.05 0.35 0.45 0.55 0.65 0.95 1.45 1.75}
            ladder {1 2 5 10 15 20}
            three_plate {10 15 20}
            unseen {3 7.5 17}
        }
        pfet_gate {
            kind mos
            device sky130_fd_pr__pfet_01v8
            pins {0 @ 0 0}
            size {w='side' l='side'}
            driven gate
            other {source, drain and n-well}
            bias 0.9
            bins binned
            short pfet_01v8
            oxide {device msky130_fd_pr__pfet_01v8 thickness toxe permittivity epsrox}
            cv {0 1.8}
            cv_unseen {0.05 0.35 0.45 0.55 0.65 0.95 1.45 1.75}
            ladder {1 2 5 10 15 20}
            three_plate {10 15 20}
            unseen {3 7.5 17}
        }
    }

    variable stage_classes {cap_mim_m3_1 cap_mim_m3_2 nfet_gate pfet_gate}
    variable classes_note {The MOS three-plate solve uses 10, 15 and 20 µm because these plates share one model bin (L from 8 to 20.2 µm), the bin of the 1.5 pF gates. The MIM solve uses 1, 10 and 20 µm, the plates of "Lab 02: How big is a picofarad?", Part 2.}
    variable corners_note {In the combined models the ss and ff sections carry nominal resistors and capacitors, and the MIM card has no temperature term, so the MIM plates keep their value at every process and temperature corner.}

    # Plates that no cell description asks for yet, sized and simulated again (fF)
    variable design_plates {
        {cell cap_mim_m3_2 class cap_mim_m3_2 target 1500 use {sizing check}}
        {cell nfet_gate class nfet_gate target 1500 use {sizing check at 1.8 V}}
    }

    # The hold-plate rows of "Holdcap: a filter capacitor whose value follows the signal
    # voltage (design exercise)", What the Grader Measures. Only the MIM plate is judged.
    # The exercise's Example 3 is drawn at its own side.
    variable hold {
        target 1500 bias 0.9 low 0.3 high 1.5 tolerance 0.03 variation 0.01
        source {"Holdcap: a filter capacitor whose value follows the signal voltage (design exercise)", What the Grader Measures}
        plates {
            mim {class cap_mim_m3_1 judged 1 title {MIM, sized}}
            pfet {class pfet_gate judged 0 title {pfet_01v8 gate, sized}}
            example {class pfet_gate judged 0 side 13.8 title {pfet_01v8 gate, exercise's Example 3}}
        }
    }

    # THE DOCUMENTS' FIGURES
    # MIM: "Capacitors on a chip", The MIM arithmetic, and "Lab 02: How big is a picofarad?",
    # Parts 1 and 2, made on the ngspice tree at tt
    variable documents {
        camimc {2.00 %.2f}
        cpmimc {0.19 %.2f}
        m3_dw {-0.025 %.3f}
        ladder {1 2.642250 2 9.302250 5 53.28225 10 206.5822 20 813.1822 30 1819.782}
        fit {area 2.000000 edge 0.659991 const -0.017742}
        bias 0.025002
        predicted_const -0.017751
    }
    variable printed_digits 7   ;# significant digits of ngspice's default print
    variable documents_deck ngspice
    # MOS: the same 10 um nfet_01v8 and the exercise's Example 3, whose runs were made at 27 C
    variable document_temp 27   ;# C, ngspice's default and the exercise grader's
    variable cv_documents {
        nfet_0v {value 220.7182 unit fF source {"Capacitors on a chip", MOS capacitance and gate voltage}}
        nfet_1v8 {value 787.6883 unit fF source {"Lab 02: How big is a picofarad?", Part 5}}
        toxe {value 4.148 unit nm source {"Capacitors on a chip", MOS capacitance and gate voltage}}
        cox {value 8.3247 unit fF/um2 source {"Capacitors on a chip", MOS capacitance and gate voltage}}
        cox_area {value 832.46 unit fF source {"Capacitors on a chip", MOS capacitance and gate voltage}}
        share {value 94.6 unit % source {"Capacitors on a chip", MOS capacitance and gate voltage}}
        example_c {value 1516 unit fF source {"Holdcap: a filter capacitor whose value follows the signal voltage (design exercise)", Example 3}}
        example_variation {value 18.52 unit % source {"Holdcap: a filter capacitor whose value follows the signal voltage (design exercise)", Example 3}}
    }
}
dict set config::adapters $sky130::limits_kit sky130

proc sky130::root {} {
    variable name
    return [util::kit_folder $name]
}

proc sky130::model_lib {{deck combined}} {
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
proc sky130::relative {path} {
    return [util::relative [sky130::root] $path]
}

# Signoff loads the same section for each corner: the process sections carry
# nominal resistors and capacitors, and only hh, ll, hl and lh vary them (with tt devices).
proc sky130::section {corner} {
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
proc sky130::section_lines {section {deck combined}} {
    set lib [model_lib $deck]
    set body [sky130::section_body $lib $section]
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

proc sky130::section_body {lib section} {
    set text [util::read_file $lib]
    if {![regexp -indices -line "^\\.lib\\s+$section\\s*\$" $text start]
        || ![regexp -indices -line "^\\.endl\\s+$section\\s*\$" $text end]} {
        error "$lib has no section '$section'"
    }
    return [string range $text [lindex $start 1]+1 [lindex $end 0]-1]
}

# Every file that the section pulls in, through nested includes, in a fixed order.
proc sky130::included_files {section {deck combined}} {
    variable included
    if {[info exists included($deck,$section)]} {
        return $included($deck,$section)
    }
    set lib [model_lib $deck]
    set body [sky130::section_body $lib $section]
    set text [util::read_file $lib]
    regexp -indices -line "^\\.lib\\s+$section\\s*\$" $text start
    set first [expr {[llength [split [string range $text 0 [lindex $start 1]] \n]] - 1}]
    set files [list $lib]
    set pending [sky130::includes_of $body [file dirname $lib] $lib $first]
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
        lappend pending {*}[sky130::includes_of [util::read_file $path] [file dirname $path] $path 0]
    }
    set included($deck,$section) $files
    return $files
}

# Included paths with the file and line that name them: .include lines first, then .lib lines.
proc sky130::includes_of {text folder source offset} {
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
proc sky130::model_lines {corner {deck combined}} {
    set section [section $corner]
    set lines {}
    set base [file normalize [util::pdk_root]]
    foreach path [included_files $section $deck] {
        set relative [string range $path [string length $base]+1 end]
        lappend lines "* kit [util::sha256_file $path] $relative"
    }
    lappend lines ".lib [model_lib $deck] $section"
    return $lines
}

proc sky130::cell_spice {} {
    variable cell_library
    set path [file join [root] libs.ref $cell_library spice $cell_library.spice]
    if {![file readable $path]} {
        error "missing kit file $path"
    }
    return $path
}

proc sky130::subckt {cell} {
    return [lindex [util::subckt [cell_spice] $cell] 0]
}

proc sky130::subckt_line {cell} {
    return [lindex [util::subckt [cell_spice] $cell] 1]
}

proc sky130::liberty {corner_name} {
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
proc sky130::liberty_corner {corner} {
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
proc sky130::liberty_of {corner} {
    return [sky130::liberty [sky130::liberty_corner $corner]]
}

proc sky130::lef {} {
    variable cell_library
    set path [file join [root] libs.ref $cell_library lef $cell_library.lef]
    if {![file readable $path]} {
        error "missing kit file $path"
    }
    return $path
}

# Area of a kit cell from its LEF SIZE statement, in square micrometres.
proc sky130::cell_area {cell} {
    return [util::lef_area [lef] $cell]
}

# A cell of ours over its driver's area. A MIM plate is placed over the driver, so the
# macro takes the larger of the two (the plate's side plus 0.14 um of met3 enclosure
# each way). A MOS plate is placed beside the driver and adds its gate grown by the
# gate margin.
proc sky130::plate_area {description area} {
    if {![dict exists $description plate]} {
        return $area
    }
    set class [dict get $description plate class]
    set side [measure::plate_side [dict get $description name] $class]
    if {[dict get [caps::class $class] kind] eq "mos"} {
        return [expr {$area + ($side + $measure::gate_margin) ** 2}]
    }
    return [expr {max($area, ($side + 0.28) ** 2)}]
}

# MODEL CARDS
# A SPICE number with its scale suffix (-0.025u, 1.0u, 2meg) as a plain double
proc sky130::spice_number {text context} {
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
proc sky130::statements {text {offset 0}} {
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
proc sky130::section_texts {section deck} {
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
proc sky130::params {section names {deck combined}} {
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
proc sky130::param_value {text found context} {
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
proc sky130::model_subckt {section device {deck combined}} {
    set files [lmap entry [section_texts $section $deck] {lindex $entry 0}]
    return [find_subckt $device $files]
}

proc sky130::find_subckt {device files} {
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
proc sky130::read_bins {device files} {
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
proc sky130::read_scale {files} {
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

proc sky130::device_bins {section device} {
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
proc sky130::mim_card {section device {deck combined}} {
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

# The start-up lines of every session on this kit
proc sky130::spiceinit {} {
    variable startup
    return $startup
}

proc sky130::section_label {corner} {
    return [sky130::section $corner]
}

# The model bins of a binned device at a corner's section
proc sky130::bins_of {corner device} {
    return [sky130::device_bins [sky130::section $corner] $device]
}

# THE LIBERTY HEADER
# The header of a corner whose Liberty the kit does not ship is another corner's, under
# the corner's own operating-condition name.
proc sky130::header {corner} {
    variable supplies
    set name [dict get $corner name]
    set source [sky130::liberty_corner $corner]
    set header [liberty::header_of [sky130::liberty $source] $supplies]
    if {$source ne $name} {
        set conditions [dict get $header operating_conditions]
        set default [dict get $header default_operating_conditions]
        dict set header operating_conditions [dict create $name [dict get $conditions $default]]
        dict set header default_operating_conditions $name
        dict set header library $name
    }
    return $header
}

# THE MIM CARD
# The card that a MIM class loads from a model deck, as the stage reads every card: its
# terms in the drawn side s (fF, s in um), with the densities (fF/um^2 and fF/um) and the
# width shift (um, the card computes with s + shift) that give them.
# C = area*(s + shift)^2 + 4*perimeter*(s + shift).
proc sky130::card {class corner {models combined}} {
    set entry [caps::class $class]
    if {![dict exists $entry card]} {
        error "$class has no card"
    }
    set section [sky130::section $corner]
    set card [sky130::mim_card $section [dict get $entry device] $models]
    set names [concat [dict get $card area] [dict get $card perimeter] [dict get $card bias]]
    set params [sky130::params $section [lsearch -all -inline -not $names ""] $models]
    set shift 0.0
    foreach name [dict get $card bias] {
        set shift [expr {$shift + [dict get $params $name value] * 1e6}]
    }
    set perimeter_name [dict get $card perimeter]
    set area [expr {[dict get $params [dict get $card area] value] * 1e15}]
    set perimeter [expr {$perimeter_name eq "" ? 0.0 : [dict get $params $perimeter_name value] * 1e15}]
    set width "s [expr {$shift < 0 ? "\u2212" : "+"}] [util::fmt [expr {abs($shift)}]]"
    set formula "[util::fmt $area]\u00b7($width)\u00b2"
    if {$perimeter != 0} {
        append formula " + 4\u00b7[util::fmt $perimeter]\u00b7($width)"
    }
    return [dict create file [sky130::relative [dict get $card file]] line [dict get $card line] \
        area_name [dict get $card area] area $area \
        perimeter_name $perimeter_name perimeter $perimeter \
        bias_names [dict get $card bias] shift $shift \
        edge [expr {2.0 * $area * $shift + 4.0 * $perimeter}] \
        const [expr {$area * $shift * $shift + 4.0 * $perimeter * $shift}] \
        formula $formula source "`[sky130::relative [dict get $card file]]`, line [dict get $card line]" \
        params [dict map {name record} $params {
            dict create value [dict get $record value] text [dict get $record text] \
                file [sky130::relative [dict get $record file]] line [dict get $record line]
        }]]
}

# THE DOCUMENTS' FIGURES
# The stage runs these decks at the sizing corner beside its own: each MIM ladder on the
# documents' model deck, and the nfet C-V and the exercise's Example 3 at the documents'
# temperature.
proc sky130::stage_decks {corner} {
    variable documents_deck
    variable document_temp
    set decks [dict create]
    foreach class [caps::class_names $corner] {
        if {![caps::has_card $class]} {
            continue
        }
        set deck [caps::deck $class $corner [dict get [caps::class $class] ladder] ladder $documents_deck]
        # The kit's ngspice tree defines its 16 V and 20 V FETs with m= on the .subckt
        # line, and ngspice in hsa mode warns once per load. Only that line is let through.
        dict lappend deck allowed {Warning: m=xx on \.subckt line will override multiplier m hierarchy!}
        dict set decks ladder/$class $deck
    }
    set warm [dict replace $corner temp $document_temp]
    set kind "at [util::fmt $document_temp] C"
    dict set decks warm_cv [cv::cv_deck nfet_gate $warm "C-V $kind"]
    dict set decks warm_example [cv::hold_deck example pfet_gate [dict get [cv::hold_setting $corner plates] example side] $warm $kind]
    return $decks
}

# A value as ngspice prints it by default (seven significant digits, in farads)
proc sky130::printed {value} {
    variable printed_digits
    return [expr {[format %.*e [expr {$printed_digits - 1}] [expr {$value * 1e-15}]] * 1e15}]
}

# Card values on both trees, the 30 um plate from the card's formula and by simulation, the
# three-plate fit at the documents' printed precision and the width bias. decks: model deck
# -> class -> {ladder fit}.
proc sky130::documents {corner decks} {
    set section [sky130::section $corner]
    set result [dict create params {} decks {}]
    foreach models [dict keys $decks] {
        dict set result params $models [dict map {name record} [sky130::params $section {camimc cpmimc m3_dw} $models] {
            dict create value [dict get $record value] text [dict get $record text] \
                file [sky130::relative [dict get $record file]] line [dict get $record line]
        }]
        set cpmimc [expr {[dict get $result params $models cpmimc value] * 1e15}]
        set width [expr {30 + [dict get $result params $models m3_dw value] * 1e6}]
        set camimc [expr {[dict get $result params $models camimc value] * 1e15}]
        dict set result arithmetic_30 $models [expr {$camimc * $width * $width + 4.0 * $cpmimc * $width}]
        dict for {class data} [dict get $decks $models] {
            set card [sky130::card $class $corner $models]
            set ladder [dict get $data ladder]
            set three [dict get [caps::class $class] three_plate]
            set printed [caps::fit $three [lmap side $three {sky130::printed [dict get $ladder $side c]}]]
            set bias [caps::card_bias $printed $cpmimc]
            dict set result decks $models $class [dict create \
                ladder $ladder \
                card $card \
                hand_30 [caps::card_value $card 30] \
                simulated_30 [dict get $ladder 30 c] \
                printed_fit $printed \
                printed_bias $bias \
                predicted_const [expr {[dict get $printed area] * $bias * $bias - 4.0 * $cpmimc * $bias}] \
                width_bias [sky130::width_bias [dict get $data fit] $card $cpmimc]]
        }
    }
    return $result
}

proc sky130::width_bias {fit card cpmimc} {
    set record [dict create card [caps::card_bias $fit [dict get $card perimeter]] \
        cpmimc [caps::card_bias $fit $cpmimc] card_shift [expr {-[dict get $card shift]}]]
    return [dict merge $record [dict create fit [caps::fit_bias $fit]]]
}

# The documents' sections of the report: the MIM figures on both model decks, and the
# nfet C-V and Example 3 at the corner's temperature and at the documents'
proc sky130::report_sections {result cv_result} {
    set corner [config::corner [dict get $result corner]]
    set decks [dict create combined [dict create]]
    dict for {class data} [dict get $result classes] {
        if {[caps::has_card $class]} {
            dict set decks combined $class [dict create ladder [dict get $data ladder] fit [dict get $data fit]]
        }
    }
    dict for {key output} [dict get $result extra] {
        if {![regexp {^ladder/(.+)$} $key -> class]} {
            continue
        }
        set sides [dict get [caps::class $class] ladder]
        set ladder [caps::plates_from $class $sides $output]
        dict set decks $sky130::documents_deck $class [dict create ladder $ladder \
            fit [caps::fit $sides [lmap side $sides {dict get $ladder $side c}]]]
    }
    set documents [sky130::documents $corner $decks]
    set lines [sky130::bias_lines $documents]
    lappend lines {*}[sky130::document_lines $documents]
    lappend lines {*}[sky130::mos_lines $result $cv_result]
    return $lines
}

proc sky130::bias_lines {documents} {
    set lines [list "## Width bias on both model decks" "" \
        "The edge term of a MIM fit gives the width d that the card takes off the drawn side s (the card computes with s \u2212 d), d = (4\u00b7cp \u2212 edge)/(2\u00b7area), with cp the perimeter density of the card that the device loads. This is the reported figure, and the documents read the edge term with cpmimc instead. The second estimate uses the fit alone: area\u00b7d\u00b2 + edge\u00b7d + const = 0. Where its discriminant lies within $caps::spread_factor standard deviations of zero (propagated from the fit's covariance), the double root \u2212edge/(2\u00b7area) is given." "" \
        "| deck | class | cp of the card | d from cp (nm) | d from cpmimc (nm) | discriminant | spread | d from the fit alone (nm) | card's own bias (nm) |" \
        "|---|---|---|---:|---:|---:|---:|---:|---:|"]
    dict for {models classes} [dict get $documents decks] {
        dict for {class data} $classes {
            set card [dict get $data card]
            set bias [dict get $data width_bias]
            set fit [dict get $bias fit]
            set cp [expr {[dict get $card perimeter_name] eq "" ? "none (0)" : "[dict get $card perimeter_name] = [util::fmt [dict get $card perimeter]] fF/\u00b5m"}]
            switch -- [dict get $fit status] {
                double { set alone [format "%.3f (double root)" [expr {1000 * [dict get $fit d]}]] }
                distinct { set alone [format "%.3f" [expr {1000 * [dict get $fit d]}]] }
                default { set alone "no real root" }
            }
            lappend lines [format "| %s | %s | %s | %.3f | %.3f | %.3e | %.1e | %s | %.3f (%s) |" $models $class $cp \
                [expr {1000 * [dict get $bias card]}] [expr {1000 * [dict get $bias cpmimc]}] \
                [dict get $fit discriminant] [dict get $fit spread] $alone \
                [expr {1000 * [dict get $bias card_shift]}] [join [dict get $card bias_names] { + }]]
        }
    }
    lappend lines "" \
        "A positive d narrows the plate. The combined card has no perimeter term and widens the side by sw_cap_mim_dw (0.15 \u00b5m), so its edge term is 4\u00b7area\u00b70.15 \u00b5m with nothing of cpmimc in it. Read with cpmimc as the documents read it, that edge term gives a bias that no parameter of the combined card holds. The m3_2 card of the ngspice tree takes its perimeter density from cpmimc too, and its width bias from m4_dw and tol_m4." ""
    return $lines
}

proc sky130::document_lines {result} {
    variable documents
    set micro \u00b5
    set models_list [dict keys [dict get $result decks]]
    set lines [list "## The documents' MIM figures" "" \
        "\"Capacitors on a chip\" (The MIM arithmetic) and \"Lab 02: How big is a picofarad?\" (Parts 1 and 2) print MIM figures made with `libs.tech/ngspice/sky130.lib.spice`, section tt. They are recomputed here on that deck and on the combined deck, which signoff and our Liberty use." "" \
        "### Card values" "" \
        "| parameter | documents | [join [lmap models $models_list {set models}] { | }] |" \
        "|---|---:|[join [lmap models $models_list {set - ---:}] |]|"]
    foreach name {camimc cpmimc m3_dw} unit [list "fF/${micro}m\u00b2" "fF/${micro}m" "${micro}m"] factor {1e15 1e15 1e6} {
        lassign [dict get $documents $name] expected format
        set cells {}
        foreach models $models_list {
            set record [dict get $result params $models $name]
            lappend cells "[format $format [expr {[dict get $record value] * $factor}]] (`[dict get $record file]`, line [dict get $record line])"
        }
        lappend lines "| $name ($unit) | $expected | [join $cells { | }] |"
    }
    lappend lines "" "The documents' values come from \"Capacitors on a chip\", The MIM arithmetic. Both trees hold the same three values." "" \
        "### Cards the MIM devices load" "" \
        "| deck | class | card | C of a square of side s (fF) |" "|---|---|---|---|"
    dict for {models classes} [dict get $result decks] {
        dict for {class data} $classes {
            set card [dict get $data card]
            set names "[dict get $card area_name][expr {[dict get $card perimeter_name] eq "" ? "" : ", [dict get $card perimeter_name]"}], [join [dict get $card bias_names] {, }]"
            lappend lines "| $models | $class | `[dict get $card file]`, line [dict get $card line] ($names) | [dict get $card formula] |"
        }
    }

    set first [lindex [dict keys [dict get $result decks [lindex $models_list 0]]] 0]
    lappend lines "" "### MIM ladder on both decks" "" \
        "| side (${micro}m) | documents (fF) | [join [lmap models $models_list {format "%s (fF)" $models}] { | }] | [join [lmap models $models_list {format "%s at 7 digits" $models}] { | }] |" \
        "|---:|---:|[join [lmap models $models_list {set - ---:}] |]|[join [lmap models $models_list {set - ---}] |]|"
    dict for {side expected} [dict get $documents ladder] {
        set values [lmap models $models_list {format %.6f [dict get $result decks $models $first ladder $side c]}]
        set matches [lmap models $models_list {
            set printed [sky130::printed [dict get $result decks $models $first ladder $side c]]
            expr {abs($printed - $expected) <= 1e-9 * $expected ? "matches" : "differs"}
        }]
        lappend lines "| $side | $expected | [join $values { | }] | [join $matches { | }] |"
    }
    lappend lines "" "The documents' ladder is block A of \"Lab 02: How big is a picofarad?\", Part 1 (1 to 20 ${micro}m), and the 30 ${micro}m plate of \"Capacitors on a chip\", The MIM arithmetic. Each of our values is rounded to seven significant digits, as ngspice prints by default, before it is compared." ""
    lappend lines "### Figures" "" \
        "| figure | documents | [join [lmap models $models_list {format "%s, %s" $models $first}] { | }] |" \
        "|---|---:|[join [lmap models $models_list {set - ---:}] |]|"
    set rows {}
    lappend rows [list "30 \u00d7 30 ${micro}m plate by the documents' arithmetic from camimc, cpmimc and m3_dw (fF)" [format %.3f [dict get $documents ladder 30]] {} %.3f]
    lappend rows [list "30 \u00d7 30 ${micro}m plate from the card's formula (fF)" [format %.3f [dict get $documents ladder 30]] hand_30 %.3f]
    lappend rows [list "30 \u00d7 30 ${micro}m plate simulated (fF)" [format %.3f [dict get $documents ladder 30]] simulated_30 %.3f]
    foreach term {area edge const} {
        lappend rows [list "three-term fit, $term (1, 10 and 20 ${micro}m at 7 digits)" [format %.6f [dict get $documents fit $term]] [list printed_fit $term] %.6f]
    }
    lappend rows [list "etch bias from the edge term with cpmimc (nm)" [format %.2f [expr {1000 * [dict get $documents bias]}]] printed_bias %.2f 1000]
    lappend rows [list "constant term that the bias predicts (fF)" [format %.6f [dict get $documents predicted_const]] predicted_const %.6f]
    foreach row $rows {
        lassign $row label expected key format scale
        if {$scale eq ""} {
            set scale 1
        }
        set cells [lmap models $models_list {
            if {$key eq ""} {
                format $format [dict get $result arithmetic_30 $models]
            } else {
                format $format [expr {$scale * [dict get $result decks $models $first {*}$key]}]
            }
        }]
        lappend lines "| $label | $expected | [join $cells { | }] |"
    }
    lappend lines "" "The 30 ${micro}m plate is printed in \"Capacitors on a chip\", The MIM arithmetic, and the fit, the etch bias and the predicted constant in \"Lab 02: How big is a picofarad?\", Part 2. The documents' fit is the three-plate solve through values printed at seven significant digits, so the same rounding is applied here." ""
    lappend lines {*}[sky130::reproduction_lines $result]
    return $lines
}

# Plain words for each figure that does or does not reproduce, on the first MIM class
proc sky130::reproduction_lines {result} {
    variable documents
    set lines {}
    dict for {models classes} [dict get $result decks] {
        set data [lindex [dict values $classes] 0]
        set fit [dict get $data printed_fit]
        set plate_matches [expr {[format %.3f [dict get $data simulated_30]] eq [format %.3f [dict get $documents ladder 30]]}]
        set fit_matches 1
        foreach term {area edge const} {
            if {[format %.6f [dict get $fit $term]] ne [format %.6f [dict get $documents fit $term]]} {
                set fit_matches 0
            }
        }
        if {$plate_matches && $fit_matches} {
            lappend lines "- On the $models deck the 30 \u00b5m plate and the three-term fit reproduce the documents' figures to every printed digit."
        } else {
            lappend lines [format "- On the %s deck the documents' figures do not reproduce. The 30 \u00b5m plate is %.3f fF against %.3f fF, the three-term fit is %.6f, %.6f, %.6f against %.6f, %.6f, %.6f, and the edge term read with cpmimc gives %.2f nm of etch bias against %.2f nm." \
                $models [dict get $data simulated_30] [dict get $documents ladder 30] \
                [dict get $fit area] [dict get $fit edge] [dict get $fit const] \
                [dict get $documents fit area] [dict get $documents fit edge] [dict get $documents fit const] \
                [expr {1000 * [dict get $data printed_bias]}] [expr {1000 * [dict get $documents bias]}]]
        }
    }
    lappend lines ""
    return $lines
}

# A documents' figure counts as reproduced within one unit of its last printed digit.
proc sky130::within_last_digit {value printed} {
    set text [util::fmt $printed]
    set decimals [expr {[string first . $text] < 0 ? 0 : [string length $text] - [string first . $text] - 1}]
    return [expr {abs($value - $printed) <= 10.0 ** -$decimals * (1 + 1e-9)}]
}

proc sky130::document_figures {curve} {
    set oxide [cv::oxide $curve]
    return [dict create nfet_0v [lindex [dict get $curve c] 0] nfet_1v8 [dict get $oxide top] \
        toxe [expr {[dict get $curve thickness] * 1e9}] cox [dict get $oxide cox] \
        cox_area [dict get $oxide cox_area] share [expr {100 * [dict get $oxide share]}]]
}

# The nfet C-V and the exercise's Example 3 against the documents, at the corner's
# temperature and at the documents' own
proc sky130::mos_lines {result cv_result} {
    variable cv_documents
    set micro \u00b5
    set temp [util::fmt [dict get $cv_result temp]]
    set warm_temp [util::fmt $sky130::document_temp]
    set nfet [dict get $cv_result curves nfet_gate]
    set warm_nfet [cv::curve nfet_gate [dict get $result extra warm_cv]]
    set corner [config::corner [dict get $result corner]]
    set lines [list "## The documents' MOS figures" "" \
        "The documents ran the same [dict get $nfet side] \u00d7 [dict get $nfet side] ${micro}m nfet_01v8 on their own bench and do not state its temperature." \
        "We repeat the nfet C-V at $warm_temp \u00b0C, ngspice's default, beside the corner's $temp \u00b0C, and compare both with the documents' figures." "" \
        "| figure | ours at $temp \u00b0C | ours at $warm_temp \u00b0C | documents | difference at $temp \u00b0C | difference at $warm_temp \u00b0C | source |" \
        "|---|---:|---:|---:|---:|---:|---|"]
    set ours [sky130::document_figures $nfet]
    set warm_ours [sky130::document_figures $warm_nfet]
    set names {nfet_0v "C at 0 V" nfet_1v8 "C at 1.8 V" toxe toxe cox Cox cox_area "Cox\u00b7A" share "plateau share"}
    dict for {key label} $names {
        set document [dict get $cv_documents $key]
        set unit [string map [list um2 ${micro}m\u00b2] [dict get $document unit]]
        set reference [dict get $document value]
        set differences {}
        foreach value [list [dict get $ours $key] [dict get $warm_ours $key]] {
            if {$unit eq "%"} {
                lappend differences [format "%+.2f points" [expr {$value - $reference}]]
            } else {
                lappend differences [format "%+.3f %%" [expr {100.0 * ($value / $reference - 1)}]]
            }
        }
        lappend lines [format "| %s | %.4f %s | %.4f %s | %s %s | %s | %s | %s |" $label [dict get $ours $key] $unit \
            [dict get $warm_ours $key] $unit [util::fmt $reference] $unit {*}$differences [dict get $document source]]
    }
    if {[sky130::within_last_digit [dict get $warm_ours nfet_0v] [dict get $cv_documents nfet_0v value]]
        && [sky130::within_last_digit [dict get $warm_ours nfet_1v8] [dict get $cv_documents nfet_1v8 value]]} {
        lappend lines "" "At $warm_temp \u00b0C both capacitances agree with the documents' figures within one unit of their last printed digit, so the differences at $temp \u00b0C come from the temperature."
    } else {
        lappend lines "" "The documents' capacitances do not reproduce within one unit of their last printed digit at either temperature."
    }
    lappend lines ""

    # Example 3
    set rows [dict get $cv_result rows]
    set example_plate [dict get $cv_result hold example]
    set example [cv::hold_figures $example_plate $rows]
    set warm_plate [cv::hold_plate example pfet_gate [dict get $example_plate side] 0 $corner [dict get $result extra warm_example]]
    set warm_example [cv::hold_figures $warm_plate $rows]
    set example_c [dict get $cv_documents example_c value]
    set example_variation [dict get $cv_documents example_variation value]
    lappend lines \
        "The exercise's grader ran tt at 27 \u00b0C on ngspice 42, and our corner is [dict get $cv_result corner] at $temp \u00b0C on [dict get $cv_result simulator]." \
        "Example 3 is therefore run at both temperatures, and only the corner's run stands in the hold-plate table." "" \
        "| Example 3, W = L = [util::fmt [dict get $example_plate side]] ${micro}m | ours at $temp \u00b0C | ours at $warm_temp \u00b0C | exercise (tt, 27 \u00b0C) | difference at $temp \u00b0C | difference at $warm_temp \u00b0C |" \
        "|---|---:|---:|---:|---:|---:|" \
        [format "| C at 0.9 V | %.2f fF | %.2f fF | %s fF | %+.3f %% | %+.3f %% |" [dict get $example reference] \
            [dict get $warm_example reference] [util::fmt $example_c] \
            [expr {100.0 * ([dict get $example reference] / $example_c - 1)}] \
            [expr {100.0 * ([dict get $warm_example reference] / $example_c - 1)}]] \
        [format "| variation 0.3 to 1.5 V | %.2f %% | %.2f %% | %s %% | %+.2f points | %+.2f points |" \
            [expr {100 * [dict get $example variation]}] [expr {100 * [dict get $warm_example variation]}] \
            [util::fmt $example_variation] [expr {100 * [dict get $example variation] - $example_variation}] \
            [expr {100 * [dict get $warm_example variation] - $example_variation}]] ""
    if {[sky130::within_last_digit [dict get $warm_example reference] $example_c]
        && [sky130::within_last_digit [expr {100 * [dict get $warm_example variation]}] $example_variation]} {
        lappend lines "At $warm_temp \u00b0C both Example 3 figures agree with the exercise's within one unit of their last printed digit." ""
    } else {
        lappend lines "The Example 3 figures do not reproduce within one unit of the exercise's last printed digit at either temperature." ""
    }
    return $lines
}
