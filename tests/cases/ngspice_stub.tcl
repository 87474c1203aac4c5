# A stand-in for ngspice that reads a stub deck (tests/cases/stub.sp) and prints what
# ngspice would: each point's mark and each printed value, taken from its alterparam
# lines. It counts steps, never seconds. Arguments: the event log, then the deck.
lassign $argv events deck
set channel [open $deck r]
set text [read $channel]
close $channel
regexp -line {^\* accrue stub (.*)$} $text -> label

proc note {events text} {
    set channel [open $events a]
    puts $channel $text
    close $channel
}

# A wait polls for its file a fixed number of times at most.
set wait {}
set touch {}
set fail 0
regexp -line {^\* wait (\S*)\s*$} $text -> wait
regexp -line {^\* touch (\S*)\s*$} $text -> touch
regexp -line {^\* fail (\S*)\s*$} $text -> fail
note $events "start $label"
if {$wait ne ""} {
    set polls 0
    while {![file exists $wait]} {
        if {[incr polls] > 3000} {
            note $events "gave up $label"
            puts "Error: no file $wait"
            exit 1
        }
        after 10
    }
}

set values {}
set steps 0
foreach line [split $text \n] {
    if {[regexp {^alterparam (\S+) = (\S+)$} $line -> name value]} {
        dict set values $name $value
        if {$name eq "steps"} {
            for {set step 0} {$step < $value} {incr step} {
                incr steps
            }
        }
    } elseif {[regexp {^print (\S+)_mark$} $line -> point]} {
        puts "${point}_mark = [dict get $values accrue_mark]"
    } elseif {[regexp {^print (p[0-9]+)_(\S+)$} $line -> point name]} {
        puts "${point}_$name = [dict get $values $name]"
    }
}
if {$touch ne ""} {
    close [open $touch w]
}
note $events "end $label $steps"
if {$fail ne "" && $fail ne "0"} {
    puts "Error: a stub that fails"
    exit 1
}
