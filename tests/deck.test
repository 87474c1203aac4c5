source [file join [file dirname [info script]] common.tcl]

test deck-1.1 {a field left unfilled names its template line} -body {
    deck::fill "* title\nR1 a b {value}\n" {} decks/example.sp
} -returnCodes error -result {decks/example.sp:2: no value for the field {value}}

cleanupTests
