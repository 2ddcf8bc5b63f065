namespace eval melt::playback {
    variable driver melt_inv_4
    variable slew 100e-12

    # each input edge is followed by this wait, which the far end of the
    # longest extracted net (met1_3200) needs to settle
    variable half 20e-9

    # the time step is the shorter input ramp over this share, and at most
    # the direct reference's largest step (README, Vector fit, passivity and the
    # macromodel)
    variable step_share 16.0

    # a session of more time steps than this is refused
    variable most_steps 100000

    # a transient may accept this many time points for each step of its
    # output grid before it is stopped as a crawl.  ngspice 45 takes no delmin
    # option (it sets 1e-11 of the largest step at every transient, far below
    # a crawl's), so the count of points stands in for a least step.
    variable points_per_step 10

    # breakpoints closer than this share of the largest step count as one
    # (.options minbreak of the benches with T elements).  A T element sets a
    # breakpoint one delay after the point before each change of slope, and
    # ngspice steps a tenth of the gap after a breakpoint, so in a cascade the
    # gaps shrank tenfold at every T element until the step met its floor.
    variable minbreak_share 0.1

    # a model's figure is allowed this share of the full net's figure, and
    # never less than the floor
    variable relative 0.05
    variable floor 2e-12

    variable figures {delay slew}
    variable edges {rise fall}
}

# the limit of time points of a transient of the given stop and largest step
proc melt::playback::most_points {stop step} {
    variable points_per_step
    if {![melt::finite $stop] || ![melt::finite $step] || !($stop > 0) || !($step > 0)} {
        error "a transient to '$stop' s in steps of '$step' s has no limit of time points"
    }
    return [expr {int(ceil($stop / $step * $points_per_step - 1e-6))}]
}

proc melt::playback::options {arguments} {
    variable driver
    variable slew
    variable half
    set options [dict create cell $driver slew $slew half $half job {}]
    if {[llength $arguments] % 2 != 0} {
        error "playback options come in pairs, not '$arguments'"
    }
    foreach {name value} $arguments {
        switch -- $name {
            -cell {
                melt::cells::entry $value
                dict set options cell $value
            }
            -slew - -half {
                if {![melt::finite $value] || $value <= 0} {
                    error "playback option $name is '$value', which is not a positive number of seconds"
                }
                dict set options [string range $name 1 end] [expr {double($value)}]
            }
            -job {
                if {![regexp {^[A-Za-z0-9_.-]+$} $value]} {
                    error "playback job name '$value' is not a plain file name"
                }
                dict set options job $value
            }
            default {
                error "unknown playback option '$name'; one of -cell, -slew, -half, -job"
            }
        }
    }
    return $options
}

# the last tap N of a subcircuit whose ports are v0 vN n0 nN; the file goes
# into the deck as it stands, so it must hold no deck of its own
proc melt::playback::check_circuit {path text subckt} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\.(end|control|endc)\s*$} $line]} {
            error "$path: the line '$line' may not stand in a circuit file"
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]
                && [string equal -nocase $name $subckt]} {
            lappend found [regexp -all -inline {\S+} $rest]
        }
    }
    if {[llength $found] == 0} {
        error "$path: no subcircuit $subckt"
    }
    if {[llength $found] > 1} {
        error "$path: subcircuit $subckt is defined [llength $found] times"
    }
    set ports [lindex $found 0]
    if {[llength $ports] != 4
            || [lindex $ports 0] ne "v0" || [lindex $ports 2] ne "n0"
            || ![regexp {^v([1-9][0-9]*)$} [lindex $ports 1] -> victim]
            || ![regexp {^n([1-9][0-9]*)$} [lindex $ports 3] -> neighbour]
            || $victim != $neighbour} {
        error "$path: the ports of $subckt are '[join $ports]', not v0 vN n0 nN in that order"
    }
    return $victim
}

# the cycle of a single input whose first edge rises
proc melt::playback::drive_cycle {cell} {
    foreach cycle [melt::direct::cycles $cell] {
        if {[dict get $cycle kind] ne "drive"} {
            continue
        }
        set switching {}
        dict for {pin level} [dict get $cycle from] {
            if {$level != [dict get $cycle to $pin]} {
                lappend switching $pin
            }
        }
        if {[llength $switching] == 1} {
            return [dict replace $cycle pin [lindex $switching 0]]
        }
    }
    error "cell [dict get $cell name]: no way of switching the output from a single input"
}

# the driver on the victim near end, the holder keeping the neighbour low
# and a receiver pin on each far end
proc melt::playback::bench {driver cycle holder subckt vdd} {
    set lines [list "XNET near far side sidefar $subckt"]
    set inputs {}
    set sources {}
    dict for {pin level} [dict get $cycle from] {
        set node [string tolower in_$pin]
        dict set inputs $pin $node
        lappend sources [melt::direct::input_source V[string toupper $pin] $node $level \
            [dict get $cycle to $pin] $vdd]
    }
    lappend lines "XDRIVE [melt::cells::pin_nodes $driver near $inputs] [dict get $driver name]"
    lappend lines [melt::direct::holder_line $holder {}]
    foreach {instance node} {XFAR far XSIDEFAR sidefar} {
        set pins [dict create $melt::direct::receiver_pin $node]
        lappend lines "$instance [melt::cells::pin_nodes $holder ${node}_out $pins] [dict get $holder name]"
    }
    return [join [concat $lines $sources] \n]
}

proc melt::playback::job_name {cell path subckt} {
    set root [file rootname [file tail $path]]
    set name playback_${cell}_$root
    if {![string equal -nocase $root $subckt]} {
        append name _$subckt
    }
    return $name
}

# one session: the deck and what reading its results needs
proc melt::playback::session {net path subckt options levels} {
    variable most_steps
    if {![regexp {^[A-Za-z0-9_]+$} $subckt]} {
        error "net $net: subcircuit name '$subckt' is not a plain name"
    }
    set text [string trim [melt::read_text $path "net $net: circuit"]]
    check_circuit $path $text $subckt
    set cell_name [dict get $options cell]
    set driver [melt::cells::describe $cell_name]
    set holder_name $melt::direct::holder
    set holder [melt::cells::describe $holder_name]
    set cycle [drive_cycle $driver]
    set vdd [dict get $levels vdd]

    # the two edges are a cycle of the direct reference at a toggle rate of one over twice the wait
    set slew [dict get $options slew]
    set toggle [expr {0.5 / [dict get $options half]}]
    set point [dict create cell $cell_name net $net slew $slew toggle $toggle \
        slew_ns [format %.6g [expr {$slew * 1e9}]] toggle_mhz [format %.6g [expr {$toggle * 1e-6}]]]
    set timing [melt::direct::timing $levels $point $melt::playback::step_share]
    set steps [expr {[dict get $timing stop] / [dict get $timing step]}]
    if {$steps > $most_steps} {
        error "net $net: $subckt would take [format %.0f $steps] time steps, more than $most_steps"
    }

    set netlists [list [melt::cells::netlist_text $cell_name]]
    if {$holder_name ne $cell_name} {
        lappend netlists [melt::cells::netlist_text $holder_name]
    }
    lappend netlists $text
    set first [dict get $cycle first]
    set second [dict get $cycle second]
    set input [string tolower in_[dict get $cycle pin]]
    set fields [dict create \
        TITLE "* playback of $cell_name on $subckt of net $net" \
        MODELS [melt::ngspice::models] \
        NETLIST [join $netlists \n] \
        TEMP [dict get $levels temp] VDD $vdd \
        SLEW [melt::deck::number $slew] HALF [melt::deck::number [dict get $timing half]] \
        START [melt::deck::number $melt::direct::start] \
        RISE_SHARE [dict get $levels share_rise] FALL_SHARE [dict get $levels share_fall] \
        BENCH [bench $driver $cycle $holder $subckt $vdd] \
        INPUT $input STEP [melt::deck::number [dict get $timing step]] \
        STOP [melt::deck::number [dict get $timing stop]] \
        MOST_POINTS [most_points [dict get $timing stop] [dict get $timing step]] \
        MIDDLE [melt::deck::number [dict get $timing middle]] \
        END [melt::deck::number [dict get $timing end]] \
        IN_RISE [dict get $levels in_rise] IN_FALL [dict get $levels in_fall]]
    foreach {order edge} [list FIRST $first SECOND $second] {
        dict set fields ${order}_EDGE [string toupper $edge]
        dict set fields ${order}_THRESHOLD [dict get $levels out_$edge]
        if {$edge eq "rise"} {
            dict set fields ${order}_FROM [dict get $levels low_rise]
            dict set fields ${order}_TO [dict get $levels high_rise]
        } else {
            dict set fields ${order}_FROM [dict get $levels high_fall]
            dict set fields ${order}_TO [dict get $levels low_fall]
        }
    }
    set job [dict get $options job]
    if {$job eq ""} {
        set job [job_name $cell_name $path $subckt]
    }
    return [dict create job $job deck [melt::deck::fill [melt::deck::template playback] $fields] \
        net $net circuit $path subckt $subckt cell $cell_name slew $slew \
        first $first second $second vdd $vdd derate [dict get $levels derate] \
        end [dict get $timing end]]
}

proc melt::playback::measured_names {} {
    return {simulated delay_first delay_second slew_first slew_second settled_first settled_second}
}

# the figures of a finished session by output edge
proc melt::playback::figures {session} {
    dict with session {}
    set where "net $net, $subckt in $circuit"
    if {[catch {melt::ngspice::results $job 1 [measured_names]} results]} {
        error "$where: $results"
    }
    set result [dict get $results 0]
    set log [file join [melt::ngspice::folder $job] ngspice.log]

    # meas gives 0 without a word for a time past the end of the run
    if {[dict get $result simulated] < $end} {
        error "$where: the run ends at [dict get $result simulated] s, before the second edge\
            has had its wait to [format %.6g $end] s (log $log)"
    }
    set found [dict create net $net circuit $circuit subckt $subckt cell $cell job $job]
    foreach order {first second} edge [list $first $second] {
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        set settled [dict get $result settled_$order]
        melt::direct::check_settled "$where, output $edge, before the next input edge" $settled $rail $vdd
        set transition [expr {[dict get $result slew_$order] / $derate}]
        if {$transition <= 0} {
            error "$where: the far-end $edge slew is [dict get $result slew_$order] s, not positive (log $log)"
        }
        dict set found $edge [dict create delay [dict get $result delay_$order] slew $transition \
            settled $settled rail $rail]
    }
    return $found
}

# entries {NET FILE SUBCKT ?option value ...?}; every session runs, and each
# comes back as {ok 1 figures FIGURES} or {ok 0 message MESSAGE}, so that a
# failed model leaves the others to be read
proc melt::playback::measure_each {entries} {
    set levels [melt::cells::levels [melt::flow::header]]
    set sessions {}
    set jobs {}
    foreach entry $entries {
        if {[llength $entry] < 3} {
            error "playback entry '$entry' is not {NET FILE SUBCKT ?option value ...?}"
        }
        lassign $entry net path subckt
        set session [session $net $path $subckt [options [lrange $entry 3 end]] $levels]
        set job [dict get $session job]
        if {[dict exists $jobs $job]} {
            error "net $net: job $job is asked for twice in one batch; give one of them its own -job"
        }
        dict set jobs $job [dict get $session deck]
        lappend sessions $session
    }
    if {[llength $sessions] == 0} {
        error "no playback entries"
    }
    set ran [catch {melt::ngspice::run $jobs} message]

    set results {}
    set failed 0
    foreach session $sessions {
        if {[catch {figures $session} figures]} {
            lappend results [dict create ok 0 message $figures]
            incr failed
        } else {
            lappend results [dict create ok 1 figures $figures]
        }
    }

    # a run that failed where every log reads well is still a failure
    if {$ran && $failed == 0} {
        error $message
    }
    return $results
}

# as measure_each, but any failed session stops the batch, naming every one
proc melt::playback::measure_all {entries} {
    set found {}
    set failures {}
    foreach result [measure_each $entries] {
        if {[dict get $result ok]} {
            lappend found [dict get $result figures]
        } else {
            lappend failures [dict get $result message]
        }
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] of [llength $entries] playback sessions failed:\n[join $failures \n]"
    }
    return $found
}

proc melt::playback::measure {net path subckt args} {
    return [lindex [measure_all [list [list $net $path $subckt {*}$args]]] 0]
}

proc melt::playback::figure {figures edge name which} {
    if {![dict exists $figures $edge $name]} {
        error "the $which figures have no $edge $name"
    }
    set value [dict get $figures $edge $name]
    if {![melt::finite $value]} {
        error "the $which $edge $name is '$value', which is not a number"
    }
    return $value
}

# the worst of the worst errors of several playbacks, {CASE WORST ...}, with
# the name of its case; the first of equals
proc melt::playback::worst_case {worsts} {
    if {[llength $worsts] == 0 || [llength $worsts] % 2 != 0} {
        error "worst errors come as pairs of a case and its worst, not '$worsts'"
    }
    set found {}
    foreach {case worst} $worsts {
        if {[catch {dict get $worst ratio} ratio] || ![melt::finite $ratio] || $ratio < 0} {
            error "the worst error of case $case has no ratio that is a number"
        }
        if {$found eq "" || $ratio > [dict get $found ratio]} {
            set found [dict replace $worst case $case]
        }
    }
    return $found
}

# the worst error of the model over the allowance, the first of equals
proc melt::playback::compare {full model} {
    variable relative
    variable floor
    variable figures
    variable edges
    set worst {}
    foreach edge $edges {
        foreach name $figures {
            set reference [figure $full $edge $name full]
            set value [figure $model $edge $name model]
            set allowance [expr {max($relative * abs($reference), $floor)}]
            set ratio [expr {abs($value - $reference) / $allowance}]
            if {$worst eq "" || $ratio > [dict get $worst ratio]} {
                set worst [dict create ratio $ratio figure $name edge $edge \
                    full $reference model $value allowance $allowance]
            }
        }
    }
    return $worst
}
