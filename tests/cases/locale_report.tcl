source -encoding utf-8 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl accrue.tcl]

# Writes the disable report of two fixed rows to the path given, and prints its sixth line.
lassign $argv path
set rows {}
foreach kind {cell_rise cell_fall} library {10.356e-12 65.995e-12} reference {10.243e-12 66.005e-12} {
    lappend rows [dict create cell accrue_sample_mim kind $kind slew 1.241e-11 load 0.0 library $library \
        held $library reference $reference fit line error [expr {$library - $reference}] bound 2e-12 pass 1]
}
set text [check_disable::report_text tt_025C_1v80 accrue_tt_025C_1v80.lib $rows]
util::write_file $path $text
puts [lindex [split $text \n] 5]
