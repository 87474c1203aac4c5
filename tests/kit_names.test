source [file join [file dirname [info script]] common.tcl]

# NO KIT IN tcl/
# Every cell of each kit's cell netlist and every device subcircuit of its model files,
# by its full name and by its name without the library's prefix (buf_2, nfet_01v8,
# sg13_lv_pmos, cap_cmim), as a whole word anywhere in a file.
proc subckt_names {paths} {
    set names {}
    foreach path $paths {
        foreach {- name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} [util::read_file $path]] {
            lappend names $name
        }
    }
    return $names
}

# A device that the models call short is an ordinary word of the code, not a name.
proc kit_names {} {
    set cells [concat [subckt_names [list [sky130::cell_spice]]] [subckt_names [list [sg13g2::cell_spice]]]]
    set models [glob -directory [file join [sg13g2::root] {*}$sg13g2::models] *.lib]
    set devices [concat [subckt_names [sky130::included_files tt]] [subckt_names $models]]
    set names {}
    foreach name [concat $cells $devices] {
        lappend names $name [regsub {^(sky130_fd_sc_hd__|sky130_fd_pr__|sg13g2_)} $name {}]
    }
    return [lsearch -all -inline -exact -not [lsort -unique $names] short]
}

# Each line that names one, as FILE:LINE: NAME
proc named_lines {paths names} {
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set found {}
    foreach path $paths {
        set line_number 0
        foreach line [split [util::read_file $path] \n] {
            incr line_number
            foreach word [regexp -all -inline {[A-Za-z0-9_]+} $line] {
                if {[dict exists $known $word]} {
                    lappend found "[file tail $path]:$line_number: $word"
                }
            }
        }
    }
    return $found
}

test kit_names-1.1 {the kits' names are read, full and short, from the kits' own files} -body {
    set names [kit_names]
    lmap name {sky130_fd_sc_hd__ebufn_2 ebufn_2 sky130_fd_pr__cap_mim_m3_1 cap_mim_m3_1 nfet_01v8 sg13g2_inv_1 inv_1 sg13_lv_pmos cap_cmim} {
        expr {$name in $names}
    }
} -result {1 1 1 1 1 1 1 1 1}

test kit_names-1.2 {no file of tcl/ names a cell or a device of either kit} -body {
    named_lines [lsort [glob -directory [accrue::path tcl] *.tcl]] [kit_names]
} -result {}

# The reader finds a name in code and in a comment, and none in a word that only holds one.
test kit_names-1.3 {a name in a line is found, in code or comment, and a longer word is not} -setup {
    set path [file join [tcltest::temporaryDirectory] named.tcl]
    util::write_file $path "set cell sky130_fd_sc_hd__buf_2\n# a cap_cmim plate\nset my_buf_2x 1\n"
} -body {
    named_lines [list $path] [kit_names]
} -cleanup {
    file delete $path
} -result {{named.tcl:1: sky130_fd_sc_hd__buf_2} {named.tcl:2: cap_cmim}}

cleanupTests
