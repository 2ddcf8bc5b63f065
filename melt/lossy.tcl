namespace eval melt::lossy {
    variable keys {length sections resistance inductance conductance capacitance}
}

proc melt::lossy::folder {} {
    return [file join $::melt::build lossy]
}

# the line of a case file: its length, the section count of its reference
# ladder and the per-unit-length matrices, each given row by row
proc melt::lossy::read_line {path} {
    variable keys
    set line [dict create path $path]
    set number 0
    foreach text [split [melt::read_text $path "lossy line"] \n] {
        incr number
        set words [regexp -all -inline {\S+} [lindex [split $text #] 0]]
        if {[llength $words] == 0} {
            continue
        }
        set key [lindex $words 0]
        set values [lrange $words 1 end]
        if {$key ni $keys} {
            error "$path, line $number: '$key' is none of [join $keys {, }]"
        }
        if {[dict exists $line $key]} {
            error "$path, line $number: $key is given twice"
        }
        foreach value $values {
            if {![melt::finite $value]} {
                error "$path, line $number: '$value' is not a number"
            }
        }
        dict set line $key $values
    }
    foreach key $keys {
        if {![dict exists $line $key]} {
            error "$path: no $key"
        }
    }
    set length [dict get $line length]
    if {[llength $length] != 1 || !($length > 0)} {
        error "$path: the length '$length' is not one positive number of metres"
    }
    set sections [dict get $line sections]
    if {[llength $sections] != 1 || ![string is integer -strict $sections] || $sections < 1} {
        error "$path: the section count '$sections' is not a positive integer"
    }
    set count [llength [dict get $line resistance]]
    set n [expr {int(round(sqrt($count)))}]
    if {$n < 1 || $n * $n != $count} {
        error "$path: resistance holds $count values, which is no square matrix"
    }
    foreach key {resistance inductance conductance capacitance} {
        set values [dict get $line $key]
        if {[llength $values] != $n * $n} {
            error "$path: $key holds [llength $values] values, not $n x $n"
        }
        set matrix {}
        for {set row 0} {$row < $n} {incr row} {
            lappend matrix [lrange $values [expr {$row * $n}] [expr {$row * $n + $n - 1}]]
        }
        for {set row 0} {$row < $n} {incr row} {
            for {set column 0} {$column < $row} {incr column} {
                set a [lindex $matrix $row $column]
                set b [lindex $matrix $column $row]
                if {abs($a - $b) > 1e-12 * max(abs($a), abs($b))} {
                    error "$path: $key is not symmetric ($a against $b)"
                }
            }
        }
        dict set line $key $matrix
    }

    # the ladder's elements must all be positive or zero
    for {set row 0} {$row < $n} {incr row} {
        if {!([lindex [dict get $line resistance] $row $row] >= 0)} {
            error "$path: the resistance of conductor [expr {$row + 1}] is negative"
        }
        foreach key {inductance capacitance} {
            if {!([lindex [dict get $line $key] $row $row] > 0)} {
                error "$path: the $key of conductor [expr {$row + 1}] is not positive"
            }
        }
        foreach key {capacitance conductance} {
            set sum 0.0
            for {set column 0} {$column < $n} {incr column} {
                set value [lindex [dict get $line $key] $row $column]
                set sum [expr {$sum + $value}]
                if {$column != $row && $value > 0} {
                    error "$path: the mutual $key of conductors [expr {$row + 1}] and [expr {$column + 1}] is positive, which no Maxwell matrix has"
                }
            }
            if {$sum < 0} {
                error "$path: the $key of conductor [expr {$row + 1}] to ground is negative"
            }
        }
        for {set column 0} {$column < $n} {incr column} {
            if {$column != $row && [lindex [dict get $line resistance] $row $column] != 0} {
                error "$path: the ladder takes no mutual resistance"
            }
        }
    }
    dict set line conductors $n
    return $line
}

# the ports of a line of n conductors: the near and far end of each
proc melt::lossy::ports {n} {
    set ports {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend ports a$k b$k
    }
    return $ports
}

# the reference ladder of symmetric pi sections as a subcircuit
proc melt::lossy::ladder {line name {sections {}}} {
    if {$sections eq ""} {
        set sections [dict get $line sections]
    }
    set n [dict get $line conductors]
    set share [expr {[dict get $line length] / double($sections)}]
    set node [list apply {{conductor index sections} {
        if {$index == 0} {
            return a$conductor
        }
        if {$index == $sections} {
            return b$conductor
        }
        return c${conductor}_$index
    }}]
    set lines [list ".subckt $name [join [ports $n]]"]
    for {set k 1} {$k <= $sections} {incr k} {
        for {set i 1} {$i <= $n} {incr i} {
            set from [{*}$node $i [expr {$k - 1}] $sections]
            set to [{*}$node $i $k $sections]
            set r [expr {[lindex [dict get $line resistance] $i-1 $i-1] * $share}]
            if {$r > 0} {
                lappend lines "R${i}_$k $from s${i}_$k [format %.12g $r]"
            } else {
                lappend lines "V${i}_$k $from s${i}_$k 0"
            }
            lappend lines "L${i}_$k s${i}_$k $to [format %.12g [expr {[lindex [dict get $line inductance] $i-1 $i-1] * $share}]]"
        }
        for {set i 1} {$i <= $n} {incr i} {
            for {set j [expr {$i + 1}]} {$j <= $n} {incr j} {
                set mutual [lindex [dict get $line inductance] $i-1 $j-1]
                if {$mutual != 0} {
                    set coupling [expr {$mutual / sqrt([lindex [dict get $line inductance] $i-1 $i-1] * [lindex [dict get $line inductance] $j-1 $j-1])}]
                    lappend lines "K${i}_${j}_$k L${i}_$k L${j}_$k [format %.12g $coupling]"
                }
            }
        }
    }
    for {set index 0} {$index <= $sections} {incr index} {
        set weight [expr {$index == 0 || $index == $sections ? 0.5 * $share : $share}]
        for {set i 1} {$i <= $n} {incr i} {
            set here [{*}$node $i $index $sections]
            foreach key {capacitance conductance} prefix {C R} {
                set matrix [dict get $line $key]
                set ground 0.0
                for {set j 1} {$j <= $n} {incr j} {
                    set ground [expr {$ground + [lindex $matrix $i-1 $j-1]}]
                }
                if {$ground > 0} {
                    set value [expr {$ground * $weight}]
                    if {$prefix eq "C"} {
                        lappend lines "C${i}_$index $here 0 [format %.12g $value]"
                    } else {
                        lappend lines "Rg${i}_$index $here 0 [format %.12g [expr {1.0 / $value}]]"
                    }
                }
                for {set j [expr {$i + 1}]} {$j <= $n} {incr j} {
                    set mutual [expr {-[lindex $matrix $i-1 $j-1] * $weight}]
                    if {$mutual > 0} {
                        set there [{*}$node $j $index $sections]
                        if {$prefix eq "C"} {
                            lappend lines "C${i}_${j}_$index $here $there [format %.12g $mutual]"
                        } else {
                            lappend lines "Rg${i}_${j}_$index $here $there [format %.12g [expr {1.0 / $mutual}]]"
                        }
                    }
                }
            }
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

namespace eval melt::lossy {
    # a step of 5 MHz turns the slower mode's phase by under a tenth of a turn
    variable grid {lin 400 5e6 2e9}
}

proc melt::lossy::case_path {} {
    return [file join $::melt::root tests cases lossy_line.txt]
}

proc melt::lossy::touchstone_path {} {
    return [file join [folder] lossy_line.y4p]
}

# Y of the reference ladder, near ends first, written as Touchstone
proc melt::lossy::sweep {line {path {}} {sections {}} {job sweep_lossy_line}} {
    variable grid
    if {$path eq ""} {
        set path [touchstone_path]
    }
    if {[dict get $line conductors] != 2} {
        error "the sweep deck takes two conductors, not [dict get $line conductors]"
    }
    if {$sections eq ""} {
        set sections [dict get $line sections]
    }
    set circuit "[string trim [ladder $line lossy_ladder $sections]]\nXLINE p1 p3 p2 p4 lossy_ladder"
    melt::ngspice::run [dict create $job [melt::sweep::deck "AC sweep of the lossy line's ladder of $sections sections" \
        $circuit {p1 p2 p3 p4} $grid]]
    melt::ngspice::read_log $job
    set data [melt::sweep::read_columns [melt::ngspice::folder $job]]
    melt::write_text $path [melt::sweep::touchstone_text $data \
        "lossy line of [file tail [dict get $line path]], ladder of $sections sections, Y of near ends (ports 1, 2) then far ends (ports 3, 4), from ngspice ([join $grid])"]
    return $path
}

# modal delays by hand: tau_k = d sqrt(lambda_k) over the eigenvalues of the
# product L C of two conductors, from the quadratic
proc melt::lossy::hand_delays {line} {
    if {[dict get $line conductors] != 2} {
        error "the hand delays are worked for two conductors, not [dict get $line conductors]"
    }
    lassign [dict get $line inductance] l1 l2
    lassign [dict get $line capacitance] c1 c2
    lassign $l1 l11 l12
    lassign $l2 l21 l22
    lassign $c1 c11 c12
    lassign $c2 c21 c22
    set p11 [expr {$l11 * $c11 + $l12 * $c21}]
    set p12 [expr {$l11 * $c12 + $l12 * $c22}]
    set p21 [expr {$l21 * $c11 + $l22 * $c21}]
    set p22 [expr {$l21 * $c12 + $l22 * $c22}]
    set half [expr {($p11 + $p22) / 2.0}]
    set root [expr {sqrt(($p11 - $p22) * ($p11 - $p22) / 4.0 + $p12 * $p21)}]
    set length [dict get $line length]
    return [lsort -real [list [expr {$length * sqrt($half - $root)}] [expr {$length * sqrt($half + $root)}]]]
}

# each mode's delay from the tabulated data against the hand delay, as a
# share, mode by mode in ascending order
proc melt::lossy::delay_errors {analysis hand} {
    set found [dict get $analysis delays]
    if {[llength $found] != [llength $hand]} {
        error "the data give [llength $found] modes and the hand calculation [llength $hand]"
    }
    set errors {}
    foreach value $found expected $hand {
        if {!($value > 0)} {
            error "a mode of the data has no delay ([dict get $analysis reason])"
        }
        lappend errors [expr {$value / $expected - 1.0}]
    }
    return $errors
}

namespace eval melt::lossy {
    # the bench: a 1 V pulse of 0.25 ns ramps through 50 ohm into the near end
    # of conductor 1, every other end held by 50 ohm to ground; the output
    # grid and the largest step are 10 ps, on KLU like the lossless bench
    variable pulse {0 1 1e-9 0.25e-9 0.25e-9 30e-9 100e-9}
    variable source_resistance 50
    variable termination 50
    variable step 10e-12
    variable stop 70e-9
    variable solver klu

    # delay from the source's middle to the far end's, and slew between the
    # outer thresholds, each a share of the reference's settled swing
    variable thresholds {0.1 0.5 0.9}

    # the reference's far end may move at most this share of its swing over
    # the last nanosecond before each edge
    variable settle_share 0.01
    variable settle_time 1e-9
}

proc melt::lossy::nodes {n} {
    return [ports $n]
}

# the source's middle times of both edges
proc melt::lossy::source_edges {} {
    variable pulse
    lassign $pulse low high delay rise fall width
    return [dict create rise [expr {$delay + $rise / 2.0}] fall [expr {$delay + $rise + $width + $fall / 2.0}] \
        fall_start [expr {$delay + $rise + $width}] amplitude [expr {abs($high - $low)}]]
}

proc melt::lossy::drive {n} {
    variable pulse
    variable source_resistance
    variable termination
    set lines [list "VS src 0 PULSE([join [lmap value $pulse { melt::deck::number $value }]])" \
        "RS src a1 $source_resistance"]
    for {set k 1} {$k <= $n} {incr k} {
        if {$k > 1} {
            lappend lines "RNE$k a$k 0 $termination"
        }
        lappend lines "RFE$k b$k 0 $termination"
    }
    return [join $lines \n]
}

proc melt::lossy::bench_deck {title circuit n} {
    variable step
    variable stop
    variable solver
    return [melt::deck::fill [melt::deck::template peer] [dict create TITLE "* $title" DRIVE [drive $n] \
        CIRCUIT $circuit SOLVER $solver STEP [melt::deck::number $step] STOP [melt::deck::number $stop] \
        MOST_POINTS [melt::playback::most_points $stop $step] \
        MINBREAK [melt::deck::number [expr {$step * $melt::playback::minbreak_share}]] \
        VECTORS [join [lmap node [nodes $n] { format v(%s) $node }]]]]
}

proc melt::lossy::read_run {job n} {
    melt::ngspice::read_log $job
    set dir [melt::ngspice::folder $job]
    set run [melt::lossless::read_nodes [file join $dir nodes.txt] [nodes $n]]
    dict set run cpu [melt::lossless::cpu_time [file join $dir ngspice.log]]
    dict set run job $job
    return $run
}

# runs bench decks {JOB DECK ...} and reads each; a run that fails names its job
proc melt::lossy::run_benches {jobs n} {
    if {[catch {melt::ngspice::run $jobs} message]} {
        error "lossy line bench: $message"
    }
    set runs {}
    dict for {job deck} $jobs {
        dict set runs $job [read_run $job $n]
    }
    return $runs
}

# value at a time, linear between grid points
proc melt::lossy::value_at {times values time} {
    set index 0
    foreach t $times {
        if {$t >= $time} {
            break
        }
        incr index
    }
    if {$index == 0 || $index >= [llength $times]} {
        error "no value at $time s in a run from [lindex $times 0] to [lindex $times end] s"
    }
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# first time after a start where the values cross a level in the given direction
proc melt::lossy::crossing {times values level after rising what} {
    set previous {}
    foreach t $times v $values {
        if {$t <= $after} {
            set previous [list $t $v]
            continue
        }
        if {($rising && $v >= $level) || (!$rising && $v <= $level)} {
            lassign $previous t0 v0
            if {$previous eq "" || $v == $v0} {
                return $t
            }
            return [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set previous [list $t $v]
    }
    error "$what never [expr {$rising ? "rises" : "falls"}] to $level V after $after s"
}

# the far end's settled levels of the reference: high just before the
# falling edge and low at the end of the run, each still within its share
proc melt::lossy::levels {run {node b1}} {
    variable settle_share
    variable settle_time
    set times [dict get $run times]
    set values [dict get $run values $node]
    set edges [source_edges]
    set high_at [dict get $edges fall_start]
    set low_at [lindex $times end]
    set high [value_at $times $values $high_at]
    set low [lindex $values end]
    set swing [expr {$high - $low}]
    if {!($swing > 0)} {
        error "the reference far end v($node) swings from $low V to $high V, which is no rising pulse"
    }
    foreach level [list $high $low] at [list $high_at $low_at] name {high low} {
        set before [value_at $times $values [expr {$at - $settle_time}]]
        if {abs($level - $before) > $settle_share * $swing} {
            error [format "the reference far end v(%s) moves %.4g V in the last %.3g ns before its %s level at %.4g ns, more than %.3g of its %.4g V swing" \
                $node [expr {$level - $before}] [expr {$settle_time * 1e9}] $name [expr {$at * 1e9}] $settle_share $swing]
        }
    }
    return [dict create low $low high $high node $node]
}

# delay and slew of both far-end edges of a run, at the reference's levels
proc melt::lossy::edge_figures {run levels} {
    variable thresholds
    set node [dict get $levels node]
    set times [dict get $run times]
    set values [dict get $run values $node]
    set edges [source_edges]
    set swing [expr {[dict get $levels high] - [dict get $levels low]}]
    lassign [lmap share $thresholds { expr {[dict get $levels low] + $share * $swing} }] lower middle upper
    set found {}
    foreach edge {rise fall} rising {1 0} {
        set start [dict get $edges $edge]
        set what "v($node) of job [dict get $run job]"
        set at_middle [crossing $times $values $middle $start $rising $what]
        set at_lower [crossing $times $values [expr {$rising ? $lower : $upper}] $start $rising $what]
        set at_upper [crossing $times $values [expr {$rising ? $upper : $lower}] $start $rising $what]
        dict set found $edge [dict create delay [expr {$at_middle - $start}] slew [expr {$at_upper - $at_lower}]]
    }
    return $found
}

proc melt::lossy::macro_name {} {
    return lossy_line_macro
}

# one macromodel of m sections in the bench against the reference run; a
# writer {fit sections name} may give the subcircuit text in place of the
# realisation, as the crawl test does
proc melt::lossy::playback {fit sections reference levels n {tag lossy_model} {writer {}}} {
    set name [macro_name]
    if {$writer eq ""} {
        set text [melt::macro::subcircuit $name $fit $sections [ports $n] \
            "$name: delay-extracted macromodel of the lossy line, $sections sections"]
    } else {
        set text [{*}$writer $fit $sections $name]
    }
    set job ${tag}_m$sections
    set deck [bench_deck "lossy line bench, line replaced by $name of $sections sections" \
        "[string trim $text]\nXline [join [ports $n]] $name" $n]
    set run [dict get [run_benches [dict create $job $deck] $n] $job]
    set full [edge_figures $reference $levels]
    set model [edge_figures $run $levels]
    set worst [melt::playback::compare $full $model]
    set difference [worst_difference_of $reference $run $n]
    return [dict create sections $sections job $job text $text worst $worst full $full model $model \
        difference $difference reference_cpu [dict get $reference cpu] model_cpu [dict get $run cpu]]
}

# the least m from 1 up whose cascade passes the passivity check and whose
# playback is within the bound; a failed run, a crawl stopped at its limit
# of time points included, fails its m alone and the search goes on
proc melt::lossy::search {fit frequencies reference levels n {tag lossy_model} {writer {}}} {
    set most $melt::macro::most_sections
    set tried {}
    for {set sections 1} {$sections <= $most} {incr sections} {
        set check [melt::fit::passivity $fit $sections $frequencies]
        if {![dict get $check passive]} {
            lappend tried [dict create sections $sections outcome "not passive"]
            continue
        }
        if {[catch {playback $fit $sections $reference $levels $n $tag $writer} played]} {
            puts "lossy line: the playback at $sections sections failed: $played"
            lappend tried [dict create sections $sections outcome "failed" message $played]
            continue
        }
        set ratio [dict get $played worst ratio]
        lappend tried [dict create sections $sections outcome [expr {$ratio <= 1.0 ? "within" : "outside"}] ratio $ratio]
        if {$ratio <= 1.0} {
            return [dict merge $played [dict create check $check tried $tried]]
        }
    }
    error "lossy line: no cascade of 1 to $most sections passes both the passivity check and the playback bound ([tried_text $tried])"
}

proc melt::lossy::tried_text {tried} {
    join [lmap item $tried {
        set text "[dict get $item sections]: [dict get $item outcome]"
        if {[dict exists $item ratio]} {
            append text [format " %.3g" [dict get $item ratio]]
        }
        set text
    }] "; "
}

proc melt::lossy::reference_job {sections} {
    return lossy_reference_n$sections
}

# the reference ladder in the bench
proc melt::lossy::reference {line {sections {}}} {
    if {$sections eq ""} {
        set sections [dict get $line sections]
    }
    set n [dict get $line conductors]
    set job [reference_job $sections]
    set deck [bench_deck "lossy line bench, reference ladder of $sections sections" \
        "[string trim [ladder $line lossy_ladder $sections]]\nXline [join [ports $n]] lossy_ladder" $n]
    return [dict get [run_benches [dict create $job $deck] $n] $job]
}

namespace eval melt::lossy {
    variable summary_columns {sections series_poles shunt_poles fit_error_pct margin block_margin
        delays_s hand_delays_s delay_errors_pct playback_ratio playback_edge playback_figure
        difference_share node time_s reference_cpu_s model_cpu_s realisation_share tried}
}

proc melt::lossy::summary_path {} {
    return [file join [folder] macro.csv]
}

proc melt::lossy::path {} {
    return [file join [folder] [macro_name].spice]
}

# the whole case: Y data of the ladder, delays against the hand calculation,
# fit, the least m, the AC check of the written subcircuit and the summary
proc melt::lossy::run {} {
    variable summary_columns
    melt::fit::core
    set line [read_line [case_path]]
    set n [dict get $line conductors]
    set data [melt::sweep::read_touchstone [sweep $line]]
    set analysis [melt::fit::analyse $data]
    set hand [hand_delays $line]
    set errors [delay_errors $analysis $hand]
    set fit [melt::fit::fit_remainder $analysis "the lossy line"]
    set reference [reference $line]
    set levels [levels $reference]
    set found [search $fit [dict get $analysis frequencies] $reference $levels $n]
    set sections [dict get $found sections]
    set text [dict get $found text]
    set realisation [lindex [melt::macro::ac_checks [list [list ac_macro_lossy_line $text [macro_name] $fit $sections]]] 0]
    melt::write_text [path] $text

    lassign [dict get $fit orders] series shunt
    set check [dict get $found check]
    set worst [dict get $found worst]
    set difference [dict get $found difference]
    set row [dict create sections $sections series_poles $series shunt_poles $shunt \
        fit_error_pct [format %.4g [expr {[dict get $fit error] * 100}]] \
        margin [format %.4g [dict get $check margin]] block_margin [format %.4g [dict get $check block_margin]] \
        delays_s [join [lmap value [dict get $analysis delays] { format %.8g $value }] " "] \
        hand_delays_s [join [lmap value $hand { format %.8g $value }] " "] \
        delay_errors_pct [join [lmap value $errors { format %.4g [expr {$value * 100}] }] " "] \
        playback_ratio [format %.4f [dict get $worst ratio]] playback_edge [dict get $worst edge] \
        playback_figure [dict get $worst figure] difference_share [format %.4g [dict get $difference share]] \
        node [dict get $difference node] time_s [format %.6g [dict get $difference time]] \
        reference_cpu_s [dict get $found reference_cpu] model_cpu_s [dict get $found model_cpu] \
        realisation_share [format %.3g [dict get $realisation share]] \
        tried [string map {; " /"} [tried_text [dict get $found tried]]]]
    melt::write_csv [summary_path] $summary_columns [list $row]
    puts [format "macro of the lossy line: modal delays %s ns against %s ns by hand, %d sections, %.3f of the allowance (%s %s), worst node difference %.3g of the source at v(%s), CPU %.3f s against %.3f s for the ladder" \
        [join [lmap value [dict get $analysis delays] { format %.5f [expr {$value * 1e9}] }] ", "] \
        [join [lmap value $hand { format %.5f [expr {$value * 1e9}] }] ", "] \
        $sections [dict get $worst ratio] [dict get $worst edge] [dict get $worst figure] \
        [dict get $difference share] [dict get $difference node] [dict get $found model_cpu] [dict get $found reference_cpu]]
    return $row
}

proc melt::lossy::read_summary {} {
    variable summary_columns
    return [melt::macro::one_row [summary_path] $summary_columns "summary of the lossy line's macromodel"]
}

# the lossy bench: each mode's delay against the hand calculation, and the
# macromodel's m, passivity margin and playback error from `melt lossy`
proc melt::lossy::bench {} {
    set row [read_summary]
    foreach column {margin block_margin playback_ratio difference_share sections} {
        if {![melt::finite [dict get $row $column]]} {
            error "[summary_path]: the $column '[dict get $row $column]' is not a number"
        }
    }
    if {[llength [dict get $row delay_errors_pct]] == 0} {
        error "[summary_path]: no delay error of any mode"
    }
    set index 0
    foreach value [dict get $row delay_errors_pct] {
        incr index
        if {![melt::finite $value]} {
            error "[summary_path]: the delay error '$value' of mode $index is not a number"
        }
        puts [format "lossy_delay_error_pct_mode%d = %.4f" $index [expr {abs($value)}]]
    }
    puts [format "lossy_sections = %d" [dict get $row sections]]
    puts [format "lossy_passivity_margin = %.4g" [expr {min([dict get $row margin], [dict get $row block_margin])}]]
    puts [format "lossy_playback_error = %.4f" [dict get $row playback_ratio]]
    puts [format "lossy_node_difference_pct = %.4f" [expr {[dict get $row difference_share] * 100}]]
}

# the worst node difference of two bench runs, over the source's step
proc melt::lossy::worst_difference_of {first second {n 2}} {
    variable step
    return [melt::lossless::worst_difference $first $second [dict get [source_edges] amplitude] [nodes $n] $step]
}
