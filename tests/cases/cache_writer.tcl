lassign $argv root start keys rounds
source -encoding utf-8 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl accrue.tcl]
set ::env(ACCRUE_CACHE) $root

# Both writers poll for the start file so that they begin together. A writer
# that is never released gives up after a minute rather than hang the test.
set polls 0
while {![file exists $start]} {
    if {[incr polls] > 6000} {
        puts stderr "no start file $start"
        exit 2
    }
    after 10
}

# every key in turn, round after round
for {set round 0} {$round < $rounds} {incr round} {
    for {set index 0} {$index < $keys} {incr index} {
        set text "* cache writer deck $index"
        set result {}
        for {set point 1} {$point <= 40} {incr point} {
            dict set result p${point}_value $index.$point
        }
        cache::store [cache::key $text] $text $result
    }
}
puts "stored [expr {$keys * $rounds}]"
