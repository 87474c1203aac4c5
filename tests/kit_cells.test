source [file join [file dirname [info script]] common.tcl]

# THE SG13G2 CELLS, THEIR LIBERTY AND THE CHECKS THAT JUDGE IT
set typ [config::corner typ_1p20V_25C]
set tt [config::corner tt_025C_1v80]
set folder [tcltest::temporaryDirectory]

test kit_cells-1.1 {each kit's corner lists its own library cells, and a kit with none fails} -body {
    list [config::library_cells $typ] [lindex [config::library_cells $tt] 0] \
        [catch {config::library_cells {name odd_corner kit sky130hd_two}} message] $message \
        [catch {config::adapter {name bare_corner vdd 1.8 temp 25}} bare] $bare
} -result {{accrue_sg13g2_bitcap_buf sg13g2_buf_2 sg13g2_inv_1} accrue_bitcap_buf 1 {cells/library.tcl lists no cells of the kit 'sky130hd_two'} 1 {corner bare_corner names no kit}}

test kit_cells-1.2 {a cell of the made-up kit nokit stops with a clear error} -body {
    config::cell_adapter {name stray source kit kit nokit}
} -returnCodes error -result {cells/stray.tcl: no adapter in kits/ serves the kit 'nokit'}

test kit_cells-1.3 {each kit's corners come from its own limits file, and a kit with none fails} -body {
    list [config::corner_names ihp-sg13g2] [llength [config::corner_names sky130hd]] \
        [catch {config::corner_names nokit} message] $message
} -result {{typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C capwcs_1p20V_25C capbcs_1p20V_25C} 8 1 {no signoff/*.limits.toml has corners of the kit 'nokit'}}

# The deck rails are sky130's: an SG13G2 cell's VDD and VSS go on VPWR and VGND, and a
# sky130 cell keeps its ports as they are.
test kit_cells-2.1 {the supply ports go on the deck's rails by their role, and each kit gives its own pg_pins} -body {
    list [measure::instance [config::cell sg13g2_inv_1]] [measure::instance [config::cell sky130_fd_sc_hd__inv_1]] \
        [measure::pg_pins [config::cell sg13g2_buf_2]] [dict keys [measure::pg_pins [config::cell sky130_fd_sc_hd__buf_2]]]
} -result {{Xdut Y A VPWR VGND sg13g2_inv_1} {Xdut A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1} {VDD primary_power VSS primary_ground} {VPWR VGND VPB VNB}}

test kit_cells-2.2 {an SG13G2 netlist comes from the kit's file at its own line, with the description's ports} -body {
    set text [measure::netlist sg13g2_buf_2]
    list [lindex [split $text \n] 0] [expr {[sg13g2::subckt_line sg13g2_buf_2] > 1}] \
        [catch {sg13g2::subckt sg13g2_nocell_1} message] [string match "*has no subcircuit sg13g2_nocell_1" $message]
} -result {{.subckt sg13g2_buf_2 X A VDD VSS} 1 1 1}

test kit_cells-2.3 {the base grid takes each kit's input transitions} -body {
    list [lmap value [grid::slews [config::cell sg13g2_inv_1]] {format %.5g [expr {$value * 1e9}]}] \
        [lmap value [grid::slews [config::cell sky130_fd_sc_hd__inv_1]] {format %.5g [expr {$value * 1e9}]}] \
        [catch {grid::slews {name stray}} message] $message
} -result {{0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.01 0.023051 0.053133 0.12247 0.28231 0.65074 1.5} 1 {cells/stray.tcl names no kit}}

# AREA
# By hand from the LEF: buf_2 is 2.4 by 3.78 um, inv_1 1.44 by 3.78 um. The bit buffer's
# plate of side s sits over the driver inside Metal5 0.6 um wider each way: (s + 1.2)^2.
proc plate_case {name side} {
    set path [file join $::folder $name.spice]
    util::write_file $path ".subckt accrue_sg13g2_bitcap_buf X A VDD VSS\n[join [lmap each $side {string cat "Xp$each X VSS cap_cmim w=${each}u l=${each}u"}] \n]\n.ends\n"
    return $path
}

test kit_cells-3.1 {kit cells take the LEF's area and the bit buffer the larger of its driver's and its plate's footprint} -body {
    set bit [config::cell accrue_sg13g2_bitcap_buf]
    list [format %.4f [measure::area [config::cell sg13g2_buf_2]]] [format %.4f [measure::area [config::cell sg13g2_inv_1]]] \
        [format %.4f [sg13g2::plate_area $bit 9.072 [plate_case big 3.6]]] [format %.4f [sg13g2::plate_area $bit 9.072 [plate_case small 1.14]]]
} -result {9.0720 5.4432 23.0400 9.0720}

test kit_cells-3.2 {a plated cell with two plates or none fails} -body {
    set bit [config::cell accrue_sg13g2_bitcap_buf]
    list [catch {sg13g2::plate_area $bit 9.072 [plate_case two {3.6 3.7}]} message] [string match "*two.spice: 2 square cap_cmim plates where 1 is expected" $message] \
        [catch {sg13g2::plate_area $bit 9.072 [plate_case none {}]} message] [string match "*none.spice: 0 square cap_cmim plates where 1 is expected" $message]
} -result {1 1 1 1}

foreach name {big small two none} {
    file delete [file join $folder $name.spice]
}

# THE WRITTEN LIBRARY
set committed [accrue::path lib accrue_typ_1p20V_25C.lib]

test kit_cells-4.1 {the committed typical library has the kit's units, the corner's voltage_map, and VDD and VSS as each cell's pg_pins} -body {
    set text [util::read_file $committed]
    set library [liberty::read $committed]
    set pins [lmap cell {accrue_sg13g2_bitcap_buf sg13g2_buf_2 sg13g2_inv_1} {dict get [liberty::cell $library $cell] pg_pins}]
    list [regexp -inline {leakage_power_unit : "[^"]+"} $text] [regexp -all -inline {voltage_map \([^)]*\)} $text] \
        [lsort -unique $pins] [regexp -all {VPB|VNB|VPWR|VGND} $text]
} -result {{{leakage_power_unit : "1pW"}} {{voltage_map ("VDD", 1.2)} {voltage_map ("VSS", 0)}} {{VDD primary_power VSS primary_ground}} 0}

# A second simulation: tests/cases/sg13g2_inv1_leakage.sp runs sg13g2_inv_1 with A low
# through the kit's own start-up file, so none of our adapter, decks or measures. The
# library must give its VDD*I within 0.1 %, which a unit off by 1000 or the state of the
# other level would miss.
proc probe_current {} {
    set folder [file join $::folder inv1_probe]
    file mkdir $folder
    set saved [pwd]
    cd $folder
    try {
        set output [exec env PDK_ROOT=[util::pdk_root] PDK=ihp-sg13g2 \
            SPICE_USERINIT_DIR=[file join [util::pdk_root] ihp-sg13g2 libs.tech ngspice] \
            ngspice -b [accrue::path tests cases sg13g2_inv1_leakage.sp] 2>@1]
    } finally {
        cd $saved
        file delete -force $folder
    }
    if {![regexp -line {^i\(vdd\) = (\S+)$} $output -> current]} {
        error "the probe printed no i(vdd)"
    }
    return $current
}

test kit_cells-4.2 {inv_1's leakage with A low is VDD times the supply current of a run through the kit's own start-up file} -body {
    set states [dict get [liberty::cell [liberty::read $committed] sg13g2_inv_1] leakage]
    set power [dict get [lindex [lmap state $states {expr {[dict get $state when] eq "!A" ? $state : [continue]}}] 0] power]
    set probe [expr {-1.2 * [probe_current]}]
    list [expr {abs($power / $probe - 1.0) < 1e-3}] [expr {$probe > 30e-12 && $probe < 50e-12}]
} -result {1 1}

# By hand: the bit buffer is buf_2's transistors and a 20 fF plate, so at the first input
# transition and no external load its rising internal energy exceeds buf_2's by about
# C*VDD^2 = 20 fF * 1.44 V^2 = 28.8 fJ (the supply charges the plate), and its falling one
# by little (the plate discharges into ground). The slower edge adds some short-circuit
# energy to each, so the rise is held within 5 % and the fall under 10 % of C*VDD^2.
test kit_cells-4.3 {the bit buffer's rising energy over buf_2's is the plate's C*VDD^2, and its falling one is not} -body {
    set library [liberty::read $committed]
    set found {}
    foreach table {rise_power fall_power} {
        set bit [lindex [dict get [liberty::table $library accrue_sg13g2_bitcap_buf X $table -related A] values] 0 0]
        set buf [lindex [dict get [liberty::table $library sg13g2_buf_2 X $table -related A] values] 0 0]
        lappend found [expr {($bit - $buf) / (20e-15 * 1.2 * 1.2)}]
    }
    list [expr {abs([lindex $found 0] - 1.0) < 0.05}] [expr {abs([lindex $found 1]) < 0.10}]
} -result {1 1}

test kit_cells-4.4 {a library's supplies and leakage scale come from its header, which must name its supplies} -body {
    list [liberty::cell_units [sg13g2::header $typ]] [liberty::cell_units [sky130::header $tt]] \
        [catch {liberty::cell_units [dict create path bare.lib leakage_power_unit 1nW]} message] $message
} -result {{leakage 1e-12 supplies {VDD VSS}} {leakage 1e-9 supplies {VPWR VGND VPB VNB}} 1 {bare.lib: the header names no supplies}}

test kit_cells-4.5 {an SG13G2 cell with sky130's supplies fails to write under the SG13G2 header} -body {
    set cell [dict create name odd area 1.0 pg_pins {VPWR primary_power VGND primary_ground} leakage [list [dict create power 1e-12]]]
    liberty::cell_text $cell sizes [liberty::cell_units [sg13g2::header $typ]]
} -returnCodes error -result {cell odd pg_pin VPWR has no voltage_map entry (the library maps VDD VSS)}

# THE TIMED PATH AND THE MAPPING
test kit_cells-5.1 {each kit gives its own chain, and the SG13G2 one runs through both kit cells into the bit buffer} -body {
    list [check_path::chain_text [check_path::chain $typ]] [dict get [check_path::chain $typ] verilog] \
        [dict get [check_path::chain $tt] top]
} -result {{an input ramp into sg13g2_buf_2 (u1), whose X drives A of sg13g2_inv_1 (u2), whose Y drives A of sg13g2_inv_1 (u3), whose Y drives A of accrue_sg13g2_bitcap_buf (u4), whose X drives an external load} tests/cases/path_top_sg13g2.v path_top}

test kit_cells-5.2 {a load on the bit buffer's grid fails the SG13G2 chain's conditions} -body {
    set library [liberty::read $committed]
    set load [lindex [dict get [liberty::table $library accrue_sg13g2_bitcap_buf X cell_rise -related A] index_2] 3]
    check_path::check_conditions $library [list [list c9 0.07e-9 $load]] [check_path::chain $typ]
} -returnCodes error -match glob -result {path c9: load (F) in accrue_sg13g2_bitcap_buf cell_rise * lies on the grid point *}

test kit_cells-5.3 {a chain of one cell, or with no top, fails} -body {
    namespace eval ::short_kit {variable path {verilog x.v top x cells {{u1 a A X}}}}
    namespace eval ::topless_kit {variable path {verilog x.v cells {{u1 a A X} {u2 b A X}}}}
    dict set config::adapters short short_kit
    dict set config::adapters topless topless_kit
    set found {}
    foreach kit {short topless} {
        catch {check_path::chain [dict create name c_$kit kit $kit]} message
        lappend found $message
    }
    set found
} -cleanup {
    dict unset config::adapters short
    dict unset config::adapters topless
} -result {{the adapter short_kit's timed path has fewer than two cells} {the adapter topless_kit's timed path gives no top}}

test kit_cells-5.4 {the SG13G2 mapping script has no techmap, buffers X of the bit buffer and ties with the kit's tie cells} -body {
    set script [check_map::script kit.lib ours.lib [check_map::setup $typ] mapped.v]
    list [regexp {techmap} $script] [regexp -inline {insbuf [^\n]*} $script] [regexp -inline {hilomap [^\n]*} $script] \
        [regexp -inline {dfflibmap [^\n]*} $script]
} -result {0 {{insbuf -buf accrue_sg13g2_bitcap_buf A X w:bit_out}} {{hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO}} {{dfflibmap -liberty kit.lib -dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2}}}

test kit_cells-5.5 {a mapping set-up without its tie cells, or a kit with none, fails} -body {
    namespace eval ::untied_kit {variable map {verilog x.v top x techmap {} bit_outputs b buffer {c A X} expected {c 1} dont_use {} flop_dont_use {}}}
    namespace eval ::bare_kit {}
    dict set config::adapters untied untied_kit
    dict set config::adapters bare bare_kit
    set found {}
    foreach kit {untied bare} {
        catch {check_map::setup [dict create name c_$kit kit $kit]} message
        lappend found $message
    }
    set found
} -cleanup {
    dict unset config::adapters untied
    dict unset config::adapters bare
} -result {{the adapter untied_kit's mapping set-up gives no tie} {the adapter bare_kit gives no mapping set-up}}

cleanupTests
