source [file join [file dirname [info script]] common.tcl]

unset -nocomplain ::env(ACCRUE_CACHE) ::env(ACCRUE_LAUNCHER)

# A copy of the project as signoff plants a fault in it: the project's files and the
# main build's results cache, which the copy reads as its own build/cache.
proc project_copy {} {
    set copy [file join [tcltest::temporaryDirectory] copy_[pid]_[clock microseconds]]
    foreach name [split [exec git -C [accrue::path] ls-files --cached --others --exclude-standard] \n] {
        if {![file exists [accrue::path $name]]} {
            continue
        }
        file mkdir [file dirname [file join $copy $name]]
        file copy [accrue::path $name] [file join $copy $name]
    }
    file mkdir [file join $copy build]
    file copy [accrue::path build cache] [file join $copy build cache]
    return $copy
}

# Runs bin/accrue in the copy. Returns the exit code, the decks run and cached by their
# progress lines, and the output.
proc accrue_in {copy args} {
    set code [catch {exec [info nameofexecutable] [file join $copy bin accrue] {*}$args 2>@1} output]
    set run 0
    set cached 0
    foreach line [split $output \n] {
        if {[regexp {\s(run|cached)\s+\d+ left$} $line -> how]} {
            incr $how
        }
    }
    return [list $code $run $cached $output]
}

proc cache_count {copy} {
    return [llength [glob -nocomplain -type d -directory [file join $copy build cache] *]]
}

# The plates that area-only sizing draws differ, so the plate deck of each class, the
# two hold plates sized from the same fits and the switches' drawn hold plates run
# again; the ladders, C-V curves and playback do not, and the drawn bit plate takes the
# value of its sized run at the sizing corner.
test faults-1.1 {a fault build on a copy that shares the cache runs only the decks that the patch changes, counted} -setup {
    set copy [project_copy]
} -body {
    lassign [accrue_in $copy caps] clean_code clean_run clean_cached
    exec patch -d $copy -p1 --batch --forward -i [accrue::path tests faults area_only_sizing.patch]
    set before [cache_count $copy]
    lassign [accrue_in $copy caps] code run cached output
    set labels [lmap line [split $output \n] {
        if {![regexp {^(.*?)\s+\d+ points\s+\S+ s\s+run\s} $line -> label]} continue
        set label
    }]
    list $clean_code $clean_run [expr {$clean_cached > 0}] $code \
        [expr {$run > 0}] [expr {$run == [cache_count $copy] - $before}] [expr {$run + $cached == $clean_cached}] \
        [lsort $labels]
} -cleanup {
    file delete -force $copy
} -result {0 0 1 0 1 1 1 {{cap_mim_m3_1 tt_025C_1v80 plates} {cap_mim_m3_2 tt_025C_1v80 plates} {hold plate accrue_sample_mim tt_025C_1v80} {hold plate accrue_sample_pmos tt_025C_1v80} {hold plate mim tt_025C_1v80} {hold plate pfet tt_025C_1v80} {nfet_gate tt_025C_1v80 plates} {pfet_gate tt_025C_1v80 plates}}}

# The fault that CI found slowest: its build and command run no deck at all, because
# the patch changes only the energy sum, and the check still catches it.
test faults-1.2 {the load-charge fault runs no deck on a copy that shares the cache, and is caught} -setup {
    set copy [project_copy]
    foreach folder {cells char} {
        file copy [accrue::path build $folder] [file join $copy build $folder]
    }
} -body {
    exec patch -d $copy -p1 --batch --forward -i [accrue::path tests faults load_charge_left_in.patch]
    lassign [accrue_in $copy char --grids lib/accrue_tt_025C_1v80.lib] char_code char_run
    lassign [accrue_in $copy lib] lib_code
    lassign [accrue_in $copy check energy] code run cached output
    list $char_code $char_run $lib_code $code $run [expr {$cached > 0}] [string match "*energy check failed*" $output]
} -cleanup {
    file delete -force $copy
} -result {0 0 0 1 0 1 1}

cleanupTests
