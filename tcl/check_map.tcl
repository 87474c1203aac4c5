namespace eval check_map {
    # ABC prints this for logic without latches, which says nothing of the libraries
    variable allowed {{ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}}
    variable keys {verilog top techmap bit_outputs buffer expected dont_use flop_dont_use tie}
}

# A corner's mapping set-up, its kit adapter's map. buffer is the bit buffer's cell,
# input and output, expected the count of each of our cells in the netlist, and
# dont_use and flop_dont_use keep kit cells off abc's and dfflibmap's lists.
proc check_map::setup {corner} {
    variable keys
    return [config::adapter_setting $corner map $keys "mapping set-up"]
}

# YOSYS SCRIPT
proc check_map::script {kit ours setup netlist} {
    set avoid [join [lmap cell [dict get $setup dont_use] {list -dont_use $cell}]]
    set flop_avoid [join [lmap cell [dict get $setup flop_dont_use] {list -dont_use $cell}]]
    set lines [list \
        [list read_liberty -lib $kit] \
        [list read_liberty -lib $ours] \
        [list read_slang [accrue::path [dict get $setup verilog]]] \
        "hierarchy -check -top [dict get $setup top]" \
        proc \
        tribuf \
        "synth -top [dict get $setup top] -flatten"]
    if {[dict get $setup techmap] ne ""} {
        lappend lines "techmap -map [list [accrue::path [dict get $setup techmap]]] t:\$_TBUF_"
    }
    lassign [dict get $setup buffer] buffer input output
    lassign [dict get $setup tie] high high_pin low low_pin
    lappend lines \
        "dfflibmap -liberty [list $kit] $flop_avoid" \
        "abc -liberty [list $kit] $avoid" \
        opt_clean \
        "insbuf -buf $buffer $input $output w:[dict get $setup bit_outputs]" \
        "hilomap -hicell $high $high_pin -locell $low $low_pin" \
        "check -assert" \
        stat \
        [list write_verilog -noattr $netlist]
    return [join $lines \n]\n
}

# A missing tool and a non-zero exit raise an error. abc needs TMPDIR for its scratch files.
proc check_map::run_yosys {script log} {
    util::need_tool yosys
    set saved [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : ""}]
    set ::env(TMPDIR) /tmp
    set status [catch {exec yosys -q -l $log -s $script 2>@1} output options]
    if {$saved eq ""} {
        unset ::env(TMPDIR)
    } else {
        set ::env(TMPDIR) $saved
    }
    if {$status} {
        error "$script: yosys failed: [string trim $output]"
    }
    return [util::read_file $log]
}

# Every warning or error line of the log, except the allowed ones, fails.
proc check_map::check_log {text source} {
    variable allowed
    set bad {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line in $allowed} {
            continue
        }
        if {[regexp -nocase {\m(warning|error)\M} $line] && ![regexp {^Build succeeded: 0 errors, 0 warnings$} $line]} {
            lappend bad "$source:$number: $line"
        }
    }
    if {[llength $bad]} {
        error "yosys reported:\n[join $bad \n]"
    }
}

# Cell counts of the mapped netlist, from its instance lines.
proc check_map::cell_counts {netlist source} {
    set counts [dict create]
    set inside 0
    foreach line [split $netlist \n] {
        if {[regexp {^\s*module\s} $line]} {
            set inside 1
        } elseif {[regexp {^\s*endmodule} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*(\\?\S+)\s+(\\?\S+)\s*\($} $line -> cell name]} {
            dict incr counts $cell
        }
    }
    if {![dict size $counts]} {
        error "$source: the mapped netlist holds no cells"
    }
    return $counts
}

# Internal cells ($...) must all be gone, and our cells must come in the expected numbers.
proc check_map::judge {counts expected known source} {
    set failures {}
    dict for {cell count} $counts {
        if {[string match {\\$*} $cell] || [string match {$*} $cell]} {
            lappend failures "$cell ×$count is left unmapped"
        } elseif {$cell ni $known} {
            lappend failures "$cell ×$count is in no library"
        }
    }
    dict for {cell count} $expected {
        set found [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
        if {$found != $count} {
            lappend failures "$cell ×$found, expected ×$count"
        }
    }
    if {[llength $failures]} {
        error "$source: [join $failures {; }]"
    }
}

proc check_map::library_cells {path} {
    set text [util::read_file $path]
    return [lmap {- name} [regexp -all -inline {\mcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {set name}]
}

# REPORT
proc check_map::report_text {corner_name counts kit ours command origin setup} {
    set expected [dict get $setup expected]
    set buffer [lindex [dict get $setup buffer] 0]
    set lines [list "# Yosys mapping at $corner_name" ""]
    lappend lines "Yosys maps \`[dict get $setup verilog]\` ([dict get $setup top]) with every written library." \
        "Kit logic and flip-flops come from \`[file tail $kit]\` by \`dfflibmap\` and \`abc\`, and our library (\`[file tail $ours]\`) is read with \`-lib\` only, so abc never uses our cells for logic."
    if {[dict get $setup techmap] ne ""} {
        lappend lines "\`techmap\` with \`[dict get $setup techmap]\` turns each three-state buffer into our sampling switch."
    }
    lappend lines "\`insbuf\` places $buffer on each of the outputs [dict get $setup bit_outputs]." \
        "The check fails on any warning or error in the log other than ABC's note that its network is combinational, on any internal cell left unmapped, and on a count of our cells other than expected." "" \
        "| cell | count | library |" "|---|---|---|"
    foreach cell [lsort [dict keys $counts]] {
        lappend lines "| $cell | [dict get $counts $cell] | [expr {[dict exists $expected $cell] ? "ours" : "kit"}] |"
    }
    lappend lines "" "Made by \`$command\` from $origin."
    return [join $lines \n]\n
}

# ENTRY POINT
proc check_map::run {corner {report ""} {command ""}} {
    set setup [check_map::setup $corner]
    set name [dict get $corner name]
    if {$report eq ""} {
        set report [accrue::report map_$name.md]
    }
    if {$command eq ""} {
        set command "tclsh bin/accrue check map --corner $name"
    }
    set ours [check_energy::built_library $name]
    set kit [[config::adapter $corner]::liberty_of $corner]
    set inputs [list $kit [accrue::path [dict get $setup verilog]]]
    if {[dict get $setup techmap] ne ""} {
        lappend inputs [accrue::path [dict get $setup techmap]]
    }
    foreach path $inputs {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set folder [accrue::path build map $name]
    file mkdir $folder
    set script [file join $folder map.ys]
    set netlist [file join $folder [dict get $setup top]_mapped.v]
    file delete -force $netlist
    util::write_file $script [check_map::script $kit $ours $setup $netlist]
    set log [file join $folder map.log]
    check_map::check_log [check_map::run_yosys $script $log] $log
    set counts [check_map::cell_counts [util::read_file $netlist] $netlist]
    check_map::judge $counts [dict get $setup expected] [concat [check_map::library_cells $kit] [check_map::library_cells $ours]] $netlist
    dict for {cell count} $counts {
        puts [format "%-36s %3d" $cell $count]
    }
    util::write_file $report [check_map::report_text $name $counts $kit $ours $command [util::commit] $setup]
    return $counts
}
