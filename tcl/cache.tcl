namespace eval cache {}

proc cache::root {} {
    if {[info exists ::env(ACCRUE_CACHE)] && $::env(ACCRUE_CACHE) ne ""} {
        return $::env(ACCRUE_CACHE)
    }
    return [accrue::path build cache]
}

proc cache::key {text} {
    return [util::sha256_text $text]
}

# A stored entry is used only when its result file reads back whole; a missing
# or garbled entry is removed and counts as absent.
proc cache::lookup {key expect} {
    set folder [file join [root] $key]
    if {![file isdirectory $folder]} {
        return {}
    }
    if {[catch {cache::read_result [file join $folder result.txt] $expect} result]} {
        file delete -force $folder
        return {}
    }
    return $result
}

proc cache::read_result {path expect} {
    set result [dict create]
    set line_number 0
    foreach line [split [util::read_file $path] \n] {
        incr line_number
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![util::is_number $value]} {
            error "$path:$line_number: garbled line '$line'"
        }
        dict set result $name $value
    }
    foreach name $expect {
        if {![dict exists $result $name]} {
            error "$path: no value for $name"
        }
    }
    return $result
}

# Written to a temporary folder and renamed, so a reader never sees half an entry.
# Where two workers store the same key, the first rename wins and the other copy is dropped.
# seconds, the run's wall time, is kept beside the result for reports of cost.
proc cache::store {key text result {seconds {}}} {
    dict for {name value} $result {
        if {![util::is_number $value]} {
            error "result $name = '$value' is not a number, and the cache would read it back as garbled"
        }
    }
    set folder [file join [root] $key]
    set temporary [file join [root] .tmp.$key.[pid].[clock microseconds]]
    file mkdir $temporary
    util::write_file [file join $temporary deck.sp] $text
    set lines {}
    dict for {name value} $result {
        lappend lines "$name = $value"
    }
    util::write_file [file join $temporary result.txt] [join $lines \n]\n
    if {$seconds ne ""} {
        util::write_file [file join $temporary seconds.txt] [format %.2f $seconds]\n
    }
    # mv -T is one rename(2), which fails on an existing non-empty folder.
    if {[catch {exec mv -T $temporary $folder}]} {
        file delete -force $temporary
    }
    return $folder
}

# The wall time of the run that stored an entry, or nothing where none was kept.
proc cache::seconds {key} {
    set path [file join [root] $key seconds.txt]
    if {![file exists $path]} {
        return {}
    }
    set value [string trim [util::read_file $path]]
    if {![util::is_number $value]} {
        error "$path: garbled run time '$value'"
    }
    return $value
}
