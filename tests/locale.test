source [file join [file dirname [info script]] common.tcl]

# A child tclsh writes the same report under a given locale. LC_ALL and LC_CTYPE are
# cleared, because either would override LANG.
proc report_under {lang} {
    set path [file join [tcltest::temporaryDirectory] locale_[string map {. _} $lang].md]
    set printed [exec env -u LC_ALL -u LC_CTYPE LANG=$lang [info nameofexecutable] \
        [accrue::path tests cases locale_report.tcl] $path]
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    file delete $path
    return [list $bytes $printed]
}

proc holds_bytes {bytes text} {
    return [expr {[string first [encoding convertto utf-8 $text] $bytes] >= 0}]
}

test locale-1.1 {a report written under LANG=C equals the one written under C.UTF-8, byte for byte} -body {
    lassign [report_under C] plain plain_printed
    lassign [report_under C.UTF-8] wide wide_printed
    list [expr {$plain eq $wide}] [holds_bytes $plain "R\u00b7C on Z"] [holds_bytes $plain "25.0 \u03a9"] \
        [expr {$plain_printed eq $wide_printed}] [string match "*R\u00b7C on Z*25.0 \u03a9*" $plain_printed]
} -result {1 1 1 1 1}

test locale-1.2 {a test file run by tests/all.tcl keeps its literal degree sign under any locale} -body {
    expr {"°C" eq "\u00b0C"}
} -result 1

cleanupTests
