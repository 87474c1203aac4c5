namespace eval cv {
    variable eps0 8.8541878128e-12   ;# F/m
    variable side 10                 ;# um, square gate of the C-V runs

    # HOLD PLATE ROWS
    variable hold_target 1500.0      ;# fF
    variable hold_bias 0.9
    variable hold_tolerance 0.03
    variable variation_limit 0.01
    variable example_side 13.8
    variable document_temp 27        ;# C, ngspice's default and the exercise grader's

    # PLAYBACK
    # Unseen biases, with four in the steep part of the nfet curve and one in the last interval
    variable playback_biases {0.05 0.35 0.45 0.55 0.65 0.95 1.45 1.75}
    variable playback_limit 1e-3

    # DOCUMENTS
    variable documents {
        nfet_0v {value 220.7182 unit fF source {"Capacitors on a chip", MOS capacitance and gate voltage}}
        nfet_1v8 {value 787.6883 unit fF source {"Lab 02: How big is a picofarad?", Part 5}}
        toxe {value 4.148 unit nm source {"Capacitors on a chip", MOS capacitance and gate voltage}}
        cox {value 8.3247 unit fF/um2 source {"Capacitors on a chip", MOS capacitance and gate voltage}}
        cox_area {value 832.46 unit fF source {"Capacitors on a chip", MOS capacitance and gate voltage}}
        share {value 94.6 unit % source {"Capacitors on a chip", MOS capacitance and gate voltage}}
        example_c {value 1516 unit fF source {"Holdcap: a filter capacitor whose value follows the signal voltage (design exercise)", Example 3}}
        example_variation {value 18.52 unit % source {"Holdcap: a filter capacitor whose value follows the signal voltage (design exercise)", Example 3}}
    }
}

# Bias steps in tenths of a volt, so that every key reads as a short decimal
proc cv::tenths {first last} {
    set levels {}
    for {set step $first} {$step <= $last} {incr step} {
        lappend levels [expr {$step / 10.0}]
    }
    return $levels
}

# nfet_01v8 for nfet_gate, as the documents name the device
proc cv::device_name {class} {
    return [string map {sky130_fd_pr__ {}} [dict get [caps::class $class] device]]
}

# OXIDE
# showmod prints the bound model's name and one line per asked parameter.
proc cv::parse_showmod {text source} {
    set models [regexp -all -inline -line {^\s*model\s+(\S+)\s*$} $text]
    if {[llength $models] != 2} {
        error "$source: expected one showmod model block, found [expr {[llength $models] / 2}]"
    }
    set values [dict create model [lindex $models 1]]
    foreach name {toxe epsrox} {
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

proc cv::oxide_post {folder result} {
    set log [file join $folder out.log]
    set oxide [cv::parse_showmod [util::read_file $log] $log]
    return [dict create toxe [dict get $oxide toxe] epsrox [dict get $oxide epsrox]]
}

# Cox in fF/um^2 from toxe in metres
proc cv::oxide_capacitance {toxe epsrox} {
    variable eps0
    return [expr {$eps0 * $epsrox / $toxe * 1e3}]
}

# Cox*A over the drawn gate, and C at the last bias as a share of it
proc cv::oxide {curve} {
    set cox [cv::oxide_capacitance [dict get $curve toxe] [dict get $curve epsrox]]
    set cox_area [expr {$cox * [dict get $curve side] ** 2}]
    set top [lindex [dict get $curve c] end]
    return [dict create cox $cox cox_area $cox_area top $top share [expr {$top / $cox_area}]]
}

# DECKS
proc cv::cv_deck {class corner {kind C-V}} {
    variable side
    set entry [caps::class $class]
    caps::check_sides $class [list $side] $corner
    set points {}
    set index 0
    foreach bias [cv::tenths 0 18] {
        incr index
        lappend points [dict create label p$index params [list side $side bias $bias]]
    }
    set deck [deck::make [dict create template cap_cv corner $corner \
        label "$class [dict get $corner name] $kind" \
        fields [dict create device [dict get $entry device]] points $points]]
    dict set deck post cv::oxide_post
    dict set deck stored [concat [dict get $deck expect] toxe epsrox]
    return $deck
}

# The exercise's bench puts the top port on the driven node and bot on ground.
proc cv::hold_instance {device} {
    if {[string match *cap_mim* $device]} {
        return "Xplate top 0 $device w='side' l='side'"
    }
    return "Xplate 0 top 0 0 $device w='side' l='side'"
}

proc cv::hold_deck {plate device plate_side corner {kind ""}} {
    set points {}
    set index 0
    foreach level [cv::tenths 3 15] {
        incr index
        lappend points [dict create label p$index params [list bias $level]]
    }
    return [deck::make [dict create template hold_plate corner $corner \
        label [string trim "hold plate $plate [dict get $corner name] $kind"] \
        fields [dict create plate $plate side [util::fmt $plate_side] instance [cv::hold_instance $device]] \
        points $points]]
}

proc cv::playback_deck {class corner curve} {
    variable side
    variable playback_biases
    set table [cv::spline [dict get $curve biases] [dict get $curve c]]
    set points {}
    set index 0
    foreach bias $playback_biases {
        incr index
        set farads [expr {[cv::spline_value $table $bias] * 1e-15}]
        lappend points [dict create label p$index params [list side $side bias $bias table_c $farads]]
    }
    return [deck::make [dict create template cap_cv_playback corner $corner \
        label "$class [dict get $corner name] C-V playback" \
        fields [dict create device [dict get [caps::class $class] device]] points $points]]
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

proc cv::hold_passes {error} {
    variable hold_tolerance
    return [expr {abs($error) <= $hold_tolerance}]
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

proc cv::variation_passes {variation} {
    variable variation_limit
    return [expr {$variation <= $variation_limit}]
}

proc cv::hold_figures {plate} {
    variable hold_bias
    variable hold_target
    set figures [cv::variation [dict get $plate levels] $hold_bias]
    set error [cv::hold_error [dict get $figures reference] $hold_target]
    return [dict merge $figures [dict create error $error \
        value_pass [cv::hold_passes $error] variation_pass [cv::variation_passes [dict get $figures variation]]]]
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

proc cv::curve {class side result} {
    set biases [cv::tenths 0 18]
    set values {}
    set ratios {}
    set index 0
    foreach bias $biases {
        incr index
        lappend values [cv::farads $result p${index}_c "$class at $bias V"]
        lappend ratios [util::number [dict get $result p${index}_re_im] "$class at $bias V"]
    }
    return [dict create device [dict get [caps::class $class] device] side $side biases $biases \
        c $values re_im $ratios toxe [dict get $result toxe] epsrox [dict get $result epsrox]]
}

proc cv::hold_plate {name device plate_side judged result} {
    set levels [dict create]
    set ratios [dict create]
    set index 0
    foreach level [cv::tenths 3 15] {
        incr index
        dict set levels $level [cv::farads $result p${index}_c "hold plate $name at $level V"]
        dict set ratios $level [util::number [dict get $result p${index}_re_im] "hold plate $name at $level V"]
    }
    return [dict create device $device side $plate_side judged $judged levels $levels re_im $ratios]
}

proc cv::playback_rows {class curve result} {
    variable playback_biases
    set table [cv::spline [dict get $curve biases] [dict get $curve c]]
    set rows {}
    set index 0
    foreach bias $playback_biases {
        incr index
        lappend rows [dict create bias $bias table [cv::spline_value $table $bias] \
            device [cv::farads $result p${index}_device "$class playback at $bias V"] \
            ideal [cv::farads $result p${index}_ideal "$class playback at $bias V"] \
            re_im [util::number [dict get $result p${index}_re_im] "$class playback at $bias V"]]
    }
    return $rows
}

proc cv::build {corner} {
    variable side
    variable hold_target
    variable hold_bias
    variable example_side
    variable document_temp
    set corner_name [dict get $corner name]

    # The documents' own runs are repeated at their temperature beside the corner's.
    set warm [dict replace $corner temp $document_temp]
    set warm_kind "at [util::fmt $document_temp] C"

    # C-V curves and the pfet ladder, one pool
    set decks [list [cv::cv_deck nfet_gate $corner] [cv::cv_deck pfet_gate $corner] \
        [caps::deck pfet_gate $corner [dict get [caps::class pfet_gate] ladder] ladder] \
        [cv::cv_deck nfet_gate $warm "C-V $warm_kind"]]
    lassign [run::decks $decks] nfet_result pfet_result ladder_result warm_result
    set curves [dict create nfet_gate [cv::curve nfet_gate $side $nfet_result] \
        pfet_gate [cv::curve pfet_gate $side $pfet_result]]

    # sizing
    set mim_ladder [caps::ladder cap_mim_m3_1 $corner]
    set mim_fit [caps::fit [dict keys $mim_ladder] [dict values $mim_ladder]]
    set mim_side [util::fmt [caps::size $mim_fit $hold_target]]
    caps::check_sides cap_mim_m3_1 [list $mim_side]
    if {[dict get [caps::class pfet_gate] bias] != $hold_bias} {
        error "pfet_gate: the class ladder is biased at [dict get [caps::class pfet_gate] bias] V, not the hold plate's $hold_bias V"
    }
    set pfet_sides [dict get [caps::class pfet_gate] ladder]
    set pfet_plates [caps::plates_from pfet_gate $pfet_sides $ladder_result]
    set pfet_values [lmap gate_side $pfet_sides {dict get $pfet_plates $gate_side c}]
    set pfet_fit [caps::fit $pfet_sides $pfet_values]
    set pfet_side [util::fmt [caps::size $pfet_fit $hold_target]]
    caps::check_sides pfet_gate [list $pfet_side $example_side] $corner
    set pfet_device [dict get [caps::class pfet_gate] device]

    # hold plates and playback, one pool
    set plates [list \
        mim sky130_fd_pr__cap_mim_m3_1 $mim_side 1 \
        pfet $pfet_device $pfet_side 0 \
        example $pfet_device $example_side 0]
    set decks {}
    foreach {name device plate_side judged} $plates {
        lappend decks [cv::hold_deck $name $device $plate_side $corner]
    }
    foreach class {nfet_gate pfet_gate} {
        lappend decks [cv::playback_deck $class $corner [dict get $curves $class]]
    }
    lappend decks [cv::hold_deck example $pfet_device $example_side $warm $warm_kind]
    set results [run::decks $decks]
    set hold [dict create]
    set index 0
    foreach {name device plate_side judged} $plates {
        dict set hold $name [cv::hold_plate $name $device $plate_side $judged [lindex $results $index]]
        incr index
    }
    set playback [dict create]
    foreach class {nfet_gate pfet_gate} {
        dict set playback $class [cv::playback_rows $class [dict get $curves $class] [lindex $results $index]]
        incr index
    }
    set document_runs [dict create temp $document_temp \
        nfet_gate [cv::curve nfet_gate $side $warm_result] \
        example [cv::hold_plate example $pfet_device $example_side 0 [lindex $results $index]]]

    set result [dict create corner $corner_name temp [dict get $corner temp] vdd [dict get $corner vdd] \
        simulator [deck::ngspice_version] command [cv::command_line] commit [util::commit] \
        curves $curves \
        sizing [dict create \
            mim [dict create class cap_mim_m3_1 sides [dict keys $mim_ladder] values [dict values $mim_ladder] \
                area [dict get $mim_fit area] edge [dict get $mim_fit edge] const [dict get $mim_fit const] side $mim_side] \
            pfet [dict create class pfet_gate bias $hold_bias sides $pfet_sides values $pfet_values \
                area [dict get $pfet_fit area] edge [dict get $pfet_fit edge] const [dict get $pfet_fit const] \
                residuals [dict get $pfet_fit residuals] side $pfet_side]] \
        hold $hold playback $playback document_runs $document_runs]
    util::write_file [cv::results_path $corner_name] $result\n
    cv::write_svg $result [cv::svg_path $corner_name]
    return $result
}

# CHECK
# Every figure that the check judges is read back and its numbers tested, so a
# file cut short or edited by hand fails here rather than passing on a stale flag.
proc cv::read_results {path} {
    variable playback_biases
    if {![file exists $path]} {
        error "no C-V results $path: run 'accrue caps' first"
    }
    set result [string trim [util::read_file $path]]
    if {[catch {dict size $result}] || ![dict exists $result corner]
        || ![dict exists $result hold mim levels] || ![dict exists $result playback]} {
        error "$path: garbled C-V results"
    }
    set levels [dict get $result hold mim levels]
    if {[catch {dict size $levels}]} {
        error "$path: garbled C-V results (hold plate levels)"
    }
    foreach level [cv::tenths 3 15] {
        if {![dict exists $levels $level] || ![util::is_number [dict get $levels $level]]} {
            error "$path: garbled C-V results (no number for the MIM hold plate at $level V)"
        }
    }
    foreach class {nfet_gate pfet_gate} {
        if {![dict exists $result playback $class]} {
            error "$path: garbled C-V results (no playback for $class)"
        }
        set seen {}
        foreach row [dict get $result playback $class] {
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
        foreach bias $playback_biases {
            if {[util::fmt $bias] ni $seen} {
                error "$path: garbled C-V results (no $class playback at $bias V)"
            }
        }
    }
    return $result
}

proc cv::check {corner {path ""}} {
    variable hold_target
    variable hold_tolerance
    variable variation_limit
    variable playback_limit
    set corner_name [dict get $corner name]
    if {$path eq ""} {
        set path [cv::results_path $corner_name]
    }
    set result [cv::read_results $path]
    set misses {}

    # MIM hold plate
    set plate [dict get $result hold mim]
    set figures [cv::hold_figures $plate]
    set error [dict get $figures error]
    set verdict [expr {[dict get $figures value_pass] ? "pass" : "MISS"}]
    puts [format "%-34s %10.4f fF  target %.1f fF  error %+.3f %%  %s" "hold plate mim at 0.9 V" \
        [dict get $figures reference] $hold_target [expr {100 * $error}] $verdict]
    if {$verdict ne "pass"} {
        lappend misses [format "MIM hold plate %.4f fF is %+.3f %% from %.1f fF (limit %s %%)" \
            [dict get $figures reference] [expr {100 * $error}] $hold_target [util::fmt [expr {100 * $hold_tolerance}]]]
    }
    set variation [dict get $figures variation]
    set verdict [expr {[dict get $figures variation_pass] ? "pass" : "MISS"}]
    puts [format "%-34s %10.4f %%  from %.4f to %.4f fF  %s" "hold plate mim 0.3 to 1.5 V" \
        [expr {100 * $variation}] [dict get $figures smallest] [dict get $figures largest] $verdict]
    if {$verdict ne "pass"} {
        lappend misses [format "MIM hold plate varies %.4f %% over 0.3 to 1.5 V (limit %s %%)" \
            [expr {100 * $variation}] [util::fmt [expr {100 * $variation_limit}]]]
    }

    # playback
    set playback_misses {}
    foreach class {nfet_gate pfet_gate} {
        foreach row [dict get $result playback $class] {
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
    set verdict [config::judge_misses miss:caps:cv_playback: $playback_misses]
    foreach line [dict get $verdict listed] {
        puts "listed miss: $line"
    }
    lappend misses {*}[dict get $verdict failures]
    flush stdout
    if {[llength $misses]} {
        error "C-V check at $corner_name: [join $misses {; }]"
    }
    return [expr {2 + [llength [dict get $result playback nfet_gate]] + [llength [dict get $result playback pfet_gate]]}]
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
    set x_of [list apply {{left plot_width volts} {expr {$left + $plot_width * $volts / 1.8}}} $left $plot_width]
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
    for {set tenth 0} {$tenth <= 18} {incr tenth 2} {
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
    set colours {nfet_gate #1f5fa8 pfet_gate #b8461b}
    set row 0
    dict for {class curve} [dict get $result curves] {
        set colour [dict get $colours $class]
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
# A documents' figure counts as reproduced within one unit of its last printed digit.
proc cv::within_last_digit {value printed} {
    set text [util::fmt $printed]
    set decimals [expr {[string first . $text] < 0 ? 0 : [string length $text] - [string first . $text] - 1}]
    return [expr {abs($value - $printed) <= 10.0 ** -$decimals * (1 + 1e-9)}]
}

proc cv::document_figures {curve} {
    set oxide [cv::oxide $curve]
    return [dict create nfet_0v [lindex [dict get $curve c] 0] nfet_1v8 [dict get $oxide top] \
        toxe [expr {[dict get $curve toxe] * 1e9}] cox [dict get $oxide cox] \
        cox_area [dict get $oxide cox_area] share [expr {100 * [dict get $oxide share]}]]
}

proc cv::report_lines {result} {
    variable documents
    variable hold_target
    variable hold_bias
    variable hold_tolerance
    variable variation_limit
    variable playback_limit
    set micro \u00b5
    set corner_name [dict get $result corner]
    set temp [util::fmt [dict get $result temp]]
    set curves [dict get $result curves]
    set nfet [dict get $curves nfet_gate]
    set pfet [dict get $curves pfet_gate]
    set side [dict get $nfet side]
    set warm_temp [dict get $result document_runs temp]
    set warm_nfet [dict get $result document_runs nfet_gate]
    set origin "These figures were made by `[dict get $result command]` on [dict get $result commit], with [dict get $result simulator] on the combined sky130 models at $corner_name ($temp \u00b0C)."

    # MOS C-V
    set lines [list "## MOS C-V" "" $origin \
        "Each gate is a $side \u00d7 $side ${micro}m square with the gate on the driven node and source, drain and body (or well) on ground." \
        "C = |I|/(2\u03c0f) with 1 V AC at 1 MHz on top of the gate bias, and Re(I)/Im(I) is printed beside it." \
        "Each class runs in one session, and the model's toxe and epsrox are read back by `showmod` on the instance in that session." "" \
        "!\[C-V curves at $corner_name\](cv_$corner_name.svg)" "" \
        "| gate (V) | nfet_01v8 C (fF) | Re(I)/Im(I) | pfet_01v8 C (fF) | Re(I)/Im(I) |" \
        "|---:|---:|---:|---:|---:|"]
    foreach bias [dict get $nfet biases] nfet_c [dict get $nfet c] nfet_ratio [dict get $nfet re_im] \
        pfet_c [dict get $pfet c] pfet_ratio [dict get $pfet re_im] {
        lappend lines [format "| %.1f | %.4f | %.2e | %.4f | %.2e |" $bias $nfet_c $nfet_ratio $pfet_c $pfet_ratio]
    }
    lappend lines "" "Cox = \u03b50\u00b7epsrox/toxe, and the plateau is C at 1.8 V as a share of Cox\u00b7A over the drawn gate." "" \
        "| class | toxe (nm) | epsrox | Cox (fF/${micro}m\u00b2) | Cox\u00b7A (fF) | C at 1.8 V (fF) | share of Cox\u00b7A |" \
        "|---|---:|---:|---:|---:|---:|---:|"
    dict for {class curve} $curves {
        set oxide [cv::oxide $curve]
        lappend lines [format "| %s | %.4f | %s | %.4f | %.2f | %.4f | %.2f %% |" [cv::device_name $class] \
            [expr {[dict get $curve toxe] * 1e9}] [util::fmt [dict get $curve epsrox]] [dict get $oxide cox] \
            [dict get $oxide cox_area] [dict get $oxide top] [expr {100 * [dict get $oxide share]}]]
    }
    lappend lines "" \
        "The documents ran the same 10 \u00d7 10 ${micro}m nfet_01v8 on their own bench and do not state its temperature." \
        "We repeat the nfet C-V at [util::fmt $warm_temp] \u00b0C, ngspice's default, beside the corner's $temp \u00b0C, and compare both with the documents' figures." "" \
        "| figure | ours at $temp \u00b0C | ours at [util::fmt $warm_temp] \u00b0C | documents | difference at $temp \u00b0C | difference at [util::fmt $warm_temp] \u00b0C | source |" \
        "|---|---:|---:|---:|---:|---:|---|"
    set ours [cv::document_figures $nfet]
    set warm_ours [cv::document_figures $warm_nfet]
    set names {nfet_0v "C at 0 V" nfet_1v8 "C at 1.8 V" toxe toxe cox Cox cox_area "Cox\u00b7A" share "plateau share"}
    dict for {key label} $names {
        set document [dict get $documents $key]
        set unit [string map [list um2 ${micro}m\u00b2] [dict get $document unit]]
        set reference [dict get $document value]
        set differences {}
        foreach value [list [dict get $ours $key] [dict get $warm_ours $key]] {
            if {$unit eq "%"} {
                lappend differences [format "%+.2f points" [expr {$value - $reference}]]
            } else {
                lappend differences [format "%+.3f %%" [expr {100.0 * ($value / $reference - 1)}]]
            }
        }
        lappend lines [format "| %s | %.4f %s | %.4f %s | %s %s | %s | %s | %s |" $label [dict get $ours $key] $unit \
            [dict get $warm_ours $key] $unit [util::fmt $reference] $unit {*}$differences [dict get $document source]]
    }
    if {[cv::within_last_digit [dict get $warm_ours nfet_0v] [dict get $documents nfet_0v value]]
        && [cv::within_last_digit [dict get $warm_ours nfet_1v8] [dict get $documents nfet_1v8 value]]} {
        lappend lines "" "At [util::fmt $warm_temp] \u00b0C both capacitances agree with the documents' figures within one unit of their last printed digit, so the differences at $temp \u00b0C come from the temperature."
    } else {
        lappend lines "" "The documents' capacitances do not reproduce within one unit of their last printed digit at either temperature."
    }
    lappend lines ""

    # hold plates
    set hold [dict get $result hold]
    set sizing [dict get $result sizing]
    set pfet_sizing [dict get $sizing pfet]
    set mim_sizing [dict get $sizing mim]
    set titles [dict create mim "MIM, sized" pfet "pfet_01v8 gate, sized" example "pfet_01v8 gate, exercise's Example 3"]
    lappend lines "## Hold plates" "" \
        "The rows come from \"Holdcap: a filter capacitor whose value follows the signal voltage (design exercise)\", What the Grader Measures." \
        "C = \u2212Im(I)/(2\u03c0f) with 1 V AC at 1 kHz on top, the bottom at 0 V and the top biased at 13 levels from 0.3 V to 1.5 V in one session a plate." \
        "C at [util::fmt $hold_bias] V must lie within [util::fmt [expr {100 * $hold_tolerance}]] % of [util::fmt [expr {$hold_target / 1000}]] pF, and (largest C \u2212 smallest C) / C at [util::fmt $hold_bias] V must be at most [util::fmt [expr {100 * $variation_limit}]] %." \
        "Only the MIM plate is held to both rows. The pfet plates are reported and not judged, because a MOS gate follows its bias and is not expected to meet the variation row." "" \
        [format "The MIM plate is a square cap_mim_m3_1 sized from the cap_mim_m3_1 ladder fit (area %.6f fF/${micro}m\u00b2, edge %.6f fF/${micro}m, const %.6f fF) to a side of %s ${micro}m." \
            [dict get $mim_sizing area] [dict get $mim_sizing edge] [dict get $mim_sizing const] [dict get $mim_sizing side]] \
        [format "The pfet plate is sized from a pfet_01v8 gate ladder at %s V (sides %s ${micro}m, 1 MHz, |I|), fitted as area\u00b7s\u00b2 + edge\u00b7s + const (area %.6f fF/${micro}m\u00b2, edge %.6f fF/${micro}m, const %.6f fF), to a side of %s ${micro}m, inside the model bins." \
            [util::fmt [dict get $pfet_sizing bias]] [join [dict get $pfet_sizing sides] {, }] \
            [dict get $pfet_sizing area] [dict get $pfet_sizing edge] [dict get $pfet_sizing const] [dict get $pfet_sizing side]] "" \
        "| pfet ladder side (${micro}m) | C at [util::fmt [dict get $pfet_sizing bias]] V (fF) | residual (fF) |" "|---:|---:|---:|"
    foreach gate_side [dict get $pfet_sizing sides] value [dict get $pfet_sizing values] residual [dict get $pfet_sizing residuals] {
        lappend lines [format "| %s | %.4f | %+.4f |" $gate_side $value $residual]
    }
    lappend lines "" \
        "| plate | side (${micro}m) | C at [util::fmt $hold_bias] V (fF) | error | smallest (fF) | largest (fF) | variation | C row | variation row |" \
        "|---|---:|---:|---:|---:|---:|---:|---|---|"
    set figures_of [dict create]
    dict for {name plate} $hold {
        set figures [cv::hold_figures $plate]
        dict set figures_of $name $figures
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
    foreach level [cv::tenths 3 15] {
        lappend lines "| [format %.1f $level] | [join [lmap name [dict keys $hold] {format %.4f [dict get $hold $name levels $level]}] { | }] |"
    }
    set example [dict get $figures_of example]
    set warm_example [cv::hold_figures [dict get $result document_runs example]]
    set example_c [dict get $documents example_c value]
    set example_variation [dict get $documents example_variation value]
    lappend lines "" \
        "The exercise's grader ran tt at 27 \u00b0C on ngspice 42, and our corner is $corner_name at $temp \u00b0C on [dict get $result simulator]." \
        "Example 3 is therefore run at both temperatures, and only the corner's run stands in the table above." "" \
        "| Example 3, W = L = [util::fmt [dict get $hold example side]] ${micro}m | ours at $temp \u00b0C | ours at [util::fmt $warm_temp] \u00b0C | exercise (tt, 27 \u00b0C) | difference at $temp \u00b0C | difference at [util::fmt $warm_temp] \u00b0C |" \
        "|---|---:|---:|---:|---:|---:|" \
        [format "| C at 0.9 V | %.2f fF | %.2f fF | %s fF | %+.3f %% | %+.3f %% |" [dict get $example reference] \
            [dict get $warm_example reference] [util::fmt $example_c] \
            [expr {100.0 * ([dict get $example reference] / $example_c - 1)}] \
            [expr {100.0 * ([dict get $warm_example reference] / $example_c - 1)}]] \
        [format "| variation 0.3 to 1.5 V | %.2f %% | %.2f %% | %s %% | %+.2f points | %+.2f points |" \
            [expr {100 * [dict get $example variation]}] [expr {100 * [dict get $warm_example variation]}] \
            [util::fmt $example_variation] [expr {100 * [dict get $example variation] - $example_variation}] \
            [expr {100 * [dict get $warm_example variation] - $example_variation}]] ""
    if {[cv::within_last_digit [dict get $warm_example reference] $example_c]
        && [cv::within_last_digit [expr {100 * [dict get $warm_example variation]}] $example_variation]} {
        lappend lines "At [util::fmt $warm_temp] \u00b0C both Example 3 figures agree with the exercise's within one unit of their last printed digit." ""
    } else {
        lappend lines "The Example 3 figures do not reproduce within one unit of the exercise's last printed digit at either temperature." ""
    }

    # playback
    set misses {}
    lappend lines "## C-V playback" "" \
        "Each C-V table is played back in ngspice as an ideal capacitor, whose value is the table interpolated at a bias that the table never saw, against the device at that bias." \
        "Both are measured in one session by the same AC method as the C-V runs, and the ideal element must land within [util::fmt [expr {100 * $playback_limit}]] % of the device." \
        "The table is interpolated by a not-a-knot cubic spline through its 19 points. The curves are smooth, so a cubic gains two orders of accuracy over a straight line, and the not-a-knot ends avoid the zero curvature that a natural spline forces at 0 V and 1.8 V, where both curves still bend." "" \
        "| class | bias (V) | device (fF) | table (fF) | ideal in ngspice (fF) | error | result |" \
        "|---|---:|---:|---:|---:|---:|---|"
    foreach class {nfet_gate pfet_gate} {
        foreach row [dict get $result playback $class] {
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
