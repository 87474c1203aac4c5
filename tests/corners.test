source [file join [file dirname [info script]] common.tcl]

# Signoff writes each bench run's deck with the models of its corner. Ours loads
# the combined library's section for the corner, which must hold the same lines.
# The bit plate row is held at the tt corners only, so signoff sim exits 1 at
# the RC corners; the run itself must still have printed the plate.
proc signoff_header {corner_name} {
    set root [accrue::path]
    set path [accrue::path build signoff accrue.sim.bit_plate spec bit_plate $corner_name run.sp]
    file delete $path
    catch {exec sh -c {cd "$1" && signoff sim signoff/accrue.toml bit_plate --corner "$2" 2>&1} sh $root $corner_name} output
    if {![regexp "bit_plate $corner_name: plate_ff=\\S+" $output]} {
        error "signoff sim bit_plate at $corner_name printed no plate: $output"
    }
    set lines {}
    set temp {}
    foreach line [split [util::read_file $path] \n] {
        if {[regexp {^\.(param|include)\s} $line] && $temp eq ""} {
            lappend lines [string trim $line]
        }
        if {[regexp {^\.temp\s+(\S+)} $line -> temp]} {
            break
        }
    }
    if {$temp eq "" || ![llength $lines]} {
        error "$path: no model lines or no .temp"
    }
    return [dict create lines $lines temp $temp]
}

proc our_header {corner_name} {
    set corner [config::corner $corner_name]
    set deck [deck::make [dict create template tests/cases/levels.sp corner $corner points {} \
        fields {cell x instance x inputs x input_current x levels {}}]]
    set text [dict get $deck text]
    if {![regexp -line {^\.lib\s+(\S+)\s+(\S+)$} $text -> lib section]
        || ![regexp -line {^\.temp\s+(\S+)$} $text -> temp]} {
        error "our $corner_name deck has no .lib or .temp line"
    }
    return [dict create lib $lib lines [kit::section_lines $section] temp $temp]
}

foreach {case corner_name kind} {
    1 tt_100C_1v80 temperature
    2 ss_n40C_1v60 process
    3 ff_100C_1v95 process
    4 hh_025C_1v80 {resistors and capacitors high}
    5 ll_025C_1v80 {resistors and capacitors low}
} {
    test corners-1.$case "the $kind corner $corner_name loads the files and temperature that signoff loads" -body {
        set theirs [signoff_header $corner_name]
        set ours [our_header $corner_name]
        list [expr {[dict get $ours lib] eq [kit::model_lib]}] \
             [expr {[dict get $ours lines] eq [dict get $theirs lines]}] \
             [expr {double([dict get $ours temp]) == double([dict get $theirs temp])}]
    } -result {1 1 1}
}

test corners-1.6 {the header comparison tells two corners apart} -body {
    expr {[dict get [our_header hh_025C_1v80] lines] eq [dict get [signoff_header ll_025C_1v80] lines]}
} -result 0

# CORNERS NO SECTION SERVES
test corners-2.1 {a corner name that the limits file lacks fails} -body {
    config::corner nokit_025C_1v80
} -returnCodes error -result {unknown corner 'nokit_025C_1v80': signoff/accrue.limits.toml has no such [[corner]]}

test corners-2.2 {a corner whose process no section serves fails} -body {
    kit::section [dict create name nokit_025C_1v80 process nokit res nominal cap nominal]
} -returnCodes error -result {corner nokit_025C_1v80: no section serves process 'nokit'}

test corners-2.3 {a corner that varies capacitors with other than tt devices fails} -body {
    kit::section [dict create name ss_hh process ss res high cap high]
} -returnCodes error -result {corner ss_hh: the kit varies resistors and capacitors only with tt devices}

test corners-2.4 {a corner with a garbled resistor setting fails} -body {
    kit::section [dict create name tt_hx process tt res high cap middling]
} -returnCodes error -result {corner tt_hx: res 'high' and cap 'middling' must each be high or low}

test corners-2.5 {a section that the library lacks fails} -body {
    kit::section_lines nokit
} -returnCodes error -match glob -result {*sky130.lib.spice has no section 'nokit'}

test corners-2.6 {every corner of the limits file is served by a section} -body {
    lmap name [config::corner_names] {kit::section [config::corner $name]}
} -result {tt tt ss ss ff ff hh ll}

cleanupTests
