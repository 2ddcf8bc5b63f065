namespace eval melt::direct {
    variable columns {cell net slew_ns toggle_mhz}
    variable output_columns {cell net slew_ns toggle_mhz vector segment peak_ua rms_ua average_ua
        charge_positive_fc charge_negative_fc}

    # points of the em bench, with the neighbour's stimulus and a lumped load
    variable em_columns {cell net slew_ns toggle_mhz neighbour load_ff}
    variable em_output_columns {cell net slew_ns toggle_mhz neighbour load_ff vector segment peak_ua
        rms_ua average_ua charge_positive_fc charge_negative_fc}
    variable em_time_columns {job cell net points cycles loaded_s elapsed_s}
    variable neighbours {quiet opposite}

    # the neighbour holder, whose input pin also loads both far ends
    variable holder melt_inv_1
    variable receiver_pin A

    # first input edge of the cycle
    variable start 100e-12

    # the far end must lie this share of the supply from its rail before each edge
    variable settle 0.01

    # the time step is the shorter input ramp over step_share, and at most step_most
    variable step_share 160.0
    variable step_most 5e-12

    # save commands of this many vectors a line, to stay clear of ngspice's line length
    variable saves_per_line 8
}


proc melt::direct::config_path {} {
    return [file join $::melt::root config direct.csv]
}

# one point of a list: cell, net, slew in seconds and toggle rate in hertz
proc melt::direct::read_point {path row} {
    dict with row {}
    if {[catch {melt::cells::entry $cell} message]} {
        error "$path: $message"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $net]} {
        error "$path: net name '$net' is not a plain lower-case name"
    }
    foreach field {slew_ns toggle_mhz} {
        set value [set $field]
        if {![melt::finite $value] || $value <= 0} {
            error "$path: $cell on $net has $field '$value', which is not a positive number"
        }
    }
    return [dict create cell $cell net $net slew_ns $slew_ns toggle_mhz $toggle_mhz \
        slew [expr {$slew_ns * 1e-9}] toggle [expr {$toggle_mhz * 1e6}]]
}

# the points of the direct reference, slews in seconds and toggle rates in hertz
proc melt::direct::config {{path {}}} {
    variable columns
    if {$path eq ""} {
        set path [config_path]
    }
    set points {}
    set seen {}
    foreach row [melt::read_csv $path $columns "direct reference list"] {
        set point [read_point $path $row]
        dict with point {}
        set key [list $cell $net [expr {double($slew_ns)}] [expr {double($toggle_mhz)}]]
        if {$key in $seen} {
            error "$path: $cell on $net at $slew_ns ns and $toggle_mhz MHz is listed twice"
        }
        lappend seen $key
        lappend points $point
    }
    if {[llength $points] == 0} {
        error "$path: no points"
    }
    return $points
}

proc melt::direct::em_config_path {} {
    return [file join $::melt::root config em_points.csv]
}

# the shortest net of each layer of the net list
proc melt::direct::short_nets {nets} {
    set short {}
    dict for {name net} $nets {
        set layer [dict get $net layer]
        if {![dict exists $short $layer]
                || [dict get $net length] < [dict get $nets [dict get $short $layer] length]} {
            dict set short $layer $name
        }
    }
    return $short
}

# the points of the em bench; a point with a load runs on the shortest net
# of its layer with the rest of that total load lumped at the far end
proc melt::direct::em_config {{path {}}} {
    variable em_columns
    variable neighbours
    if {$path eq ""} {
        set path [em_config_path]
    }
    set nets [melt::nets::config]
    set short [short_nets $nets]
    set points {}
    set seen {}
    foreach row [melt::read_csv $path $em_columns "em point list"] {
        set point [read_point $path $row]
        dict with row {}
        if {![dict exists $nets $net]} {
            error "$path: net $net is not listed in [melt::nets::config_path]"
        }
        if {$neighbour ni $neighbours} {
            error "$path: $cell on $net has neighbour '$neighbour', not [join $neighbours { or }]"
        }
        if {$load_ff ne ""} {
            if {![melt::finite $load_ff] || $load_ff <= 0} {
                error "$path: $cell on $net has load_ff '$load_ff', which is not a positive number"
            }
            set layer [dict get $nets $net layer]
            if {$net ne [dict get $short $layer]} {
                error "$path: $cell on $net has a load of $load_ff fF, but only the shortest net of\
                    $layer ([dict get $short $layer]) takes a lumped load"
            }
        }
        set key [list $cell $net [expr {double($slew_ns)}] [expr {double($toggle_mhz)}] $neighbour \
            [expr {$load_ff eq "" ? "" : double($load_ff)}]]
        if {$key in $seen} {
            error "$path: [point_text [dict merge $point $row]] is listed twice"
        }
        lappend seen $key
        lappend points [dict merge $point [dict create neighbour $neighbour load_ff $load_ff]]
    }
    if {[llength $points] == 0} {
        error "$path: no points"
    }
    return $points
}

proc melt::direct::point_text {point} {
    set text "[dict get $point cell] on [dict get $point net] at [dict get $point slew_ns] ns and\
        [dict get $point toggle_mhz] MHz"
    if {[dict exists $point load_ff] && [dict get $point load_ff] ne ""} {
        append text " with [dict get $point load_ff] fF in all"
    }
    if {[dict exists $point neighbour]} {
        append text ", neighbour [dict get $point neighbour]"
    }
    return $text
}

# each half of the cycle must hold the full input ramp and the settling
proc melt::direct::timing {levels point {share {}}} {
    variable start
    variable step_share
    variable step_most
    if {$share eq ""} {
        set share $step_share
    }
    set slew [dict get $point slew]
    set period [expr {1.0 / [dict get $point toggle]}]
    set rise [expr {$slew / [dict get $levels share_rise]}]
    set fall [expr {$slew / [dict get $levels share_fall]}]
    set ramp [expr {max($rise, $fall)}]
    if {$ramp > $period / 4.0} {
        error "[point_text $point]: the full input ramp of [format %.4g [expr {$ramp * 1e9}]] ns\
            exceeds a quarter of the period ([format %.4g [expr {$period * 0.25e9}]] ns)"
    }
    set step [expr {min(min($rise, $fall) / $share, $step_most)}]
    set end [expr {$start + $period}]
    return [dict create rise $rise fall $fall period $period half [expr {$period / 2.0}] \
        step $step middle [expr {$start + $period / 2.0}] end $end stop [expr {$end + 10.0 * $step}]]
}

# input levels before and after a way, in the order of the cell's inputs
proc melt::direct::way_states {way inputs} {
    set from {}
    set to {}
    foreach pin $inputs {
        if {[dict exists $way switching $pin]} {
            set level [expr {[dict get $way switching $pin] eq "rise"}]
            dict set from $pin [expr {!$level}]
            dict set to $pin $level
        } elseif {[dict exists $way held $pin]} {
            dict set from $pin [dict get $way held $pin]
            dict set to $pin [dict get $way held $pin]
        } else {
            error "way [melt::cells::way_text $way] does not set input $pin"
        }
    }
    return [list $from $to]
}

proc melt::direct::reverse {way} {
    set switching {}
    foreach {pin edge} [dict get $way switching] {
        lappend switching $pin [expr {$edge eq "rise" ? "fall" : "rise"}]
    }
    return [dict create switching $switching held [dict get $way held] \
        output [expr {[dict get $way output] eq "rise" ? "fall" : "rise"}] kind drive]
}

# short names such as "A rise with B=1", "A+B rise" and "A rise+TE_B fall"
proc melt::direct::vector_name {way} {
    set edges {}
    foreach {pin edge} [dict get $way switching] {
        dict lappend edges $edge $pin
    }
    if {[dict size $edges] == 1} {
        set text "[join [lindex $edges 1] +] [lindex $edges 0]"
    } else {
        set words {}
        foreach {pin edge} [dict get $way switching] {
            lappend words "$pin $edge"
        }
        set text [join $words +]
    }
    set held {}
    dict for {pin level} [dict get $way held] {
        lappend held "$pin=$level"
    }
    if {[llength $held] > 0} {
        append text " with [join $held { }]"
    }
    return $text
}

# one cycle for each drive way whose first switching input rises, with its
# way back at half the period, and one for each enable way, released again
# at half the period; the cycles together must hold every way of the cell
proc melt::direct::cycles {cell} {
    set inputs [dict get $cell inputs]
    set ways [melt::cells::ways $cell]
    set cycles {}
    set covered {}
    foreach way $ways {
        set output [dict get $way output]
        if {[dict get $way kind] eq "drive"} {
            if {[lindex [dict get $way switching] 1] ne "rise"} {
                continue
            }
            set back [reverse $way]
            if {$back ni $ways} {
                error "cell [dict get $cell name]: [melt::cells::way_text $way] has no way back"
            }
            lappend covered $way $back
            set second [dict get $back output]
        } else {
            lappend covered $way
            set second $output
        }
        lassign [way_states $way $inputs] from to
        lappend cycles [dict create name [vector_name $way] kind [dict get $way kind] \
            from $from to $to first $output second $second]
    }
    melt::cells::check_ways $cell $covered
    return $cycles
}

# pin capacitance of the receiver, the mean of rise and fall
proc melt::direct::receiver_capacitance {} {
    variable holder
    variable receiver_pin
    set cell [melt::flow::load_cell $holder]
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc pin] eq $receiver_pin && [dict exists $arc capacitance]} {
            set rise [dict get $arc capacitance rise]
            set fall [dict get $arc capacitance fall]
            foreach value [list $rise $fall] {
                if {![melt::finite $value] || $value <= 0} {
                    error "cell $holder: pin capacitance '$value' of $receiver_pin is not a positive number"
                }
            }
            return [expr {($rise + $fall) / 2.0}]
        }
    }
    error "cell $holder: no arc of the characterisation measures the capacitance of $receiver_pin"
}

# victim segments 1..N from the extracted netlist, each from tap k-1 to tap k
proc melt::direct::victim_segments {netlist path} {
    set count [expr {[dict get $netlist taps] - 1}]
    set found {}
    foreach segment [dict get $netlist segments] {
        if {![regexp -nocase {^rv([0-9]+)$} [dict get $segment name] -> index]} {
            continue
        }
        set index [scan $index %d]
        if {[dict get $segment from] ne "v[expr {$index - 1}]" || [dict get $segment to] ne "v$index"} {
            error "$path: segment [dict get $segment name] runs from [dict get $segment from]\
                to [dict get $segment to], not from v[expr {$index - 1}] to v$index"
        }
        dict set found $index [string tolower [dict get $segment name]]
    }
    if {$count < 1 || [dict size $found] != $count} {
        error "$path: [dict size $found] victim segments for [dict get $netlist taps] taps"
    }
    set segments {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $found $index]} {
            error "$path: no victim segment $index"
        }
        lappend segments $index [dict get $found $index]
    }
    return $segments
}

proc melt::direct::read_net {name path} {
    set netlist [melt::nets::read_netlist $path]
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    set last [expr {[dict get $netlist taps] - 1}]
    if {![regexp -nocase -line {^\.subckt\s+(.*\S)\s*$} $text -> line]
            || [regexp -all -inline {\S+} $line] ne [list $name v0 v$last n0 n$last]} {
        error "$path: the subcircuit line must be '.subckt $name v0 v$last n0 n$last'"
    }
    return [dict create name $name text $text segments [victim_segments $netlist $path] \
        totals [melt::nets::totals $netlist]]
}

proc melt::direct::input_source {name node from to vdd} {
    set low [expr {$from ? $vdd : 0}]
    set high [expr {$to ? $vdd : 0}]
    if {$from == $to} {
        return "$name $node 0 $low"
    }
    lassign [expr {$to ? {rise_ramp fall_ramp} : {fall_ramp rise_ramp}}] first second
    return "$name $node 0 PWL(0 $low {start} $low {start+$first} $high {start+half} $high\
        {start+half+$second} $low)"
}

# the holder's input follows the victim's output at the victim's own input
# timing, so that the neighbour switches the other way; at opposite=0 the
# input stays high and the neighbour is held low
proc melt::direct::neighbour_source {name node first vdd} {
    set switched "{$vdd*(1-opposite)}"
    if {$first eq "rise"} {
        return "$name $node 0 PWL(0 $switched {start} $switched {start+rise_ramp} $vdd\
            {start+half} $vdd {start+half+fall_ramp} $switched)"
    }
    return "$name $node 0 PWL(0 $vdd {start} $vdd {start+fall_ramp} $switched\
        {start+half} $switched {start+half+rise_ramp} $vdd)"
}

# the holder must invert its single input for the neighbour to switch opposite
proc melt::direct::check_holder {holder} {
    set inputs [dict get $holder inputs]
    set function [dict get $holder function]
    if {[llength $inputs] != 1 || [melt::cells::evaluate $function [list [lindex $inputs 0] 1]] != 0
            || [melt::cells::evaluate $function [list [lindex $inputs 0] 0]] != 1} {
        error "holder [dict get $holder name] is not an inverter, so it cannot switch the neighbour"
    }
    return [lindex $inputs 0]
}

# does a cycle switch the neighbour in a session whose points may set opposite
proc melt::direct::switches_neighbour {cycle switching} {
    return [expr {$switching && [dict get $cycle kind] eq "drive"}]
}

# one copy of the testbench, in which the cell drives the victim, a holder
# keeps the neighbour low (or, with switching set, drives it opposite to the
# victim at opposite=1) and a receiver pin loads each far end; far is a
# lumped capacitance added at the victim's far end
proc melt::direct::bench {index cell cycle net holder vdd receiver {switching 0} {far {}}} {
    set lines [list "* [dict get $cycle name]"]
    lappend lines "XNET$index near$index far$index side$index sidefar$index $net"
    set inputs {}
    set sources {}
    dict for {pin level} [dict get $cycle from] {
        set node [string tolower in${index}_$pin]
        dict set inputs $pin $node
        lappend sources [input_source V[string toupper $pin]$index $node $level \
            [dict get $cycle to $pin] $vdd]
    }
    lappend lines "XCELL$index [melt::cells::pin_nodes $cell near$index $inputs] [dict get $cell name]"
    if {[switches_neighbour $cycle $switching]} {
        set pin [check_holder $holder]
        set node [string tolower holdin${index}_$pin]
        lappend lines [holder_line $holder $index [dict create $pin $node]]
        lappend sources [neighbour_source VHOLDIN${index}_[string toupper $pin] $node \
            [dict get $cycle first] $vdd]
    } else {
        lappend lines [holder_line $holder $index]
    }
    lappend lines "CFAR$index far$index 0 [melt::deck::number $receiver]"
    lappend lines "CSIDE$index sidefar$index 0 [melt::deck::number $receiver]"
    if {$far ne ""} {
        lappend lines "CLOAD$index far$index 0 [melt::deck::number $far]"
    }
    lappend lines {*}$sources {*}[hold_line $index near$index $cycle]
    return [join $lines \n]
}

# an enable cycle holds its released output at the rail that it leaves
proc melt::direct::hold_line {index node cycle} {
    if {[dict get $cycle kind] ne "enable"} {
        return {}
    }
    set rail [expr {[dict get $cycle first] eq "rise" ? "vss" : "vdd"}]
    return [list "SHOLD$index $node $rail hold 0 melt_hold"]
}

# the figures of each victim segment over the cycle, and the far end before
# each edge; each result has a name of its own, so that a failed meas cannot
# leave the value of another segment behind
proc melt::direct::measure_lines {cycles segments {switching 0}} {
    set lines {}
    for {set index 0} {$index < [llength $cycles]} {incr index} {
        lappend lines "  meas tran half_$index FIND v(far$index) AT=\$&middle_now"
        lappend lines "  meas tran end_$index FIND v(far$index) AT=\$&to_now"
        lappend lines "  echo \"MELTPOINT \$&k ${index}_half \$&half_$index ${index}_end \$&end_$index\""
        if {[switches_neighbour [lindex $cycles $index] $switching]} {
            lappend lines "  meas tran side_half_$index FIND v(sidefar$index) AT=\$&middle_now"
            lappend lines "  meas tran side_end_$index FIND v(sidefar$index) AT=\$&to_now"
            lappend lines "  echo \"MELTPOINT \$&k ${index}_side_half \$&side_half_$index\
                ${index}_side_end \$&side_end_$index\""
        }
        if {[dict get [lindex $cycles $index] kind] eq "enable"} {
            lappend lines "  meas tran near_$index FIND v(near$index) AT=\$&to_now"
            lappend lines "  echo \"MELTPOINT \$&k ${index}_near \$&near_$index\""
        }
        foreach {segment resistor} $segments {
            set id ${index}_$segment
            lappend lines "  let current = @r.xnet$index.$resistor\[i\]"
            lappend lines "  let forward = 0.5 * (current + abs(current))"
            lappend lines "  let backward = 0.5 * (abs(current) - current)"
            foreach {figure kind vector} {max MAX current min MIN current rms RMS current
                    forward INTEG forward backward INTEG backward} {
                lappend lines "  meas tran ${figure}_$id $kind $vector FROM=\$&from_now TO=\$&to_now"
            }
            set pairs {}
            foreach figure {max min rms forward backward} {
                lappend pairs ${id}_$figure "\$&${figure}_$id"
            }
            lappend lines "  echo \"MELTPOINT \$&k [join $pairs]\""
            lappend lines "  unlet current forward backward"
        }
    }
    return [join $lines \n]
}

proc melt::direct::measured_names {cycles segments {switching 0}} {
    set names simulated
    for {set index 0} {$index < [llength $cycles]} {incr index} {
        lappend names ${index}_half ${index}_end
        if {[switches_neighbour [lindex $cycles $index] $switching]} {
            lappend names ${index}_side_half ${index}_side_end
        }
        if {[dict get [lindex $cycles $index] kind] eq "enable"} {
            lappend names ${index}_near
        }
        foreach {segment resistor} $segments {
            foreach figure {max min rms forward backward} {
                lappend names ${index}_${segment}_$figure
            }
        }
    }
    return $names
}

proc melt::direct::save_lines {cycles segments {switching 0}} {
    variable saves_per_line
    set vectors {}
    for {set index 0} {$index < [llength $cycles]} {incr index} {
        lappend vectors v(far$index)
        if {[switches_neighbour [lindex $cycles $index] $switching]} {
            lappend vectors v(sidefar$index)
        }
        if {[dict get [lindex $cycles $index] kind] eq "enable"} {
            lappend vectors v(near$index)
        }
        foreach {segment resistor} $segments {
            lappend vectors @r.xnet$index.$resistor\[i\]
        }
    }
    set lines {}
    for {set first 0} {$first < [llength $vectors]} {incr first $saves_per_line} {
        lappend lines "  save [join [lrange $vectors $first [expr {$first + $saves_per_line - 1}]]]"
    }
    return [join $lines \n]
}

proc melt::direct::job_name {cell net {prefix direct}} {
    return ${prefix}_${cell}_$net
}

# one session a cell and net: a copy of the testbench for every cycle, and
# the points looped inside; far is a lumped capacitance at the victim's far end
proc melt::direct::session {cell_name net points levels receiver {job {}} {far {}} {usage 0}} {
    variable holder
    variable start
    set cell [melt::cells::describe $cell_name]
    set holder_cell [melt::cells::describe $holder]
    set cycles [cycles $cell]
    set vdd [dict get $levels vdd]
    set timed {}
    set opposites {}
    foreach point $points {
        lappend timed [dict merge $point [timing $levels $point]]
        lappend opposites [expr {[dict exists $point neighbour] && [dict get $point neighbour] eq "opposite"}]
    }

    # a session of quiet points alone keeps the deck of the direct reference
    set switching [expr {1 in $opposites}]
    set params {}
    set alters {}
    if {$switching} {
        set params " opposite=0"
        set alters "\n  let opposite_now = opposites\[k\]\n  alterparam opposite = \$&opposite_now"
    }

    set netlists [list [melt::cells::netlist_text $cell_name]]
    if {$holder ne $cell_name} {
        lappend netlists [melt::cells::netlist_text $holder]
    }
    lappend netlists [dict get $net text]
    set benches {}
    set index 0
    foreach cycle $cycles {
        lappend benches [bench $index $cell $cycle [dict get $net name] $holder_cell $vdd $receiver \
            $switching $far]
        incr index
    }
    set vectors {}
    foreach {name key} {slews slew halves half steps step stops stop middles middle ends end} {
        lappend vectors [melt::deck::vector $name [lmap point $timed {dict get $point $key}]]
    }
    if {$switching} {
        lappend vectors [melt::deck::vector opposites $opposites]
    }
    set title "* direct reference of $cell_name on [dict get $net name]"
    if {$far ne ""} {
        append title " with [melt::deck::number $far] F at the far end"
    }
    set segments [dict get $net segments]
    set fields [dict create \
        TITLE $title \
        MODELS [melt::ngspice::models] \
        NETLIST [join $netlists \n] \
        TEMP [dict get $levels temp] VDD $vdd START [melt::deck::number $start] \
        RISE_SHARE [dict get $levels share_rise] FALL_SHARE [dict get $levels share_fall] \
        PARAMS $params ALTERS $alters USAGE [expr {$usage ? "rusage all\n" : ""}] \
        LOADED [expr {$usage ? "rusage\n" : ""}] \
        BENCHES [join $benches \n\n] \
        VECTORS [join $vectors \n] POINTS [llength $timed] \
        SAVES [save_lines $cycles $segments $switching] \
        MEASURES [measure_lines $cycles $segments $switching]]
    if {$job eq ""} {
        set job [job_name $cell_name [dict get $net name]]
    }
    return [dict create job $job deck [melt::deck::fill [melt::deck::template direct] $fields] \
        cell $cell_name net [dict get $net name] cycles $cycles segments $segments points $timed vdd $vdd \
        switching $switching]
}

# the larger magnitude of the largest and the least current
proc melt::direct::peak {most least} {
    return [expr {max(abs($most), abs($least))}]
}

# the larger charge of either direction over the period
proc melt::direct::average {forward backward period} {
    return [expr {max($forward, $backward) / $period}]
}

proc melt::direct::check_settled {text value level vdd {wire victim}} {
    variable settle
    if {abs($value - $level) > $settle * $vdd} {
        error "$text: the $wire far end is at [format %.4g $value] V, not within\
            [format %g [expr {$settle * 100}]] % of the $level V rail"
    }
}

# a released net keeps the charge that the release puts on it, so it is
# taken as settled when its far end has come to its near end
proc melt::direct::check_rest {text far near vdd} {
    variable settle
    if {abs($far - $near) > $settle * $vdd} {
        error "$text: the released victim is not at rest, with its far end at [format %.4g $far] V\
            and its near end at [format %.4g $near] V"
    }
}

# rows of a finished session, one a point, cycle and segment
proc melt::direct::rows {session} {
    set switching 0
    dict with session {}
    set names [measured_names $cycles $segments $switching]
    set results [melt::ngspice::results $job [llength $points] $names]
    set log [file join [melt::ngspice::folder $job] ngspice.log]
    set rows {}
    set point_index 0
    foreach point $points {
        set result [dict get $results $point_index]
        set where "job $job, point $point_index ([point_text $point])"
        foreach name $names {
            if {![melt::finite [dict get $result $name]]} {
                error "$where: measurement $name is '[dict get $result $name]' (log $log)"
            }
        }

        # meas gives 0 without a word for an interval past the end of the run
        if {[dict get $result simulated] < [dict get $point end]} {
            error "$where: the run ends at [dict get $result simulated] s, before the cycle\
                ends at [dict get $point end] s (log $log)"
        }
        set neighbour quiet
        set load_ff {}
        if {[dict exists $point neighbour]} {
            set neighbour [dict get $point neighbour]
            set load_ff [dict get $point load_ff]
        }
        set index 0
        foreach cycle $cycles {
            set vector [dict get $cycle name]
            set level [expr {[dict get $cycle first] eq "rise" ? $vdd : 0.0}]
            check_settled "$where, $vector, at t0 + T/2" [dict get $result ${index}_half] $level $vdd
            if {[dict get $cycle kind] eq "enable"} {
                check_rest "$where, $vector, at t0 + T" [dict get $result ${index}_end] \
                    [dict get $result ${index}_near] $vdd
            } else {
                set level [expr {[dict get $cycle second] eq "rise" ? $vdd : 0.0}]
                check_settled "$where, $vector, at t0 + T" [dict get $result ${index}_end] $level $vdd
            }

            # an opposite neighbour must settle too, at the other rail
            if {$neighbour eq "opposite" && [switches_neighbour $cycle $switching]} {
                set level [expr {[dict get $cycle first] eq "rise" ? 0.0 : $vdd}]
                check_settled "$where, $vector, at t0 + T/2" [dict get $result ${index}_side_half] \
                    $level $vdd neighbour
                set level [expr {$vdd - $level}]
                check_settled "$where, $vector, at t0 + T" [dict get $result ${index}_side_end] \
                    $level $vdd neighbour
            }
            foreach {segment resistor} $segments {
                set id ${index}_$segment
                set forward [dict get $result ${id}_forward]
                set backward [dict get $result ${id}_backward]
                if {$forward < 0 || $backward < 0} {
                    error "$where, $vector, segment $segment: a charge of one direction is negative (log $log)"
                }
                lappend rows [dict create cell $cell net $net \
                    slew_ns [dict get $point slew_ns] toggle_mhz [dict get $point toggle_mhz] \
                    neighbour $neighbour load_ff $load_ff vector $vector segment $segment \
                    peak_ua [expr {[peak [dict get $result ${id}_max] [dict get $result ${id}_min]] * 1e6}] \
                    rms_ua [expr {[dict get $result ${id}_rms] * 1e6}] \
                    average_ua [expr {[average $forward $backward [dict get $point period]] * 1e6}] \
                    charge_positive_fc [expr {$forward * 1e15}] \
                    charge_negative_fc [expr {$backward * 1e15}]]
            }
            incr index
        }
        incr point_index
    }
    return $rows
}

proc melt::direct::output_path {} {
    return [file join $::melt::build direct direct.csv]
}

proc melt::direct::em_output_path {} {
    return [file join $::melt::build em direct.csv]
}

proc melt::direct::write_rows {path rows {columns {}}} {
    variable output_columns
    if {$columns eq ""} {
        set columns $output_columns
    }
    set lines [list [join $columns ,]]
    foreach row $rows {
        set fields {}
        foreach column $columns {
            set value [dict get $row $column]
            if {[string match *_ua $column] || [string match *_fc $column]} {
                set value [format %.6g $value]
            }
            if {[string match {*[,"]*} $value]} {
                error "direct reference: '$value' cannot stand in a CSV field"
            }
            lappend fields $value
        }
        lappend lines [join $fields ,]
    }
    melt::write_text $path "[join $lines \n]\n"
}

# an extracted net that passed the resistance check, read for the testbench
proc melt::direct::extracted_net {name} {
    set netlist [melt::nets::netlist_path $name]
    if {![file readable $netlist]} {
        error "net $name has not been extracted ($netlist is missing)"
    }
    if {$name ni [melt::nets::kept]} {
        error "net $name is not among the nets that passed the resistance check of `melt nets`"
    }
    return [read_net $name $netlist]
}

# the lumped capacitance at the victim's far end: the total load less the
# victim wire's own ground and coupling capacitance
proc melt::direct::far_load {net total_ff} {
    set wire [expr {([dict get $net totals ground] + [dict get $net totals coupling]) * 1e15}]
    if {$total_ff < $wire} {
        error "net [dict get $net name]: a total load of $total_ff fF is below the victim wire's own\
            [format %.4g $wire] fF"
    }
    return [expr {($total_ff - $wire) * 1e-15}]
}

# one session a cell, net and lumped load, in the order of the list; every
# failed session is named before the step stops
proc melt::direct::simulate {points prefix {usage 0}} {
    set levels [melt::cells::levels [melt::flow::header]]
    set receiver [receiver_capacitance]
    set groups {}
    foreach point $points {
        set load {}
        if {[dict exists $point load_ff] && [dict get $point load_ff] ne ""} {
            set load [format %.12g [dict get $point load_ff]]
        }
        dict lappend groups [list [dict get $point cell] [dict get $point net] $load] $point
    }
    set sessions {}
    set jobs {}
    dict for {key group} $groups {
        lassign $key cell name load
        set net [extracted_net $name]
        set far {}
        set job [job_name $cell $name $prefix]
        if {$load ne ""} {
            set far [far_load $net $load]
            append job _${load}ff
        }
        set session [session $cell $net $group $levels $receiver $job $far $usage]
        lappend sessions $session
        dict set jobs [dict get $session job] [dict get $session deck]
    }
    melt::ngspice::run $jobs

    set rows {}
    set failures {}
    foreach session $sessions {
        if {[catch {rows $session} found]} {
            lappend failures $found
        } else {
            lappend rows {*}$found
        }
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] of [llength $sessions] sessions failed, so nothing is written:\n[join $failures \n]"
    }
    return [list $rows [llength $sessions] $sessions]
}

# the elapsed times that ngspice reports for a session run with its usage:
# once the deck and its models are loaded, and at the end
proc melt::direct::elapsed {job} {
    set log [file join [melt::ngspice::folder $job] ngspice.log]
    return [elapsed_in [melt::read_text $log "ngspice log"] $log]
}

proc melt::direct::elapsed_in {text log} {
    set found [regexp -all -inline -line {^Total elapsed time \(seconds\) = (\S+)\s*$} $text]
    if {[llength $found] != 4} {
        error "$log: [expr {[llength $found] / 2}] total elapsed times, not two (loaded and at the end)"
    }
    set values [list [lindex $found 1] [lindex $found 3]]
    foreach value $values {
        if {![melt::finite $value]} {
            error "$log: the elapsed time '$value' is not a number"
        }
    }
    lassign $values loaded total
    if {!($loaded >= 0 && $total >= $loaded)} {
        error "$log: the elapsed time at loading ($loaded s) is not within the total ($total s)"
    }
    return [dict create loaded $loaded total $total]
}

proc melt::direct::run {{path {}}} {
    lassign [simulate [config $path] direct] rows count
    set output [output_path]
    write_rows $output $rows
    puts "wrote $output ([llength $rows] rows from $count sessions)"
}

# an enable cycle keeps its neighbour quiet whatever the point asks, and is
# named when the point asks for opposite
proc melt::direct::em_run {{path {}}} {
    variable em_output_columns
    variable em_time_columns
    set points [em_config $path]
    foreach point $points {
        if {[dict get $point neighbour] ne "opposite"} {
            continue
        }
        foreach cycle [cycles [melt::cells::describe [dict get $point cell]]] {
            if {[dict get $cycle kind] eq "enable"} {
                puts "[point_text $point]: [dict get $cycle name] is an enable cycle, run with the neighbour quiet"
            }
        }
    }
    lassign [simulate $points em 1] rows count sessions
    set output [em_output_path]
    write_rows $output $rows $em_output_columns
    puts "wrote $output ([llength $rows] rows from $count sessions)"

    # the time of each session, for the speed of the surrogate
    set times {}
    foreach session $sessions {
        set job [dict get $session job]
        set elapsed [elapsed $job]
        lappend times [dict create job $job cell [dict get $session cell] net [dict get $session net] \
            points [llength [dict get $session points]] cycles [llength [dict get $session cycles]] \
            loaded_s [dict get $elapsed loaded] elapsed_s [dict get $elapsed total]]
    }
    melt::write_csv [em_time_path] $em_time_columns $times
}

proc melt::direct::em_time_path {} {
    return [file join $::melt::build em direct_time.csv]
}

# rows of a direct.csv as write_rows leaves them
proc melt::direct::read_rows {{path {}}} {
    variable output_columns
    if {$path eq ""} {
        set path [output_path]
    }
    return [read_table $path $output_columns "direct reference results" {cell net vector}]
}

# rows of the em bench's direct.csv, with the neighbour's stimulus and the
# total load (empty for a distributed point)
proc melt::direct::em_read_rows {{path {}}} {
    variable em_output_columns
    variable neighbours
    if {$path eq ""} {
        set path [em_output_path]
    }
    set rows [read_table $path $em_output_columns "em direct results" {cell net vector neighbour load_ff}]
    foreach row $rows {
        set neighbour [dict get $row neighbour]
        set load_ff [dict get $row load_ff]
        if {$neighbour ni $neighbours || ($load_ff ne "" && ![melt::finite $load_ff])} {
            error "$path: the row of [dict get $row cell] on [dict get $row net], [dict get $row vector],\
                segment [dict get $row segment] has neighbour '$neighbour' and load_ff '$load_ff'"
        }
    }
    return $rows
}

proc melt::direct::read_table {path columns what words} {
    set rows [melt::read_csv $path $columns $what]
    foreach row $rows {
        dict for {column value} $row {
            if {$column ni $words && ![melt::finite $value]} {
                error "$path: $column is '$value' in the row of [dict get $row cell] on [dict get $row net],\
                    [dict get $row vector], segment [dict get $row segment]"
            }
        }
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# the capacitance that the first segment charges: every victim tap past the
# near end, to ground and to the neighbour, and the receiver's pin
proc melt::direct::charged_capacitance {netlist receiver} {
    set capacitance $receiver
    dict for {node farad} [dict get $netlist ground] {
        if {[regexp {^v([0-9]+)$} $node -> tap] && $tap > 0} {
            set capacitance [expr {$capacitance + $farad}]
        }
    }
    foreach pair [dict get $netlist coupling] {
        if {[regexp {^v([0-9]+)$} [lindex $pair 0] -> tap] && $tap > 0} {
            set capacitance [expr {$capacitance + [lindex $pair 2]}]
        }
    }
    return $capacitance
}

# the row of the largest figure among rows, the first of equals
proc melt::direct::worst_row {rows figure} {
    if {[llength $rows] == 0} {
        error "no rows to take the worst $figure of"
    }
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row $figure] > [dict get $worst $figure]} {
            set worst $row
        }
    }
    return $worst
}

# the neighbour's holder, every input high so that its output is held low,
# unless inputs gives the input's node
proc melt::direct::holder_line {holder suffix {inputs {}}} {
    set held {}
    foreach pin [dict get $holder inputs] {
        dict set held $pin vdd
    }
    set held [dict merge $held $inputs]
    return "XHOLD$suffix [melt::cells::pin_nodes $holder side$suffix $held] [dict get $holder name]"
}
