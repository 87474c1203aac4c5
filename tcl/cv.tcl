namespace eval cv {
    variable eps0 8.8541878128e-12   ;# F/m
    variable side 10                 ;# um, square gate of the C-V runs
    variable playback_limit 1e-3
}

# The name that a report gives a class's device: its short name where the adapter gives one
proc cv::device_name {class} {
    set entry [caps::class $class]
    return [expr {[dict exists $entry short] ? [dict get $entry short] : [dict get $entry device]}]
}

# The biases of a class's C-V, 0 to the kit's supply in 100 mV steps
proc cv::biases {class} {
    lassign [dict get [caps::class $class] cv] first last
    return [caps::steps $first $last]
}

# HOLD PLATE ROWS
# A setting of the hold-plate rows of a corner's kit (its adapter's hold)
proc cv::hold_setting {corner key} {
    set hold [cv::hold_spec $corner]
    if {![dict exists $hold $key]} {
        error "the hold-plate rows of [config::adapter $corner] give no $key"
    }
    return [dict get $hold $key]
}

proc cv::hold_spec {corner} {
    set adapter [config::adapter $corner]
    if {![info exists ::${adapter}::hold] || ![dict size [set ::${adapter}::hold]]} {
        error "the kit of corner [dict get $corner name] has no hold-plate rows"
    }
    return [set ::${adapter}::hold]
}

proc cv::has_hold {corner} {
    set adapter [config::adapter $corner]
    return [expr {[info exists ::${adapter}::hold] && [dict size [set ::${adapter}::hold]] > 0}]
}

# The hold plate's levels, from low to high in 100 mV steps
proc cv::levels {corner} {
    return [caps::steps [cv::hold_setting $corner low] [cv::hold_setting $corner high]]
}

proc cv::level_span {corner} {
    return "[util::fmt [cv::hold_setting $corner low]] to [util::fmt [cv::hold_setting $corner high]] V"
}

# OXIDE
# showmod prints the bound model's name and one line per asked parameter.
proc cv::parse_showmod {text source names} {
    set models [regexp -all -inline -line {^\s*model\s+(\S+)\s*$} $text]
    if {[llength $models] != 2} {
        error "$source: expected one showmod model block, found [expr {[llength $models] / 2}]"
    }
    set values [dict create model [lindex $models 1]]
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s+(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "$source: showmod printed [expr {[llength $found] / 2}] lines for $name, not one"
        }
        set value [lindex $found 1]
        if {![util::is_number $value] || $value <= 0} {
            error "$source: showmod $name '$value' is not a positive number"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# The oxide of the model bound to the C-V deck's gate, by the names that its card uses,
# stored as thickness (m) and permittivity (relative)
proc cv::oxide_post {thickness permittivity folder result} {
    set log [file join $folder out.log]
    set oxide [cv::parse_showmod [util::read_file $log] $log [list $thickness $permittivity]]
    return [dict create thickness [dict get $oxide $thickness] permittivity [dict get $oxide $permittivity]]
}

# Cox in fF/um^2 from the oxide thickness in metres
proc cv::oxide_capacitance {thickness permittivity} {
    variable eps0
    return [expr {$eps0 * $permittivity / $thickness * 1e3}]
}

# Cox*A over the drawn gate, and C at the last bias as a share of it
proc cv::oxide {curve} {
    set cox [cv::oxide_capacitance [dict get $curve thickness] [dict get $curve permittivity]]
    set cox_area [expr {$cox * [dict get $curve side] ** 2}]
    set top [lindex [dict get $curve c] end]
    return [dict create cox $cox cox_area $cox_area top $top share [expr {$top / $cox_area}]]
}

# DECKS
proc cv::cv_deck {class corner {kind C-V}} {
    variable side
    set entry [caps::class $class]
    caps::check_sides $class [list $side] $corner
    set oxide [dict get $entry oxide]
    set points {}
    set index 0
    foreach bias [cv::biases $class] {
        incr index
        lappend points [dict create label p$index params [list side $side bias $bias]]
    }
    set device [dict get $oxide device]
    set deck [deck::make [dict create template cap_cv corner $corner \
        label "$class [dict get $corner name] $kind" \
        fields [dict create device [dict get $entry device] instance [caps::instance $class Xcap gate] \
            oxide_path [string index $device 0].xcap.$device \
            oxide_names "[dict get $oxide thickness] [dict get $oxide permittivity]"] points $points]]
    dict set deck post [list cv::oxide_post [dict get $oxide thickness] [dict get $oxide permittivity]]
    dict set deck stored [concat [dict get $deck expect] thickness permittivity]
    return [caps::with_allowed $deck $class]
}

# The exercise's bench puts the top port on the driven node and bot on ground.
proc cv::hold_deck {plate class plate_side corner {kind ""}} {
    set points {}
    set index 0
    foreach level [cv::levels $corner] {
        incr index
        lappend points [dict create label p$index params [list bias $level]]
    }
    return [caps::with_allowed [deck::make [dict create template hold_plate corner $corner \
        label [string trim "hold plate $plate [dict get $corner name] $kind"] \
        fields [dict create plate $plate side [util::fmt $plate_side] bias [util::fmt [cv::hold_setting $corner bias]] \
            instance [caps::instance $class Xplate top]] \
        points $points]] $class]
}

proc cv::playback_deck {class corner curve} {
    variable side
    set table [cv::spline [dict get $curve biases] [dict get $curve c]]
    set points {}
    set index 0
    foreach bias [dict get [caps::class $class] cv_unseen] {
        incr index
        set farads [expr {[cv::spline_value $table $bias] * 1e-15}]
        lappend points [dict create label p$index params [list side $side bias $bias table_c $farads]]
    }
    return [caps::with_allowed [deck::make [dict create template cap_cv_playback corner $corner \
        label "$class [dict get $corner name] C-V playback" \
        fields [dict create device [dict get [caps::class $class] device] instance [caps::instance $class Xcap gate]] \
        points $points]] $class]
}

proc cv::farads {result name context} {
    return [expr {[util::number [dict get $result $name] $context] * 1e15}]
}

# INTERPOLATION
# A not-a-knot cubic spline through the table. The C-V curves are smooth, so a
# cubic gains two orders over a straight line, and the not-a-knot ends avoid the
# zero curvature that a natural spline forces at 0 V and 1.8 V, where both curves bend.
proc cv::spline {biases values} {
    set count [llength $biases]
    if {$count != [llength $values]} {
        error "C-V table: $count biases against [llength $values] values"
    }
    if {$count < 4} {
        error "C-V table: a cubic needs at least four points, got $count"
    }
    set biases [lmap bias $biases {util::number $bias "C-V table bias"}]
    set values [lmap value $values {util::number $value "C-V table value"}]
    set steps {}
    foreach lower [lrange $biases 0 end-1] upper [lrange $biases 1 end] {
        if {$upper <= $lower} {
            error "C-V table: bias [util::fmt $upper] does not follow [util::fmt $lower]"
        }
        lappend steps [expr {$upper - $lower}]
    }

    # second derivatives, one equation a point
    set rows {}
    set right {}
    set zeros [lrepeat $count 0.0]
    lassign $steps h0 h1
    set row $zeros
    lset row 0 $h1
    lset row 1 [expr {-($h0 + $h1)}]
    lset row 2 $h0
    lappend rows $row
    lappend right 0.0
    for {set i 1} {$i < $count - 1} {incr i} {
        set before [lindex $steps $i-1]
        set after [lindex $steps $i]
        set row $zeros
        lset row $i-1 $before
        lset row $i [expr {2.0 * ($before + $after)}]
        lset row $i+1 $after
        lappend rows $row
        lappend right [expr {6.0 * (([lindex $values $i+1] - [lindex $values $i]) / $after
            - ([lindex $values $i] - [lindex $values $i-1]) / $before)}]
    }
    set before [lindex $steps end-1]
    set after [lindex $steps end]
    set row $zeros
    lset row end-2 $after
    lset row end-1 [expr {-($before + $after)}]
    lset row end $before
    lappend rows $row
    lappend right 0.0
    return [dict create biases $biases values $values curvature [cv::solve $rows $right]]
}

# Gaussian elimination with partial pivoting
proc cv::solve {rows right} {
    set count [llength $rows]
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $rows $i $k]) > abs([lindex $rows $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $rows $pivot $k] == 0.0} {
            error "C-V table: singular spline system"
        }
        if {$pivot != $k} {
            set swap [lindex $rows $k]
            lset rows $k [lindex $rows $pivot]
            lset rows $pivot $swap
            set swap [lindex $right $k]
            lset right $k [lindex $right $pivot]
            lset right $pivot $swap
        }
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $rows $i $k] / [lindex $rows $k $k]}]
            if {$factor == 0.0} {
                continue
            }
            for {set j $k} {$j < $count} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $k $j]}]
            }
            lset right $i [expr {[lindex $right $i] - $factor * [lindex $right $k]}]
        }
    }
    set solution [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $right $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $rows $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $rows $i $i]}]
    }
    return $solution
}

# The spline is never extrapolated past the table's ends.
proc cv::spline_value {table bias} {
    set bias [util::number $bias "C-V bias"]
    set biases [dict get $table biases]
    set values [dict get $table values]
    set curvature [dict get $table curvature]
    if {$bias < [lindex $biases 0] || $bias > [lindex $biases end]} {
        error "C-V table: bias [util::fmt $bias] V lies outside [util::fmt [lindex $biases 0]] to [util::fmt [lindex $biases end]] V"
    }
    set i 0
    while {$i < [llength $biases] - 2 && $bias > [lindex $biases $i+1]} {
        incr i
    }
    set x0 [lindex $biases $i]
    set x1 [lindex $biases $i+1]
    set y0 [lindex $values $i]
    set y1 [lindex $values $i+1]
    set m0 [lindex $curvature $i]
    set m1 [lindex $curvature $i+1]
    set h [expr {$x1 - $x0}]
    set a [expr {$x1 - $bias}]
    set b [expr {$bias - $x0}]
    return [expr {($m0 * $a ** 3 + $m1 * $b ** 3) / (6.0 * $h)
        + ($y0 / $h - $m0 * $h / 6.0) * $a + ($y1 / $h - $m1 * $h / 6.0) * $b}]
}


# HOLD PLATE FIGURES
proc cv::hold_error {measured target} {
    return [expr {($measured - $target) / double($target)}]
}

proc cv::hold_passes {error tolerance} {
    return [expr {abs($error) <= $tolerance}]
}

# levels: bias -> C. Variation is (largest - smallest) / C at the reference bias.
proc cv::variation {levels reference} {
    set values {}
    set at_reference {}
    dict for {bias value} $levels {
        set value [util::number $value "C at $bias V"]
        lappend values $value
        if {abs($bias - $reference) < 1e-9} {
            set at_reference $value
        }
    }
    if {$at_reference eq ""} {
        error "no C at the reference bias [util::fmt $reference] V"
    }
    set largest [tcl::mathfunc::max {*}$values]
    set smallest [tcl::mathfunc::min {*}$values]
    return [dict create largest $largest smallest $smallest reference $at_reference \
        variation [expr {($largest - $smallest) / $at_reference}]]
}

proc cv::variation_passes {variation limit} {
    return [expr {$variation <= $limit}]
}

# rows: the kit's hold-plate rows (target, bias, tolerance and variation)
proc cv::hold_figures {plate rows} {
    set figures [cv::variation [dict get $plate levels] [dict get $rows bias]]
    set error [cv::hold_error [dict get $figures reference] [dict get $rows target]]
    return [dict merge $figures [dict create error $error \
        value_pass [cv::hold_passes $error [dict get $rows tolerance]] \
        variation_pass [cv::variation_passes [dict get $figures variation] [dict get $rows variation]]]]
}

proc cv::playback_error {ideal device} {
    return [expr {($ideal - $device) / double($device)}]
}

proc cv::playback_passes {error} {
    variable playback_limit
    return [expr {abs($error) <= $playback_limit}]
}

# BUILD
proc cv::results_path {corner_name} {
    return [accrue::path build caps $corner_name.cv.txt]
}

proc cv::svg_path {corner_name} {
    return [accrue::path reports cv_$corner_name.svg]
}

proc cv::command_line {} {
    if {![info exists ::argv0] || $::argv0 eq ""} {
        return "an interactive tclsh"
    }
    set program [file normalize $::argv0]
    set root [accrue::path]
    if {[string first $root/ $program] == 0} {
        set program [string range $program [string length $root]+1 end]
    }
    return [string trim "tclsh $program [join $::argv]"]
}

proc cv::curve {class result} {
    variable side
    set biases [cv::biases $class]
    set values {}
    set ratios {}
    set index 0
    foreach bias $biases {
        incr index
        lappend values [cv::farads $result p${index}_c "$class at $bias V"]
        lappend ratios [util::number [dict get $result p${index}_re_im] "$class at $bias V"]
    }
    set oxide [dict get [caps::class $class] oxide]
    return [dict create device [dict get [caps::class $class] device] side $side biases $biases \
        c $values re_im $ratios thickness [dict get $result thickness] permittivity [dict get $result permittivity] \
        thickness_name [dict get $oxide thickness] permittivity_name [dict get $oxide permittivity]]
}

proc cv::hold_plate {name class plate_side judged corner result} {
    set levels [dict create]
    set ratios [dict create]
    set index 0
    foreach level [cv::levels $corner] {
        incr index
        dict set levels $level [cv::farads $result p${index}_c "hold plate $name at $level V"]
        dict set ratios $level [util::number [dict get $result p${index}_re_im] "hold plate $name at $level V"]
    }
    return [dict create class $class device [dict get [caps::class $class] device] side $plate_side \
        judged $judged levels $levels re_im $ratios]
}

proc cv::playback_rows {class curve result} {
    set table [cv::spline [dict get $curve biases] [dict get $curve c]]
    set rows {}
    set index 0
    foreach bias [dict get [caps::class $class] cv_unseen] {
        incr index
        lappend rows [dict create bias $bias table [cv::spline_value $table $bias] \
            device [cv::farads $result p${index}_device "$class playback at $bias V"] \
            ideal [cv::farads $result p${index}_ideal "$class playback at $bias V"] \
            re_im [util::number [dict get $result p${index}_re_im] "$class playback at $bias V"]]
    }
    return $rows
}

# At the sizing corner: the C-V of every class that runs one and its playback, and each
# hold plate of the kit's rows, sized from its class's ladder at the rows' target or
# drawn at a side of its own.
proc cv::build {corner} {
    set corner_name [dict get $corner name]
    set classes [caps::cv_classes $corner]
    set hold [expr {[cv::has_hold $corner] ? [cv::hold_spec $corner] : {}}]
    set hold_plates [expr {[dict size $hold] ? [dict get $hold plates] : {}}]

    # C-V curves and the ladders of the sized hold plates, one pool
    set ladder_classes {}
    dict for {name plate} $hold_plates {
        set class [dict get $plate class]
        if {![dict exists $plate side] && $class ni $ladder_classes} {
            lappend ladder_classes $class
        }
    }
    set decks [lmap class $classes {cv::cv_deck $class $corner}]
    foreach class $ladder_classes {
        lappend decks [caps::deck $class $corner [dict get [caps::class $class] ladder] ladder]
    }
    set results [run::decks $decks]
    set curves [dict create]
    foreach class $classes result [lrange $results 0 [llength $classes]-1] {
        dict set curves $class [cv::curve $class $result]
    }

    # sizing: a MOS plate is sized at the rows' bias, which its class ladder must share
    set sizing [dict create]
    foreach class $ladder_classes result [lrange $results [llength $classes] end] {
        set entry [caps::class $class]
        if {[dict get $entry kind] eq "mos" && [dict get $entry bias] != [dict get $hold bias]} {
            error "$class: the class ladder is biased at [dict get $entry bias] V, not the hold plate's [dict get $hold bias] V"
        }
        set sides [dict get $entry ladder]
        set plates [caps::plates_from $class $sides $result]
        set values [lmap gate_side $sides {dict get $plates $gate_side c}]
        set fit [caps::fit $sides $values]
        set side [caps::drawn_side $corner [caps::size $fit [dict get $hold target]]]
        dict set sizing $class [dict create class $class bias [dict get $entry bias] sides $sides values $values \
            area [dict get $fit area] edge [dict get $fit edge] const [dict get $fit const] \
            residuals [dict get $fit residuals] side $side]
    }

    # hold plates and playback, one pool
    set drawn [dict create]
    dict for {name plate} $hold_plates {
        set class [dict get $plate class]
        set side [expr {[dict exists $plate side] ? [dict get $plate side] : [dict get $sizing $class side]}]
        caps::check_sides $class [list $side] $corner
        dict set drawn $name [list $class $side [dict get $plate judged]]
    }
    set decks {}
    dict for {name entry} $drawn {
        lassign $entry class side
        lappend decks [cv::hold_deck $name $class $side $corner]
    }
    foreach class $classes {
        lappend decks [cv::playback_deck $class $corner [dict get $curves $class]]
    }
    set results [run::decks $decks]
    set plates [dict create]
    set index 0
    dict for {name entry} $drawn {
        lassign $entry class side judged
        dict set plates $name [cv::hold_plate $name $class $side $judged $corner [lindex $results $index]]
        incr index
    }
    set playback [dict create]
    foreach class $classes {
        dict set playback $class [cv::playback_rows $class [dict get $curves $class] [lindex $results $index]]
        incr index
    }

    set result [dict create corner $corner_name temp [dict get $corner temp] vdd [dict get $corner vdd] \
        simulator [deck::ngspice_version] command [cv::command_line] commit [util::commit] \
        curves $curves rows [dict remove $hold plates] titles [dict map {name entry} $hold_plates {dict get $entry title}] \
        sizing $sizing hold $plates playback $playback]
    util::write_file [cv::results_path $corner_name] $result\n
    if {[dict size $curves]} {
        cv::write_svg $result [cv::svg_path $corner_name]
    }
    return $result
}

# CHECK
# Every figure that the check judges is read back and its numbers tested, so a
# file cut short or edited by hand fails here rather than passing on a stale flag.
proc cv::read_results {path} {
    if {![file exists $path]} {
        error "no C-V results $path: run 'accrue caps' first"
    }
    set result [string trim [util::read_file $path]]
    if {[catch {dict size $result}] || ![dict exists $result corner] || ![dict exists $result hold]
        || ![dict exists $result playback] || ![dict exists $result rows]} {
        error "$path: garbled C-V results"
    }
    dict for {name plate} [dict get $result hold] {
        if {[catch {dict get $plate levels} levels] || [catch {dict size $levels}] || ![dict exists $plate judged]} {
            error "$path: garbled C-V results (hold plate $name)"
        }
        if {![dict size $levels]} {
            error "$path: garbled C-V results (no levels of the hold plate $name)"
        }
        dict for {level value} $levels {
            if {![util::is_number $value]} {
                error "$path: garbled C-V results (no number for the hold plate $name at $level V)"
            }
        }
    }
    dict for {class rows} [dict get $result playback] {
        set seen {}
        foreach row $rows {
            if {[catch {dict size $row}]} {
                error "$path: garbled C-V results (playback row of $class)"
            }
            foreach key {bias device ideal} {
                if {![dict exists $row $key] || ![util::is_number [dict get $row $key]]} {
                    error "$path: garbled C-V results ($class playback row without a number for $key)"
                }
            }
            lappend seen [util::fmt [dict get $row bias]]
        }
        foreach bias [dict get [caps::class $class] cv_unseen] {
            if {[util::fmt $bias] ni $seen} {
                error "$path: garbled C-V results (no $class playback at $bias V)"
            }
        }
    }
    return $result
}

proc cv::check {corner {path ""}} {
    variable playback_limit
    set corner_name [dict get $corner name]
    set adapter [config::adapter $corner]
    if {$corner_name ne [set ${adapter}::sizing_corner]} {
        return 0
    }
    if {$path eq ""} {
        set path [cv::results_path $corner_name]
    }
    set result [cv::read_results $path]
    set rows [dict get $result rows]
    set misses {}
    set count 0

    # hold plates that the rows judge
    dict for {name plate} [dict get $result hold] {
        if {![dict get $plate judged]} {
            continue
        }
        incr count 2
        set figures [cv::hold_figures $plate $rows]
        set error [dict get $figures error]
        set verdict [expr {[dict get $figures value_pass] ? "pass" : "MISS"}]
        puts [format "%-34s %10.4f fF  target %.1f fF  error %+.3f %%  %s" "hold plate $name at [util::fmt [dict get $rows bias]] V" \
            [dict get $figures reference] [dict get $rows target] [expr {100 * $error}] $verdict]
        if {$verdict ne "pass"} {
            lappend misses [format "hold plate %s %.4f fF is %+.3f %% from %.1f fF (limit %s %%)" $name \
                [dict get $figures reference] [expr {100 * $error}] [dict get $rows target] \
                [util::fmt [expr {100 * [dict get $rows tolerance]}]]]
        }
        set variation [dict get $figures variation]
        set verdict [expr {[dict get $figures variation_pass] ? "pass" : "MISS"}]
        puts [format "%-34s %10.4f %%  from %.4f to %.4f fF  %s" "hold plate $name [util::fmt [dict get $rows low]] to [util::fmt [dict get $rows high]] V" \
            [expr {100 * $variation}] [dict get $figures smallest] [dict get $figures largest] $verdict]
        if {$verdict ne "pass"} {
            lappend misses [format "hold plate %s varies %.4f %% over %s to %s V (limit %s %%)" $name \
                [expr {100 * $variation}] [util::fmt [dict get $rows low]] [util::fmt [dict get $rows high]] \
                [util::fmt [expr {100 * [dict get $rows variation]}]]]
        }
    }

    # playback
    set playback_misses {}
    dict for {class rows} [dict get $result playback] {
        foreach row $rows {
            incr count
            set bias [dict get $row bias]
            set error [cv::playback_error [dict get $row ideal] [dict get $row device]]
            set verdict [expr {[cv::playback_passes $error] ? "pass" : "MISS"}]
            puts [format "%-34s device %9.4f fF  table %9.4f fF  error %+.4f %%  %s" \
                "playback $class at [util::fmt $bias] V" [dict get $row device] [dict get $row ideal] \
                [expr {100 * $error}] $verdict]
            if {$verdict ne "pass"} {
                dict set playback_misses $class/[util::fmt $bias]V [format "%s playback at %s V misses by %+.4f %% (limit %s %%)" \
                    $class [util::fmt $bias] [expr {100 * $error}] [util::fmt [expr {100 * $playback_limit}]]]
            }
        }
    }
    set verdict [config::judge_misses miss:caps:cv_playback: $playback_misses \
        [lmap class [dict keys [dict get $result playback]] {string cat $class/}]]
    foreach line [dict get $verdict listed] {
        puts "listed miss: $line"
    }
    lappend misses {*}[dict get $verdict failures]
    flush stdout
    if {[llength $misses]} {
        error "C-V check at $corner_name: [join $misses {; }]"
    }
    return $count
}

# PLOT
proc cv::write_svg {result path} {
    set width 720
    set height 460
    set left 70
    set right 170
    set top 30
    set bottom 60
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]

    # scales
    set ceiling 0.0
    dict for {class curve} [dict get $result curves] {
        set ceiling [tcl::mathfunc::max $ceiling [dict get [cv::oxide $curve] cox_area] {*}[dict get $curve c]]
    }
    set ceiling [expr {100.0 * ceil($ceiling / 100.0)}]
    set top_bias 0.0
    dict for {class curve} [dict get $result curves] {
        set top_bias [tcl::mathfunc::max $top_bias [lindex [dict get $curve biases] end]]
    }
    set x_of [list apply {{left plot_width top_bias volts} {expr {$left + $plot_width * $volts / $top_bias}}} $left $plot_width $top_bias]
    set y_of [list apply {{top plot_height ceiling value} {expr {$top + $plot_height * (1.0 - $value / $ceiling)}}} \
        $top $plot_height $ceiling]

    # XML forbids a double hyphen inside a comment, so option dashes are spaced
    # there and the command is kept whole in the desc element.
    set command [dict get $result command]
    set lines [list {<?xml version="1.0" encoding="UTF-8"?>} \
        "<!-- Generated by [string map {-- {- -}} $command] through cv::build (tcl/cv.tcl) at [dict get $result commit]. -->" \
        [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d" font-family="sans-serif" font-size="12">} \
            $width $height $width $height] \
        "<title>MOS gate capacitance against gate voltage, [dict get $result corner]</title>" \
        "<desc>[cv::xml_text "Written by $command from build/caps/[dict get $result corner].cv.txt"]</desc>" \
        [format {<rect x="%d" y="%d" width="%d" height="%d" fill="none" stroke="#000"/>} $left $top $plot_width $plot_height]]

    # grid and ticks
    for {set tenth 0} {$tenth <= round(10 * $top_bias)} {incr tenth 2} {
        set x [format %.2f [{*}$x_of [expr {$tenth / 10.0}]]]
        lappend lines [format {<line x1="%s" y1="%d" x2="%s" y2="%d" stroke="#ddd"/>} $x $top $x [expr {$top + $plot_height}]] \
            [format {<text x="%s" y="%d" text-anchor="middle">%.1f</text>} $x [expr {$top + $plot_height + 18}] [expr {$tenth / 10.0}]]
    }
    for {set value 0} {$value <= $ceiling} {incr value 100} {
        set y [format %.2f [{*}$y_of $value]]
        lappend lines [format {<line x1="%d" y1="%s" x2="%d" y2="%s" stroke="#ddd"/>} $left $y [expr {$left + $plot_width}] $y] \
            [format {<text x="%d" y="%s" text-anchor="end" dy="4">%d</text>} [expr {$left - 8}] $y $value]
    }
    lappend lines [format {<text x="%d" y="%d" text-anchor="middle">gate voltage (V)</text>} \
            [expr {$left + $plot_width / 2}] [expr {$height - 18}]] \
        [format {<text x="18" y="%d" text-anchor="middle" transform="rotate(-90 18 %d)">C (fF)</text>} \
            [expr {$top + $plot_height / 2}] [expr {$top + $plot_height / 2}]]

    # curves and Cox*A lines
    set colours {#1f5fa8 #b8461b #2e8540 #6b3fa0}
    set row 0
    dict for {class curve} [dict get $result curves] {
        set colour [lindex $colours [expr {$row % [llength $colours]}]]
        set name [cv::device_name $class]
        set points {}
        foreach bias [dict get $curve biases] value [dict get $curve c] {
            set x [format %.2f [{*}$x_of $bias]]
            set y [format %.2f [{*}$y_of $value]]
            lappend points $x,$y
            lappend lines [format {<circle cx="%s" cy="%s" r="2.5" fill="%s"/>} $x $y $colour]
        }
        lappend lines [format {<polyline points="%s" fill="none" stroke="%s" stroke-width="1.5"/>} [join $points] $colour]
        set side [dict get $curve side]
        set cox_area [dict get [cv::oxide $curve] cox_area]
        set y [format %.2f [{*}$y_of $cox_area]]
        lappend lines [format {<line x1="%d" y1="%s" x2="%d" y2="%s" stroke="%s" stroke-dasharray="6 4"/>} \
            $left $y [expr {$left + $plot_width}] $y $colour]

        # legend
        set legend_x [expr {$left + $plot_width + 14}]
        set legend_y [expr {$top + 14 + 44 * $row}]
        lappend lines [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="%s" stroke-width="1.5"/>} \
                $legend_x $legend_y [expr {$legend_x + 24}] $legend_y $colour] \
            [format {<text x="%d" y="%d" dy="4">%s C</text>} [expr {$legend_x + 30}] $legend_y $name] \
            [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="%s" stroke-dasharray="6 4"/>} \
                $legend_x [expr {$legend_y + 18}] [expr {$legend_x + 24}] [expr {$legend_y + 18}] $colour] \
            [format {<text x="%d" y="%d" dy="4">Cox·A %.1f fF</text>} [expr {$legend_x + 30}] [expr {$legend_y + 18}] $cox_area]
        incr row
    }
    lappend lines [format {<text x="%d" y="%d" dy="4">%s µm × %s µm gate</text>} \
        [expr {$left + $plot_width + 14}] [expr {$top + 14 + 44 * $row}] $side $side] "</svg>"
    return [util::write_file $path [join $lines \n]\n]
}

proc cv::xml_text {text} {
    return [string map {& &amp; < &lt; > &gt;} $text]
}

# REPORT
proc cv::report_lines {result} {
    set lines {}
    if {[dict size [dict get $result curves]]} {
        lappend lines {*}[cv::curve_lines $result]
    }
    if {[dict size [dict get $result hold]]} {
        lappend lines {*}[cv::hold_lines $result]
    }
    if {[dict size [dict get $result playback]]} {
        lappend lines {*}[cv::playback_lines $result]
    }
    return $lines
}

proc cv::curve_lines {result} {
    set micro \u00b5
    set corner_name [dict get $result corner]
    set temp [util::fmt [dict get $result temp]]
    set curves [dict get $result curves]
    set first [lindex [dict values $curves] 0]
    set side [dict get $first side]
    set top [util::fmt [lindex [dict get $first biases] end]]
    set thickness [dict get $first thickness_name]
    set permittivity [dict get $first permittivity_name]
    set lines [list "## MOS C-V" "" \
        "These figures were made by `[dict get $result command]` on [dict get $result commit], with [dict get $result simulator] on the kit's models at $corner_name ($temp \u00b0C)." \
        "Each gate is a $side \u00d7 $side ${micro}m square with the gate on the driven node and source, drain and body (or well) on ground." \
        "C = |I|/(2\u03c0f) with 1 V AC at 1 MHz on top of the gate bias, and Re(I)/Im(I) is printed beside it." \
        "Each class runs in one session, and the model's $thickness and $permittivity are read back by `showmod` on the instance in that session." "" \
        "!\[C-V curves at $corner_name\](cv_$corner_name.svg)" "" \
        "| gate (V) | [join [lmap class [dict keys $curves] {string cat "[cv::device_name $class] C (fF) | Re(I)/Im(I)"}] { | }] |" \
        "|---:|[string repeat ---:|---:| [dict size $curves]]"]
    foreach bias [dict get $first biases] index [lsearch -all [dict get $first biases] *] {
        set cells {}
        dict for {class curve} $curves {
            lappend cells [format "%.4f | %.2e" [lindex [dict get $curve c] $index] [lindex [dict get $curve re_im] $index]]
        }
        lappend lines [format "| %.1f | %s |" $bias [join $cells { | }]]
    }
    lappend lines "" "Cox = \u03b50\u00b7$permittivity/$thickness, and the plateau is C at $top V as a share of Cox\u00b7A over the drawn gate." "" \
        "| class | $thickness (nm) | $permittivity | Cox (fF/${micro}m\u00b2) | Cox\u00b7A (fF) | C at $top V (fF) | share of Cox\u00b7A |" \
        "|---|---:|---:|---:|---:|---:|---:|"
    dict for {class curve} $curves {
        set oxide [cv::oxide $curve]
        lappend lines [format "| %s | %.4f | %s | %.4f | %.2f | %.4f | %.2f %% |" [cv::device_name $class] \
            [expr {[dict get $curve thickness] * 1e9}] [util::fmt [dict get $curve permittivity]] [dict get $oxide cox] \
            [dict get $oxide cox_area] [dict get $oxide top] [expr {100 * [dict get $oxide share]}]]
    }
    lappend lines ""
    return $lines
}

proc cv::hold_lines {result} {
    set micro \u00b5
    set rows [dict get $result rows]
    set bias [util::fmt [dict get $rows bias]]
    set hold [dict get $result hold]
    set titles [dict get $result titles]
    set lines [list "## Hold plates" "" \
        "The rows come from [dict get $rows source]." \
        "C = \u2212Im(I)/(2\u03c0f) with 1 V AC at 1 kHz on top, the bottom at 0 V and the top biased at [dict size [dict get [lindex [dict values $hold] 0] levels]] levels from [util::fmt [dict get $rows low]] V to [util::fmt [dict get $rows high]] V in one session a plate." \
        "C at $bias V must lie within [util::fmt [expr {100 * [dict get $rows tolerance]}]] % of [util::fmt [expr {[dict get $rows target] / 1000}]] pF, and (largest C \u2212 smallest C) / C at $bias V must be at most [util::fmt [expr {100 * [dict get $rows variation]}]] %." \
        "Only the plates that the kit marks as judged are held to both rows. The others are reported, because a MOS gate follows its bias and is not expected to meet the variation row." ""]
    dict for {class sizing} [dict get $result sizing] {
        set names [lmap name [dict keys $hold] {
            if {[dict get $hold $name class] ne $class || [dict get $hold $name side] != [dict get $sizing side]} continue
            dict get $titles $name
        }]
        lappend lines [format "The %s plate is sized from the %s ladder at %s V (sides %s ${micro}m, 1 MHz, |I|), fitted as area\u00b7s\u00b2 + edge\u00b7s + const (area %.6f fF/${micro}m\u00b2, edge %.6f fF/${micro}m, const %.6f fF), to a side of %s ${micro}m." \
            [join $names {, }] $class [util::fmt [dict get $sizing bias]] [join [dict get $sizing sides] {, }] \
            [dict get $sizing area] [dict get $sizing edge] [dict get $sizing const] [dict get $sizing side]]
    }
    lappend lines ""
    dict for {class sizing} [dict get $result sizing] {
        if {[dict get [caps::class $class] kind] ne "mos"} {
            continue
        }
        lappend lines "| $class ladder side (${micro}m) | C at [util::fmt [dict get $sizing bias]] V (fF) | residual (fF) |" "|---:|---:|---:|"
        foreach gate_side [dict get $sizing sides] value [dict get $sizing values] residual [dict get $sizing residuals] {
            lappend lines [format "| %s | %.4f | %+.4f |" $gate_side $value $residual]
        }
        lappend lines ""
    }
    lappend lines \
        "| plate | side (${micro}m) | C at $bias V (fF) | error | smallest (fF) | largest (fF) | variation | C row | variation row |" \
        "|---|---:|---:|---:|---:|---:|---:|---|---|"
    dict for {name plate} $hold {
        set figures [cv::hold_figures $plate $rows]
        if {[dict get $plate judged]} {
            set value_word [expr {[dict get $figures value_pass] ? "pass" : "miss"}]
            set variation_word [expr {[dict get $figures variation_pass] ? "pass" : "miss"}]
        } else {
            set value_word [expr {[dict get $figures value_pass] ? "inside, reported" : "outside, reported"}]
            set variation_word [expr {[dict get $figures variation_pass] ? "inside, reported" : "outside, reported"}]
        }
        lappend lines [format "| %s | %s | %.4f | %+.3f %% | %.4f | %.4f | %.4f %% | %s | %s |" \
            [dict get $titles $name] [util::fmt [dict get $plate side]] [dict get $figures reference] \
            [expr {100 * [dict get $figures error]}] [dict get $figures smallest] [dict get $figures largest] \
            [expr {100 * [dict get $figures variation]}] $value_word $variation_word]
    }
    lappend lines "" "| top (V) | [join [lmap name [dict keys $hold] {dict get $titles $name}] { (fF) | }] (fF) |" \
        "|---:|[string repeat ---:| [dict size $hold]]"
    foreach level [dict keys [dict get [lindex [dict values $hold] 0] levels]] {
        lappend lines "| [format %.1f $level] | [join [lmap name [dict keys $hold] {format %.4f [dict get $hold $name levels $level]}] { | }] |"
    }
    lappend lines ""
    return $lines
}

proc cv::playback_lines {result} {
    variable playback_limit
    set playback [dict get $result playback]
    set first [lindex [dict values [dict get $result curves]] 0]
    set count [llength [dict get $first biases]]
    set low [util::fmt [lindex [dict get $first biases] 0]]
    set high [util::fmt [lindex [dict get $first biases] end]]
    set misses {}
    set lines [list "## C-V playback" "" \
        "Each C-V table is played back in ngspice as an ideal capacitor, whose value is the table interpolated at a bias that the table never saw, against the device at that bias." \
        "Both are measured in one session by the same AC method as the C-V runs, and the ideal element must land within [util::fmt [expr {100 * $playback_limit}]] % of the device." \
        "The table is interpolated by a not-a-knot cubic spline through its $count points. The curves are smooth, so a cubic gains two orders of accuracy over a straight line, and the not-a-knot ends avoid the zero curvature that a natural spline forces at $low V and $high V, where the curves still bend." "" \
        "| class | bias (V) | device (fF) | table (fF) | ideal in ngspice (fF) | error | result |" \
        "|---|---:|---:|---:|---:|---:|---|"]
    dict for {class rows} $playback {
        foreach row $rows {
            set error [cv::playback_error [dict get $row ideal] [dict get $row device]]
            set passes [cv::playback_passes $error]
            lappend lines [format "| %s | %s | %.4f | %.4f | %.4f | %+.4f %% | %s |" [cv::device_name $class] \
                [util::fmt [dict get $row bias]] [dict get $row device] [dict get $row table] [dict get $row ideal] \
                [expr {100 * $error}] [expr {$passes ? "pass" : "miss"}]]
            if {!$passes} {
                lappend misses [format "%s at %s V misses by %+.4f %%" [cv::device_name $class] \
                    [util::fmt [dict get $row bias]] [expr {100 * $error}]]
            }
        }
    }
    lappend lines ""
    if {[llength $misses]} {
        lappend lines "These playback points miss the [util::fmt [expr {100 * $playback_limit}]] % limit with the 100 mV table:" ""
        foreach message $misses {
            lappend lines "- $message"
        }
        lappend lines ""
    }
    return $lines
}
