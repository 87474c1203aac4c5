source [file join [file dirname [info script]] common.tcl]

# THE SG13G2 ADAPTER AND THE CAPACITOR STAGE ON cap_cmim
set typ [config::corner typ_1p20V_25C]
set wcs [config::corner capwcs_1p20V_25C]
set fixture [accrue::path tests fixtures signoff_sg13g2]

test sg13g2-1.1 {an SG13G2 corner carries its limits file's kit, and a sky130 corner its own} -body {
    list [dict get $typ kit] [config::adapter $typ] [dict get [config::corner tt_025C_1v80] kit] \
        [config::adapter [config::corner tt_025C_1v80]] [catch {config::adapter {name hand_made vdd 1.8 temp 25}} message] $message
} -result {ihp-sg13g2 sg13g2 sky130hd sky130 1 {corner hand_made names no kit}}

test sg13g2-1.2 {a corner of the made-up kit nokit stops with a clear error} -body {
    config::adapter {name nokit_025C_1v80 kit nokit vdd 1.8 temp 25}
} -returnCodes error -result {corner nokit_025C_1v80: no adapter in kits/ serves the kit 'nokit'}

# The model lines and start-up lines of a deck that signoff 1.6c wrote at
# capwcs_1p20V_25C (tests/fixtures/signoff_sg13g2/README.md)
test sg13g2-1.3 {our model lines and compiled models at capwcs_1p20V_25C are those of signoff's deck for this kit} -body {
    set theirs [lsearch -all -inline -regexp [split [util::read_file [file join $fixture run.sp]] \n] {^\.(lib|include) /}]
    set their_osdi [lsearch -all -inline -regexp [split [util::read_file [file join $fixture spiceinit]] \n] {^osdi }]
    set ours [sg13g2::model_lines $wcs]
    set our_osdi [lsearch -all -inline -regexp [sg13g2::spiceinit] {^osdi }]
    list [expr {$ours eq $theirs}] [expr {$our_osdi eq $their_osdi}] [llength $ours] [llength $our_osdi] \
        [expr {"set ngbehavior=hsa" in [sg13g2::spiceinit]}]
} -result {1 1 7 4 0}

test sg13g2-1.4 {each cap corner loads its own cornerCAP.lib section once, and a cap setting outside typ, bcs and wcs fails} -body {
    set found {}
    foreach name {typ_1p20V_25C capbcs_1p20V_25C capwcs_1p20V_25C} {
        set lines [sg13g2::model_lines [config::corner $name]]
        lappend found [lindex [lsearch -all -inline $lines *cornerCAP.lib*] 0 end] [llength [lsearch -all $lines *cornerMOSlv.lib*]]
    }
    lappend found [catch {sg13g2::model_lines [dict replace $typ cap high]} message] $message
} -result {cap_typ 1 cap_bcs 1 cap_wcs 1 1 {corner typ_1p20V_25C: cap 'high' is none of typ, bcs, wcs}}

# A kit of symbolic links to the real one, less one compiled model
proc kit_without {file body} {
    set real [file join [util::pdk_root] ihp-sg13g2]
    set root [file join [tcltest::temporaryDirectory] kit_without]
    file mkdir [file join $root ihp-sg13g2 libs.tech ngspice osdi]
    foreach item [glob -directory $real *] {
        if {[file tail $item] ne "libs.tech"} {
            file link -symbolic [file join $root ihp-sg13g2 [file tail $item]] $item
        }
    }
    foreach item [glob -directory [file join $real libs.tech ngspice] *] {
        if {[file tail $item] ne "osdi"} {
            file link -symbolic [file join $root ihp-sg13g2 libs.tech ngspice [file tail $item]] $item
        }
    }
    foreach item [glob -directory [file join $real libs.tech ngspice osdi] *] {
        if {[file tail $item] ne $file} {
            file link -symbolic [file join $root ihp-sg13g2 libs.tech ngspice osdi [file tail $item]] $item
        }
    }
    set saved [util::pdk_root]
    set ::env(PDK_ROOT) $root
    try {
        uplevel 1 $body
    } finally {
        set ::env(PDK_ROOT) $saved
        file delete -force $root
    }
}

test sg13g2-1.5 {a missing compiled model stops the adapter, naming the file} -body {
    kit_without psp103_nqs.osdi {
        catch {sg13g2::spiceinit} message
    }
    string map [list [tcltest::temporaryDirectory] TMP] $message
} -result {missing kit file TMP/kit_without/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi}

# The kit inverter's deck with psp103_nqs.osdi left out of the start-up lines: ngspice
# drops the RF twins of the MOS cards with "Unknown model type pspnqs103va - ignored"
# and would run on, so the deck fails on that line; with every file it runs.
test sg13g2-1.6 {a session that drops a model card for want of its compiled model fails, and runs with every one} -body {
    set deck [deck::make [dict create template tests/cases/kit_inverter.sp corner $typ label "kit inverter" \
        fields [dict create netlist [string trim [util::read_file [sg13g2::cell_spice]]]] points [list [dict create label p1 params {}]]]]
    set run::quiet 1
    set whole [catch {run::decks [list $deck]} result]
    dict set deck spiceinit [lsearch -all -inline -not [dict get $deck spiceinit] *psp103_nqs*]
    dict set deck text [string map {"* kit inverter" "* kit inverter without the NQS models"} [dict get $deck text]]
    set short [catch {run::decks [list $deck]} message]
    set run::quiet 0
    list $whole [format %.4g [dict get [lindex $result 0] p1_iv]] $short [regexp {ngspice: Unknown model type pspnqs103va - ignored} $message]
} -result {0 3.388e-11 1 1}

test sg13g2-1.7 {bin/accrue refuses a command or check not built for SG13G2, and corners of two kits at once} -body {
    set found {}
    foreach words {{bench --corner typ_1p20V_25C} {check disable --corner typ_1p20V_25C} {check caps power --corner typ_1p20V_25C}
                   {caps --corner typ_1p20V_25C --corner tt_025C_1v80} {char --corner tt_025C_1v80 --corner typ_1p20V_25C}} {
        catch {exec tclsh [accrue::path bin accrue] {*}$words 2>@1} message
        lappend found [lsearch -inline [split $message \n] {accrue: *}]
    }
    set found
} -result {{accrue: bench: corner typ_1p20V_25C is of the kit ihp-sg13g2, for which only caps, char, lib, verilog, check are built} {accrue: check disable: corner typ_1p20V_25C is of the kit ihp-sg13g2, for which only check caps, energy, path, map are built} {accrue: check power: corner typ_1p20V_25C is of the kit ihp-sg13g2, for which only check caps, energy, path, map are built} {accrue: caps takes the corners of one kit at a time} {accrue: char takes the corners of one kit at a time}}

# THE RATIO CHECK
# Fits of the sizing corner and a cap corner, and the card's terms at each.
proc ratio_case {area edge const} {
    set fits [dict create typ {cap_cmim {area 1.5 edge 0.16 const 0.0}} wcs [dict create cap_cmim [dict create area $area edge $edge const $const]]]
    set cards [dict create typ {cap_cmim {area 1.5 edge 0.16 const 0.0}} wcs {cap_cmim {area 1.65 edge 0.16 const 0.0}}]
    set rows [caps::ratio_rows $fits $cards typ]
    return [lmap row $rows {if {[dict get $row corner] ne "wcs"} continue; list [dict get $row term] [dict get $row pass]}]
}

test sg13g2-2.1 {each ratio passes just inside its tolerance and fails just past it, above and below} -body {
    set inside [expr {1.65 * 1.0049}]
    set past [expr {1.65 * 1.0051}]
    list [ratio_case $inside 0.16 0.0] [ratio_case $past 0.16 0.0] [ratio_case [expr {1.65 * 0.9949}] 0.16 0.0] \
        [ratio_case 1.65 [expr {0.16 * 1.0051}] 0.0] [ratio_case 1.65 [expr {0.16 * 0.9949}] 0.0] \
        [ratio_case 1.65 0.16 0.0099] [ratio_case 1.65 0.16 -0.0101]
} -result {{{area 1} {edge 1} {const 1}} {{area 0} {edge 1} {const 1}} {{area 0} {edge 1} {const 1}} {{area 1} {edge 0} {const 1}} {{area 1} {edge 0} {const 1}} {{area 1} {edge 1} {const 1}} {{area 1} {edge 1} {const 0}}}

# The constant is held to the card's own, 0.045 fF on sky130's combined card: a fit's
# constant passes 0.0099 fF above or below it and misses 0.0101 fF away.
test sg13g2-2.2 {the ratio check without a fit or a card at the sizing corner fails, and a class with no card gives no row} -body {
    set card {area 2 edge 0.6 const 0.045}
    list [catch {caps::ratio_rows {wcs {c {area 1 edge 1 const 0}}} {wcs {c {area 1 edge 1 const 0}}} typ} one] $one \
        [catch {caps::ratio_rows {typ {c {area 1 edge 1 const 0}} wcs {c {area 1 edge 1 const 0}}} {typ {} wcs {c {area 1 edge 1 const 0}}} typ} two] $two \
        [caps::ratio_rows {typ {mos {area 7.8 edge 0.3 const -0.02}}} {typ {}} typ] \
        [lmap const {0.0549 0.0551 0.0351 0.0349} {dict get [lindex [caps::ratio_rows [dict create typ [dict create c [dict create area 2 edge 0.6 const $const]]] [dict create typ [dict create c $card]] typ] 0] pass}]
} -result {1 {no fit at the sizing corner typ} 1 {no fit or card of c at the sizing corner typ} {} {1 0 1 0}}

# THE CARD
test sg13g2-3.1 {the card's terms at each cap section: only the area density moves} -body {
    lmap cap {typ bcs wcs} {
        set card [sg13g2::cmim_card $cap]
        format "%s %.4g %.4g %.4g %g %g %g" $cap [dict get $card area] [dict get $card perimeter] [dict get $card edge] \
            [dict get $card tc1] [dict get $card tc2] [dict get $card tnom]
    }
} -result {{typ 1.5 0.04 0.16 3.6e-06 2e-09 27} {bcs 1.35 0.04 0.16 3.6e-06 2e-09 27} {wcs 1.65 0.04 0.16 3.6e-06 2e-09 27}}

# One plate from the card's formula in Tcl against a second simulation: the charge that
# a 20 mV step about 0.6 V draws into a 10 um cap_cmim plate at cap_wcs and 125 C, where
# the AC method of the stage is not used. 10 um: 1.65*100 + 0.16*10 = 166.6 fF at TNOM,
# times 1 + 3.6e-6*98 + 2e-9*98^2 = 1.000372, 166.662 fF.
test sg13g2-3.2 {a 10 um plate at capwcs_1p20V_25C and 125 C: the card's value in Tcl equals the charge of a small step} -body {
    set corner [dict replace $wcs temp 125]
    set card [caps::card_value [sg13g2::card cap_cmim $corner] 10 125]
    set step [deck::make [dict create template tests/cases/plate_step.sp corner $corner label "cmim plate charge" \
        fields [dict create instance [caps::instance cap_cmim Xplate top]] \
        points [list [dict create label p1 params {side 10}]]]]
    set run::quiet 1
    set charge [expr {[dict get [lindex [run::decks [list $step]] 0] p1_c] * 1e15}]
    set run::quiet 0
    list [format %.4f $card] [expr {abs($charge / $card - 1.0) < 1e-4}]
} -result {166.6620 1}

test sg13g2-3.3 {a cap section that the kit lacks fails} -body {
    sg13g2::cmim_card high
} -returnCodes error -result {cap 'high' is none of typ, bcs, wcs}

# THE LIBERTY HEADER (design review, finding 12)
test sg13g2-4.1 {the real SG13G2 header: its units and leakage in 1pW, voltage_map from the corner, and typical's header under a cap corner's own name} -body {
    set found {}
    foreach name {typ_1p20V_25C capwcs_1p20V_25C} {
        set header [liberty::kit_header $name]
        lappend found [file tail [dict get $header path]] [dict get $header time_unit] [dict get $header leakage_power_unit] \
            [dict get $header capacitive_load_unit] [dict get $header nom_voltage] [dict get $header voltage_map] \
            [dict get $header default_operating_conditions] [dict keys [dict get $header operating_conditions]]
    }
    set found
} -result {sg13g2_stdcell_typ_1p20V_25C.lib 1ns 1pW {1 pf} 1.2 {VDD 1.2 VSS 0.0} typ_1p20V_25C typ_1p20V_25C sg13g2_stdcell_typ_1p20V_25C.lib 1ns 1pW {1 pf} 1.2 {VDD 1.2 VSS 0.0} capwcs_1p20V_25C capwcs_1p20V_25C}

test sg13g2-4.2 {the sky130 reader still asks for its four rails, and the SG13G2 file read that way fails on the first} -body {
    catch {liberty::header_of [sg13g2::liberty_of $typ] $sky130::supplies} message
    list [dict keys [dict get [liberty::kit_header tt_025C_1v80] voltage_map]] [string match {*the library header has no voltage_map (VPWR), voltage_map (VGND), voltage_map (VPB), voltage_map (VNB)} $message]
} -result {{VSS KAPWR LOWLVPWR VGND VNB VPB VPWR VPWRIN} 1}

# THE SPEC ROWS OF signoff/accrue_sg13g2.toml
# The cap corners' rows hold the drawn bit plate within 1 % of the card's value for its
# side, computed here from the card; the typical row holds the 20 fF target.
test sg13g2-5.1 {each bit-plate row's bounds are the card's value for the committed side within 1 %, or 20 fF within 1 %} -body {
    set side [lindex [regexp -inline {plate side (\S+) um} [util::read_file [accrue::path cells sized accrue_sg13g2_bitcap_buf.spice]]] 1]
    set rows [dict create]
    foreach row [dict get [config::read_toml [accrue::path signoff accrue_sg13g2.toml]] spec] {
        dict set rows [dict get $row name] $row
    }
    set found {}
    foreach {name cap} {bit_plate_bcs bcs bit_plate_wcs wcs} {
        set card [caps::card_value [dict merge [sg13g2::cmim_card $cap] {const 0.0}] $side 25]
        set row [dict get $rows $name]
        lappend found [expr {abs([dict get $row min] - 0.99 * $card) < 1e-4 && abs([dict get $row max] - 1.01 * $card) < 1e-4}] \
            [string match "*[format %.4f $card] fF*" [dict get $row about]]
    }
    lappend found [dict get $rows bit_plate min] [dict get $rows bit_plate max] [format %.6f $side]
} -result {1 1 1 1 19.8 20.2 3.598553}

# THE MOS RULES ON sg13_lv_pmos (design review, finding 26)
# The PSP 103 PMOS is one unbinned model behind an OSDI line: the side check reads no
# bins, the C-V runs 0 to the kit's 1.2 V in 100 mV steps, and showmod reads the oxide by
# the card's own name, toxo (1.970 nm, so Cox = 3.9 x 8.854e-12 / 1.970e-9 = 17.53 fF/um2
# by hand), with its permittivity epsroxo.
test sg13g2-6.1 {the stage's MOS rules on sg13_lv_pmos: no bins, 13 points from 0 to 1.2 V, toxo read as a number} -setup {
    set cache [file join [accrue::path build] test-sg13g2-cache-[pid]]
    set ::env(ACCRUE_CACHE) $cache
    set run::quiet 1
} -body {
    set class lv_pmos_gate
    set sides [caps::check_sides $class {1 20 40} $typ]
    set deck [cv::cv_deck $class $typ]
    set curve [cv::curve $class [lindex [run::decks [list $deck]] 0]]
    set oxide [cv::oxide $curve]
    list [caps::binned $class] $sides [llength [dict get $curve biases]] [lindex [dict get $curve biases] 0] \
        [lindex [dict get $curve biases] end] [regexp -line {^showmod n\.xcap\.nsg13_lv_pmos : toxo epsroxo$} [dict get $deck text]] \
        [dict get $curve thickness_name] [util::is_number [dict get $curve thickness]] \
        [format %.3f [expr {[dict get $curve thickness] * 1e9}]] [format %.2f [dict get $oxide cox]] \
        [expr {[lindex [dict get $curve c] end] > [lindex [dict get $curve c] 0]}]
} -cleanup {
    set run::quiet 0
    unset ::env(ACCRUE_CACHE)
    file delete -force $cache
} -result {0 {1 20 40} 13 0 1.2 1 toxo 1 1.970 17.53 1}

test sg13g2-6.2 {a binned class asks its adapter for bins, which this kit's models lack} -body {
    sg13g2::bins_of $typ sg13_lv_pmos
} -returnCodes error -result {sg13_lv_pmos: the models of this kit have no bins}

cleanupTests
