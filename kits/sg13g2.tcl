namespace eval sg13g2 {
    variable name ihp-sg13g2
    variable limits_kit ihp-sg13g2
    variable supplies {VDD VSS}
    variable models {libs.tech ngspice models}
    variable osdi_folder {libs.tech ngspice osdi}
    # psp103 carries the cells' MOS cards, psp103_nqs the kit's RF twins of them, which
    # ngspice otherwise drops with "Unknown model type pspnqs103va - ignored"
    variable osdi_files {mosvar.osdi psp103.osdi psp103_nqs.osdi r3_cmc.osdi}
    variable cell_spice {libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice}
    variable liberty_folder {libs.ref sg13g2_stdcell lib}
    # The kit ships Liberty at typical, slow and fast; the cap corners take typical's header.
    variable header_corner typ_1p20V_25C
    variable cap_sections {typ bcs wcs}
    # what bin/accrue builds on this kit's corners (signoff/pending holds the rest)
    variable commands {caps char lib verilog check}
    variable checks {caps energy path map}
    variable bit_cell accrue_sg13g2_bitcap_buf

    # THE CAPACITOR STAGE (tcl/caps.tcl)
    # The plates are sized at the typical corner, and the sides are drawn as the sizing
    # computes them.
    variable sizing_corner typ_1p20V_25C
    variable report caps_sg13g2.md
    variable side_digits {}
    variable temperatures {-40 125}
    variable models_note {The decks load the kit's models as signoff's decks for this kit do (`kits/sg13g2.tcl`).}
    variable classes_note {cap_cmim takes w and l in metres, and the kit's DRC deck allows sides from 1.14 um and areas up to 5625 um2, so the ladder runs from 2 to 75 um and the unseen sides lie between its rungs.}
    variable corners_note {The cap sections scale the cap_cmim card's area density alone, and the MOS sections leave the card typical.}
    # The PMOS gate is one unbinned PSP 103 model behind an OSDI line. It serves the MOS
    # hold plate to come, so the stage does not run it yet (signoff/pending). With every
    # terminal at 0 V its operating point fails Newton, gmin and source stepping and then
    # converges by ngspice's transient op, so the three warnings that say so are let
    # through; a transient op that fails still stops the deck, and each point's mark and
    # values are checked as always.
    variable classes {
        cap_cmim {
            kind mim
            device cap_cmim
            pins {@ 0}
            size {w='side*1e-6' l='side*1e-6'}
            driven {top plate (PLUS)}
            other {bottom plate (MINUS)}
            bias 0
            max_side 75
            bins none
            card cmim
            ladder {2 5 10 20 30 50 75}
            unseen {3 7.5 25 60}
        }
        lv_pmos_gate {
            kind mos
            device sg13_lv_pmos
            pins {0 @ 0 0}
            size {w='side*1e-6' l='side*1e-6'}
            driven gate
            other {source, drain and n-well}
            bias 0.6
            bins none
            oxide {device nsg13_lv_pmos thickness toxo permittivity epsroxo}
            allowed {{Warning: Dynamic gmin stepping failed} {Warning: True gmin stepping failed} {Warning: source stepping failed}}
            cv {0 1.2}
            cv_unseen {0.05 0.35 0.65 0.95 1.15}
            ladder {1 2 5 10 15 20}
            unseen {3 7.5 17}
        }
    }
    variable stage_classes {cap_cmim}
    # the switch's hold plate, sized before any cell draws it
    variable design_plates {
        {cell hold class cap_cmim target 1500 use {sizing check}}
    }
    variable hold {}

    # CHARACTERISATION
    # The deck templates drive the four rails VPWR, VGND, VPB and VNB. The kit's cells
    # have two supply ports and no body pins, so each port goes on the rail of its role,
    # and VPB and VNB stay on their sources with nothing on them (they carry no current).
    variable rails {VDD VPWR VSS VGND}
    variable pg_pins {VDD primary_power VSS primary_ground}
    variable lef {libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef}
    # the input transitions of the kit's templates (TIMING_DELAY_7x7ds1), ns
    variable kit_slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    # the plate over a driver: MIM.c of the kit's DRC deck, Metal5 around MIM by 0.60 um
    variable plate_enclosure 0.60
    # the timed path (tcl/check_path.tcl): the kit buffer, two kit inverters and the
    # bit-plate buffer, whose X drives the external load
    variable path {
        verilog tests/cases/path_top_sg13g2.v top path_top_sg13g2
        cells {{u1 sg13g2_buf_2 A X} {u2 sg13g2_inv_1 A Y} {u3 sg13g2_inv_1 A Y} {u4 accrue_sg13g2_bitcap_buf A X}}
    }
    # the Yosys mapping (tcl/check_map.tcl): the four bits of the same SAR register with no
    # sampling switch, which this kit does not have yet (signoff/pending); the cells kept
    # off abc's and dfflibmap's lists are the ORFS platform's DONT_USE_CELLS, and the tie
    # cells its TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT
    variable map {
        verilog tests/cases/cdac_bits.v top cdac_bits techmap {}
        bit_outputs bit_out buffer {accrue_sg13g2_bitcap_buf A X}
        expected {accrue_sg13g2_bitcap_buf 4}
        dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
        flop_dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
        tie {sg13g2_tiehi L_HI sg13g2_tielo L_LO}
    }
}
dict set config::adapters $sg13g2::limits_kit sg13g2

proc sg13g2::root {} {
    variable name
    return [util::kit_folder $name]
}

proc sg13g2::kit_file {parts} {
    set path [file join [sg13g2::root] {*}$parts]
    if {![file readable $path]} {
        error "missing kit file $path"
    }
    return $path
}

# Every compiled model that the session loads, each of which must be there.
proc sg13g2::osdi_paths {} {
    variable osdi_folder
    variable osdi_files
    return [lmap file $osdi_files {sg13g2::kit_file [concat $osdi_folder [list $file]]}]
}

# The start-up lines of every session on this kit: one thread, no model check, and the
# compiled models. ngbehavior=hsa is left out, as signoff leaves it out for this kit.
proc sg13g2::spiceinit {} {
    return [concat {{set num_threads=1} {set ng_nomodcheck}} [lmap path [sg13g2::osdi_paths] {string cat "osdi $path"}]]
}

# The section of each corner library, from the corner's process and its res, cap and hbt
# settings (typ, bcs or wcs; typ where the corner gives none).
proc sg13g2::sections {corner} {
    variable cap_sections
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        error "corner [dict get $corner name]: no section of cornerMOSlv.lib serves process '$process'"
    }
    set sections [dict create MOSlv mos_$process MOShv mos_$process]
    foreach part {RES CAP HBT} {
        set key [string tolower $part]
        set setting [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
        if {$setting ni $cap_sections} {
            error "corner [dict get $corner name]: $key '$setting' is none of [join $cap_sections {, }]"
        }
        dict set sections $part ${key}_$setting
    }
    dict set sections DIO [expr {$process in {ss ff} ? "dio_$process" : "dio_tt"}]
    return $sections
}

# The model lines of a deck: each corner library of the kit at its section and the
# bondpad file, the lines that signoff's decks for this kit carry.
proc sg13g2::model_lines {corner} {
    variable models
    set lines {}
    dict for {file section} [sg13g2::sections $corner] {
        lappend lines ".lib [sg13g2::kit_file [concat $models [list corner$file.lib]]] $section"
    }
    lappend lines ".include [sg13g2::kit_file [concat $models [list sg13g2_bondpad.lib]]]"
    return $lines
}

proc sg13g2::cell_spice {} {
    variable cell_spice
    return [sg13g2::kit_file $cell_spice]
}

# The kit Liberty whose header a corner takes: its own where the kit ships one, and
# typical's for the cap corners, which the kit does not ship.
proc sg13g2::liberty_of {corner} {
    variable liberty_folder
    variable header_corner
    set source [dict get $corner name]
    if {[dict exists $corner cap] && [dict get $corner cap] ne "typ"} {
        set source $header_corner
    }
    return [sg13g2::kit_file [concat $liberty_folder [list sg13g2_stdcell_$source.lib]]]
}

# THE CAP_CMIM CARD
# cornerCAP.lib sets cap_carea in each section and includes capacitors_mod.lib, whose
# cmim_core card takes CJ from it and keeps CJSW, TC1, TC2 and TNOM of its own. Returns
# {area fF/um2 perimeter fF/um edge fF/um-of-side tc1 tc2 tnom}.
proc sg13g2::cmim_card {cap} {
    variable models
    variable cap_sections
    if {$cap ni $cap_sections} {
        error "cap '$cap' is none of [join $cap_sections {, }]"
    }
    set corner_text [util::read_file [sg13g2::kit_file [concat $models [list cornerCAP.lib]]]]
    if {![regexp -nocase -lineanchor "^\\.lib\\s+cap_$cap\\s*\$(.*?)^\\.endl" $corner_text -> body]} {
        error "cornerCAP.lib has no section cap_$cap"
    }
    if {![regexp -line {^\.param\s+cap_carea\s*=\s*(\S+)\s*$} $body -> expression]} {
        error "cornerCAP.lib section cap_$cap sets no cap_carea"
    }
    set area [sg13g2::product $expression "cornerCAP.lib cap_$cap cap_carea"]
    set card_text [util::read_file [sg13g2::kit_file [concat $models [list capacitors_mod.lib]]]]
    if {![regexp -nocase -line {^\.model\s+cmim_core\s+C\s*\((.*)\)\s*$} $card_text -> fields]} {
        error "capacitors_mod.lib has no one-line cmim_core card"
    }
    set card [dict create]
    foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $fields] {
        dict set card [string toupper $key] $value
    }
    foreach key {CJ CJSW TC1 TC2 TNOM} {
        if {![dict exists $card $key]} {
            error "capacitors_mod.lib: cmim_core sets no $key"
        }
    }
    if {[dict get $card CJ] ne "cap_carea"} {
        error "capacitors_mod.lib: cmim_core takes CJ from '[dict get $card CJ]', not cap_carea"
    }
    # w and l reach the card in um (l/sf with sf = 1e-6, scale 1), so CJ is in F per um2
    # and CJSW in F per um of perimeter; the fit's edge term is per um of side, 4*CJSW.
    set perimeter [expr {[sg13g2::product [dict get $card CJSW] "cmim_core CJSW"] * 1e15}]
    return [dict create area [expr {$area * 1e15}] perimeter $perimeter edge [expr {4.0 * $perimeter}] \
        tc1 [sg13g2::product [dict get $card TC1] "cmim_core TC1"] \
        tc2 [sg13g2::product [dict get $card TC2] "cmim_core TC2"] \
        tnom [sg13g2::product [dict get $card TNOM] "cmim_core TNOM"]]
}

# A number or a product of numbers as the card writes them (0.9*1.5E-15)
proc sg13g2::product {text context} {
    set value 1.0
    foreach factor [split $text *] {
        if {![string is double -strict $factor]} {
            error "$context: cannot read '$text' as a number"
        }
        set value [expr {$value * $factor}]
    }
    return $value
}

# The card of a class at a corner, as the stage reads every card: the terms in the drawn
# side (fF, s in um), the perimeter density and the temperature terms, from the cap section
# that the corner loads
proc sg13g2::card {class corner} {
    set entry [caps::class $class]
    if {![dict exists $entry card]} {
        error "$class has no card"
    }
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    set card [sg13g2::cmim_card $cap]
    return [dict merge $card [dict create const 0.0 source "cornerCAP.lib cap_$cap, capacitors_mod.lib cmim_core" \
        formula "([util::fmt [dict get $card area]]\u00b7s\u00b2 + 4\u00b7[util::fmt [dict get $card perimeter]]\u00b7s)\u00b7(1 + TC1\u00b7dT + TC2\u00b7dT\u00b2), TC1 = [util::fmt [dict get $card tc1]], TC2 = [util::fmt [dict get $card tc2]], dT from TNOM = [util::fmt [dict get $card tnom]] \u00b0C"]]
}

proc sg13g2::section_label {corner} {
    return [join [dict values [sg13g2::sections $corner]] ", "]
}

proc sg13g2::bins_of {corner device} {
    error "$device: the models of this kit have no bins"
}

# A path inside the kit, from the kit's root
proc sg13g2::relative {path} {
    return [util::relative [sg13g2::root] $path]
}

# The stage's own decks and report sections: none on this kit
proc sg13g2::stage_decks {corner} {
    return {}
}

proc sg13g2::report_sections {result cv_result} {
    return {}
}

# THE LIBERTY HEADER
# Units, thresholds, nom_* values and operating conditions from the kit's Liberty of the
# corner (typical's for a cap corner, under the corner's own names). The kit's files
# carry no voltage_map and no pg_pin, so the map is written from the corner: VDD at its
# supply and VSS at 0 (design review, finding 12).
proc sg13g2::header {corner} {
    variable supplies
    set name [dict get $corner name]
    set header [liberty::header_of [sg13g2::liberty_of $corner] {}]
    if {[dict size [dict get $header voltage_map]]} {
        error "[sg13g2::liberty_of $corner]: a voltage_map, which this kit's Liberty was read as lacking"
    }
    dict set header voltage_map [dict create [lindex $supplies 0] [dict get $corner vdd] [lindex $supplies 1] 0.0]
    dict set header supplies $supplies
    set default [dict get $header default_operating_conditions]
    if {$default ne $name} {
        set conditions [dict get $header operating_conditions $default]
        dict set header operating_conditions [dict create $name $conditions]
        dict set header default_operating_conditions $name
    }
    dict set header library $name
    return $header
}

# CELLS
# A kit cell's subcircuit as the kit's netlist gives it, and the line that opens it
proc sg13g2::subckt {cell} {
    return [lindex [util::subckt [sg13g2::cell_spice] $cell] 0]
}

proc sg13g2::subckt_line {cell} {
    return [lindex [util::subckt [sg13g2::cell_spice] $cell] 1]
}

proc sg13g2::cell_area {cell} {
    variable lef
    return [util::lef_area [sg13g2::kit_file $lef] $cell]
}

# A cell of ours over its driver's area: the plate sits over the driver, so a plated
# cell takes the larger of the two, the plate's side plus its Metal5 enclosure each way.
# The side is read from the built netlist (or from path).
proc sg13g2::plate_area {description area {path {}}} {
    variable plate_enclosure
    if {![dict exists $description plate]} {
        return $area
    }
    set name [dict get $description name]
    if {$path eq ""} {
        set path [accrue::path build cells $name.spice]
    }
    set class [dict get $description plate class]
    set sides [measure::square_sides $path [dict get [caps::class $class] device]]
    if {[llength $sides] != 1} {
        error "$path: [llength $sides] square $class plates where 1 is expected"
    }
    foreach side $sides {
        set area [expr {max($area, ($side + 2.0 * $plate_enclosure) ** 2)}]
    }
    return $area
}
