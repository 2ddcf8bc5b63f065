namespace eval melt::driver {
    # cells whose model carries their internal nodes as states; every other
    # cell takes the current of its output stage over its switching pins
    variable node_models {
        melt_buf_1 {The gate of the output stage is driven by the first stage, and through its gate-drain capacitance the output pulls it back.}
        melt_nand2_1 {B switching with A high discharges the node between the series nfets before the output moves, which a model over one input cannot hold.}
        melt_ebufn_1 {When data and TE_B switch together, each device of the output stacks switches at its own time, and no single gate stands for the stack.}
    }

    # DC grid of gate and output, past each rail by the margin, because
    # internal gates at fast slews and outputs kicked by a switching
    # neighbour pass the rails
    variable grid_step 0.05
    variable margin 0.9

    # the current is given this far past the ends of the grid, and no farther
    variable reach 1e-3

    # the capacitances at each point of the DC grid come from one AC analysis
    # there, at a frequency far below the 50 ohm body network's corner
    variable ac_frequency 1e7

    # transients that the model is checked against
    variable fit_slew 100e-12
    variable fit_loads {2e-15 100e-15}
    variable fit_step 0.5e-12

    # a check of fewer samples than this is refused
    variable fit_least 200

    # the least tail of a half of a fit run past its input ramp
    variable least_tail 200e-12

    # first input edge, and what each half holds past the ramp and its tail
    variable start 100e-12
    variable settle_fixed 1e-9
    variable settle_per_farad 6e4

    # the output and the gate must lie this share of the supply from a rail at rest
    variable settle 0.01

    variable saves_per_line 8
}

proc melt::driver::path {name} {
    return [file join $::melt::build drivers $name.dict]
}

proc melt::driver::kind_of {name} {
    variable node_models
    expr {[dict exists $node_models $name] ? "nodes" : "gate"}
}

# the gate of each cycle, the switching pins tied together, and the pins held
proc melt::driver::plans {cell} {
    set name [dict get $cell name]
    if {[kind_of $name] eq "nodes"} {
        error "cell $name: the driver model carries internal nodes and takes no gate"
    }
    set inputs [dict get $cell inputs]
    set plans {}
    foreach cycle [melt::direct::cycles $cell] {
        set cycle_name [dict get $cycle name]
        set tied {}
        foreach pin $inputs {
            if {[dict get $cycle from $pin] != [dict get $cycle to $pin]} {
                lappend tied $pin
            }
        }
        set gate [lindex $tied 0]
        foreach pin $tied {
            if {[dict get $cycle to $pin] != [dict get $cycle to $gate]} {
                error "cell $name, cycle '$cycle_name': pins $gate and $pin switch apart and cannot be tied"
            }
        }
        set held {}
        foreach pin $inputs {
            if {$pin ni $tied} {
                dict set held $pin [dict get $cycle to $pin]
            }
        }
        lappend plans [dict merge $cycle [dict create gate $gate tied $tied held $held \
            edge [expr {[dict get $cycle to $gate] ? "rise" : "fall"}]]]
    }
    return $plans
}

# input edges that drive the output: both for a drive cycle, the enabling
# edge alone for an enable cycle
proc melt::driver::driving_edges {plan} {
    set edge [dict get $plan edge]
    if {[dict get $plan kind] eq "enable"} {
        return [list $edge]
    }
    return [list $edge [expr {$edge eq "rise" ? "fall" : "rise"}]]
}

proc melt::driver::grid {vdd} {
    variable grid_step
    variable margin
    set count [expr {round($vdd / $grid_step)}]
    set extra [expr {round($margin / $grid_step)}]
    if {$count < 2 || abs($count * $grid_step - $vdd) > 1e-9 || abs($extra * $grid_step - $margin) > 1e-9} {
        error "the supply of $vdd V or the margin of $margin V is not a whole number of $grid_step V steps"
    }
    set grid {}
    for {set index -$extra} {$index <= $count + $extra} {incr index} {
        lappend grid [format %.6g [expr {$index * $grid_step}]]
    }
    return $grid
}

proc melt::driver::dc_bench {index cell plan} {
    set inputs {}
    foreach pin [dict get $cell inputs] {
        if {$pin in [dict get $plan tied]} {
            dict set inputs $pin gate
        } else {
            dict set inputs $pin [expr {[dict get $plan held $pin] ? "vdd" : "vss"}]
        }
    }
    set nodes [melt::cells::pin_nodes $cell out$index $inputs]
    set lines [list "* [dict get $plan name]" "XCELL$index $nodes [dict get $cell name]"]
    lappend lines "VSENSE$index out$index out 0"
    return [join $lines \n]
}

# one nested sweep for every cycle of a cell; the output pin of each copy
# reaches the forced output through its own sense source, so that the
# current out of the pin reads as positive
proc melt::driver::dc_session {cell plans levels} {
    variable grid_step
    set name [dict get $cell name]
    set benches {}
    set currents {}
    set index 0
    foreach plan $plans {
        lappend benches [dc_bench $index $cell $plan]
        lappend currents i(vsense$index)
        incr index
    }
    set fields [dict create \
        TITLE "* driver model of $name: output current against gate and output voltage" \
        MODELS [melt::ngspice::models] \
        NETLIST [melt::cells::netlist_text $name] \
        TEMP [dict get $levels temp] VDD [dict get $levels vdd] \
        BENCHES [join $benches \n\n] STEP $grid_step CURRENTS [join $currents] \
        LOW [lindex [grid [dict get $levels vdd]] 0] HIGH [lindex [grid [dict get $levels vdd]] end]]
    return [dict create job driver_${name}_dc deck [melt::deck::fill [melt::deck::template driver_dc] $fields] \
        cell $name plans $plans vdd [expr {double([dict get $levels vdd])}]]
}

# the tied pins, held pins and gate that a copy of the cell in a sweep takes
proc melt::driver::configuration {plan} {
    list [dict get $plan gate] [dict get $plan tied] [dict get $plan held]
}

# one copy of the cell whose gate and output are forced at the nodes
# gate_SIDE and out_SIDE, the output through its own sense source
proc melt::driver::ac_bench {index side cell plan} {
    set inputs {}
    foreach pin [dict get $cell inputs] {
        if {$pin in [dict get $plan tied]} {
            dict set inputs $pin gate_$side
        } else {
            dict set inputs $pin [expr {[dict get $plan held $pin] ? "vdd" : "vss"}]
        }
    }
    set port out${side}$index
    set nodes [melt::cells::pin_nodes $cell $port $inputs]
    set lines [list "XCELL[string toupper $side]$index $nodes [dict get $cell name]"]
    lappend lines "VSENSE[string toupper $side]$index $port out_$side 0"
    return [join $lines \n]
}

# the capacitances of the output over the DC grid: at each point one AC
# analysis drives the gate of one copy of each configuration and the output
# of another, and the imaginary part of each output current over the angular
# frequency is written as one row
proc melt::driver::ac_session {cell plans levels} {
    variable ac_frequency
    set name [dict get $cell name]
    set vdd [dict get $levels vdd]
    set grid [grid $vdd]
    set configurations {}
    set benches {}
    set vectors {}
    set lets {}
    foreach plan $plans {
        set key [configuration $plan]
        if {$key in $configurations} {
            continue
        }
        set index [llength $configurations]
        lappend configurations $key
        lappend benches [ac_bench $index g $cell $plan] [ac_bench $index o $cell $plan]
        lappend lets "let c_gate$index = imag(i(vsenseg$index)) / (2 * pi * real(frequency))" \
            "let c_node$index = -imag(i(vsenseo$index)) / (2 * pi * real(frequency))"
        lappend vectors c_gate$index c_node$index
    }
    set count [llength $grid]
    set step [expr {[lindex $grid 1] - [lindex $grid 0]}]
    set frequency [melt::deck::number $ac_frequency]
    set loop [list \
        "let row = 0" \
        "let gate_index = 0" \
        "while gate_index < $count" \
        "  let output_index = 0" \
        "  while output_index < $count" \
        "    let gate_volts = [lindex $grid 0] + gate_index * $step" \
        "    let output_volts = [lindex $grid 0] + output_index * $step" \
        "    alter vgg dc = \$&gate_volts" \
        "    alter vgo dc = \$&gate_volts" \
        "    alter vog dc = \$&output_volts" \
        "    alter voo dc = \$&output_volts" \
        "    ac lin 1 $frequency $frequency" \
        "    let gate = gate_volts" \
        "    let output = output_volts" \
        {*}[lmap line $lets { string cat "    " $line }] \
        "    wrdata capacitance.txt gate output [join $vectors]" \
        "    destroy all" \
        "    let row = row + 1" \
        "    let output_index = output_index + 1" \
        "  end" \
        "  let gate_index = gate_index + 1" \
        "end"]
    set fields [dict create \
        TITLE "* driver model of $name: output capacitances over gate and output voltage" \
        MODELS [melt::ngspice::models] \
        NETLIST [melt::cells::netlist_text $name] \
        TEMP [dict get $levels temp] VDD $vdd \
        BENCHES [join $benches \n\n] LOOP [join $loop \n]]
    return [dict create job driver_${name}_capacitance deck [melt::deck::fill [melt::deck::template driver_ac] $fields] \
        cell $name plans $plans configurations $configurations vdd [expr {double($vdd)}]]
}

# c_gate and c_node of each configuration, rows by gate and columns by
# output, every row checked against the grid point that it must hold
proc melt::driver::ac_tables {session} {
    set job [dict get $session job]
    set vdd [dict get $session vdd]
    set grid [grid $vdd]
    set count [llength $grid]
    set configurations [dict get $session configurations]
    set log [file join [melt::ngspice::folder $job] ngspice.log]
    set result [dict get [melt::ngspice::results $job 1 points] 0]
    if {[dict get $result points] != $count * $count} {
        error "job $job: the sweep has [dict get $result points] points, not $count by $count (log $log)"
    }
    set path [file join [melt::ngspice::folder $job] capacitance.txt]
    set lines [split [string trim [melt::read_text $path "ngspice data"]] \n]
    if {[llength $lines] != $count * $count} {
        error "$path: [llength $lines] rows, not $count by $count"
    }

    # frequency, gate, output, then c_gate and c_node of each configuration
    set width [expr {3 + 2 * [llength $configurations]}]
    for {set k 0} {$k < 2 * [llength $configurations]} {incr k} {
        set column($k) {}
    }
    set row 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "$path: row [expr {$row + 1}] has [llength $words] fields, not $width"
        }
        foreach word $words {
            if {![melt::finite $word]} {
                error "$path: row [expr {$row + 1}] holds '$word'"
            }
        }
        set expected_gate [lindex $grid [expr {$row / $count}]]
        set expected_output [lindex $grid [expr {$row % $count}]]
        if {abs([lindex $words 1] - $expected_gate) > 1e-6 || abs([lindex $words 2] - $expected_output) > 1e-6} {
            error "$path: row [expr {$row + 1}] is at gate [lindex $words 1] V and output [lindex $words 2] V,\
                not at $expected_gate V and $expected_output V"
        }
        for {set k 0} {$k < 2 * [llength $configurations]} {incr k} {
            lappend column($k) [format %.6e [lindex $words [expr {3 + $k}]]]
        }
        incr row
    }
    set tables {}
    set index 0
    foreach key $configurations {
        set pair {}
        foreach k [list [expr {2 * $index}] [expr {2 * $index + 1}]] {
            set rows {}
            for {set j 0} {$j < $count} {incr j} {
                lappend rows [lrange $column($k) [expr {$j * $count}] [expr {$j * $count + $count - 1}]]
            }
            lappend pair $rows
        }
        dict set tables $key $pair
        incr index
    }
    return $tables
}

proc melt::driver::net_vector {index plan net} {
    if {[dict exists $plan from $net]} {
        return v([string tolower in${index}_$net])
    }
    return v(xcell$index.[string tolower $net])
}

# the vectors of a cycle that a transient writes; a cycle of a model with
# internal nodes writes every pin and node
proc melt::driver::vectors {index plan} {
    if {[dict exists $plan internal]} {
        set vectors [dict create output v(out$index)]
        foreach pin [dict keys [dict get $plan from]] {
            dict set vectors pin:$pin [net_vector $index $plan $pin]
        }
        foreach node [dict get $plan internal] {
            dict set vectors node:$node [net_vector $index $plan $node]
        }
        return $vectors
    }
    dict create gate [net_vector $index $plan [dict get $plan gate]] output v(out$index)
}

proc melt::driver::tran_bench {index cell plan vdd} {
    set lines [list "* [dict get $plan name]"]
    set inputs {}
    set sources {}
    dict for {pin level} [dict get $plan from] {
        set node [string tolower in${index}_$pin]
        dict set inputs $pin $node
        lappend sources [melt::direct::input_source V[string toupper $pin]$index $node $level \
            [dict get $plan to $pin] $vdd]
    }
    lappend lines "XCELL$index [melt::cells::pin_nodes $cell out$index $inputs] [dict get $cell name]"
    lappend lines "CLOAD$index out$index 0 {load}"
    lappend lines {*}$sources {*}[melt::direct::hold_line $index out$index $plan]
    return [join $lines \n]
}

# each half holds the input ramp, a tail, and the settling of the output at the load
proc melt::driver::timing {levels slew load step} {
    variable start
    variable least_tail
    variable settle_fixed
    variable settle_per_farad
    set rise [expr {$slew / [dict get $levels share_rise]}]
    set fall [expr {$slew / [dict get $levels share_fall]}]
    set ramp [expr {max($rise, $fall)}]
    set tail [expr {max($ramp, $least_tail)}]
    set half [expr {$ramp + $tail + $settle_fixed + $settle_per_farad * $load}]
    return [dict create slew $slew load $load step $step rise $rise fall $fall tail $tail \
        half $half stop [expr {$start + 2.0 * $half}]]
}

proc melt::driver::chunks {command words} {
    variable saves_per_line
    set lines {}
    for {set first 0} {$first < [llength $words]} {incr first $saves_per_line} {
        lappend lines "$command [join [lrange $words $first [expr {$first + $saves_per_line - 1}]]]"
    }
    return $lines
}

# one transient a point, every cycle of the cell side by side, each point
# written on an even time step to pointK.txt
proc melt::driver::tran_session {cell plans levels points job title} {
    set name [dict get $cell name]
    set vdd [dict get $levels vdd]
    set benches {}
    set written {}
    set index 0
    foreach plan $plans {
        lappend benches [tran_bench $index $cell $plan $vdd]
        dict for {role vector} [vectors $index $plan] {
            if {$vector ni $written} {
                lappend written $vector
            }
        }
        incr index
    }
    set lines {}
    set index 0
    foreach point $points {
        lappend lines "echo \"MELTBEGIN $index\""
        foreach key {slew half load} {
            lappend lines "alterparam $key = [melt::deck::number [dict get $point $key]]"
        }
        lappend lines reset
        lappend lines {*}[chunks save $written]
        set step [melt::deck::number [dict get $point step]]
        lappend lines "tran $step [melt::deck::number [dict get $point stop]] 0 $step"
        lappend lines "let simulated = time\[length(time) - 1\]"
        lappend lines "echo \"MELTPOINT $index simulated \$&simulated\""
        lappend lines "linearize [join $written]"
        lappend lines "wrdata point$index.txt [join $written]"
        lappend lines "destroy all"
        incr index
    }
    set fields [dict create \
        TITLE "* driver model of $name: $title" \
        MODELS [melt::ngspice::models] \
        NETLIST [melt::cells::netlist_text $name] \
        TEMP [dict get $levels temp] VDD $vdd START [melt::deck::number $melt::driver::start] \
        RISE_SHARE [dict get $levels share_rise] FALL_SHARE [dict get $levels share_fall] \
        BENCHES [join $benches \n\n] POINTS [join $lines \n]]
    return [dict create job $job deck [melt::deck::fill [melt::deck::template driver_tran] $fields] \
        cell $name plans $plans points $points vdd [expr {double($vdd)}]]
}

proc melt::driver::fit_session {cell plans levels} {
    variable fit_slew
    variable fit_loads
    variable fit_step
    set points [lmap load $fit_loads { timing $levels $fit_slew $load $fit_step }]
    return [tran_session $cell $plans $levels $points driver_[dict get $cell name]_fit \
        "transients at a light and a heavy load that check the model"]
}

# columns of a file that wrdata wrote with one scale and vector names,
# keyed by name, the scale as scale
proc melt::driver::read_columns {path names} {
    set lines [split [string trim [melt::read_text $path "ngspice data"]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set indices [dict create scale 0]
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 1} {
            error "$path: no column $name"
        }
        dict set indices $name $index
    }
    set columns {}
    dict for {name index} $indices {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            error "$path: line $number has [llength $words] fields, not [llength $header]"
        }
        dict for {name index} $indices {
            set value [lindex $words $index]
            if {![melt::finite $value]} {
                error "$path: line $number has '$value' for $name"
            }
            dict lappend columns $name $value
        }
    }
    if {$number < 3} {
        error "$path: no data"
    }
    return $columns
}

# the current of every cycle, rows by gate voltage and columns by output voltage
proc melt::driver::dc_tables {session} {
    set job [dict get $session job]
    set vdd [dict get $session vdd]
    set plans [dict get $session plans]
    set grid [grid $vdd]
    set count [llength $grid]
    set result [dict get [melt::ngspice::results $job 1 points] 0]
    set log [file join [melt::ngspice::folder $job] ngspice.log]
    if {[dict get $result points] != $count * $count} {
        error "job $job: the sweep has [dict get $result points] points, not $count by $count (log $log)"
    }
    set currents {}
    for {set index 0} {$index < [llength $plans]} {incr index} {
        lappend currents i(vsense$index)
    }
    set path [file join [melt::ngspice::folder $job] current.txt]
    set columns [read_columns $path [concat v(gate) v(out) $currents]]
    if {[llength [dict get $columns v(out)]] != $count * $count} {
        error "$path: [llength [dict get $columns v(out)]] rows, not $count by $count"
    }
    set row 0
    foreach gate [dict get $columns v(gate)] output [dict get $columns v(out)] {
        set expected_gate [lindex $grid [expr {$row / $count}]]
        set expected_output [lindex $grid [expr {$row % $count}]]
        if {abs($gate - $expected_gate) > 1e-6 || abs($output - $expected_output) > 1e-6} {
            error "$path: row [expr {$row + 1}] is at gate $gate V and output $output V,\
                not at $expected_gate V and $expected_output V"
        }
        incr row
    }
    set tables {}
    foreach current $currents {
        set values [dict get $columns $current]
        set rows {}
        for {set row 0} {$row < $count} {incr row} {
            lappend rows [lrange $values [expr {$row * $count}] [expr {$row * $count + $count - 1}]]
        }
        lappend tables $rows
    }
    return [list $grid $tables]
}

# the interval of an increasing axis that holds x, the end intervals taking
# what lies on their end points
proc melt::driver::interval {axis x} {
    set low 0
    set high [expr {[llength $axis] - 2}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $axis $middle] <= $x} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# bilinear in a table of a cycle, which must hold the point to within the reach
proc melt::driver::evaluate {cycle vg vout {key current}} {
    variable reach
    set gates [dict get $cycle vg]
    set outputs [dict get $cycle vout]
    foreach {what value axis} [list gate $vg $gates output $vout $outputs] {
        if {![melt::finite $value]} {
            error "cycle '[dict get $cycle name]': the $what voltage '$value' is not a number"
        }
        if {$value < [lindex $axis 0] - $reach || $value > [lindex $axis end] + $reach} {
            error "cycle '[dict get $cycle name]': the $what voltage [format %.6g $value] V lies outside\
                [lindex $axis 0] .. [lindex $axis end] V by more than [format %g [expr {$reach * 1e3}]] mV"
        }
    }
    set x [expr {min(max($vg, [lindex $gates 0]), [lindex $gates end])}]
    set y [expr {min(max($vout, [lindex $outputs 0]), [lindex $outputs end])}]
    set i [interval $gates $x]
    set j [interval $outputs $y]
    set u [expr {($x - [lindex $gates $i]) / double([lindex $gates $i+1] - [lindex $gates $i])}]
    set v [expr {($y - [lindex $outputs $j]) / double([lindex $outputs $j+1] - [lindex $outputs $j])}]
    set table [dict get $cycle $key]
    return [expr {(1 - $u) * (1 - $v) * [lindex $table $i $j] + (1 - $u) * $v * [lindex $table $i $j+1]
                  + $u * (1 - $v) * [lindex $table $i+1 $j] + $u * $v * [lindex $table $i+1 $j+1]}]
}

# the value of the largest magnitude in a table, the first of equals
proc melt::driver::peak {table} {
    set peak {}
    foreach row $table {
        foreach value $row {
            if {$peak eq "" || abs($value) > abs($peak)} {
                set peak $value
            }
        }
    }
    if {$peak eq ""} {
        error "an empty table has no peak"
    }
    return $peak
}

# time of the first crossing of level on an edge at or after index first
proc melt::driver::crossing {times volts level edge {first 1}} {
    if {$edge ni {rise fall}} {
        error "edge '$edge' is neither rise nor fall"
    }
    for {set index [expr {max($first, 1)}]} {$index < [llength $volts]} {incr index} {
        set a [lindex $volts $index-1]
        set b [lindex $volts $index]
        if {($edge eq "rise" && $a < $level && $b >= $level) || ($edge eq "fall" && $a > $level && $b <= $level)} {
            set t0 [lindex $times $index-1]
            return [expr {$t0 + ($level - $a) / ($b - $a) * ([lindex $times $index] - $t0)}]
        }
    }
    error "no $edge through [format %.6g $level] V"
}

# even time step of a run, checked
proc melt::driver::step_of {times path} {
    set count [llength $times]
    if {$count < 3} {
        error "$path: too few time points"
    }
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / ($count - 1)}]
    foreach index [list 1 [expr {$count / 2}] [expr {$count - 1}]] {
        if {abs([lindex $times $index] - $first - $index * $step) > 1e-3 * $step} {
            error "$path: the time step is not even"
        }
    }
    return $step
}

proc melt::driver::rail {edge vdd} {
    return [expr {$edge eq "rise" ? $vdd : 0.0}]
}

proc melt::driver::check_rest {what value level vdd} {
    variable settle
    if {abs($value - $level) > $settle * $vdd} {
        error "$what is at [format %.4g $value] V, not within [format %g [expr {$settle * 100}]] % of the $level V rail"
    }
}

# the runs of one transient session, one a point: time step and the
# columns of every cycle by role
proc melt::driver::read_runs {session} {
    set job [dict get $session job]
    set points [dict get $session points]
    set results [melt::ngspice::results $job [llength $points] simulated]
    set log [file join [melt::ngspice::folder $job] ngspice.log]
    set runs {}
    set index 0
    foreach point $points {
        # the echo keeps six digits, so a step short of the stop is taken as the end
        if {[dict get $results $index simulated] < [dict get $point stop] - [dict get $point step]} {
            error "job $job, point $index: the run ends at [dict get $results $index simulated] s,\
                before [dict get $point stop] s (log $log)"
        }
        set path [file join [melt::ngspice::folder $job] point$index.txt]
        set names {}
        set cycle_index 0
        foreach plan [dict get $session plans] {
            dict for {role vector} [vectors $cycle_index $plan] {
                lappend names $vector
            }
            incr cycle_index
        }
        set columns [read_columns $path [lsort -unique $names]]
        set times [dict get $columns scale]
        set step [step_of $times $path]
        set cycles {}
        set cycle_index 0
        foreach plan [dict get $session plans] {
            set found {}
            dict for {role vector} [vectors $cycle_index $plan] {
                dict set found $role [dict get $columns $vector]
            }
            lappend cycles $found
            incr cycle_index
        }
        lappend runs [dict merge $point [dict create times $times step $step cycles $cycles path $path]]
        incr index
    }
    return $runs
}

# the model against the transistor runs of a cycle: over the driving halves,
# the error of I(v_g, v_out) + c_gate dv_g/dt - c_node dv_out/dt against the
# load's C_L dv_out/dt, as a share of C_L dv_out/dt in the root of summed
# squares; samples whose voltages lie past the reach of the tables are left
# out and counted
proc melt::driver::check_fit {cycle plan runs vdd} {
    variable start
    variable reach
    variable fit_least
    set where "cycle '[dict get $plan name]'"
    set error 0.0
    set scale 0.0
    set count 0
    set excluded 0
    foreach run $runs {
        set step [dict get $run step]
        set load [dict get $run load]
        set half [dict get $run half]
        set columns [lindex [dict get $run cycles] [dict get $plan index]]
        set gate [dict get $columns gate]
        set output [dict get $columns output]
        set last [expr {[llength $output] - 1}]
        set offset $start
        set half_index 0
        foreach edge [driving_edges $plan] {
            set from [expr {int(round($offset / $step))}]
            set to [expr {min(int(round(($offset + $half) / $step)) - 1, $last)}]
            set level [rail [expr {$half_index == 0 ? [dict get $plan first] : [dict get $plan second]}] $vdd]
            check_rest "$where at [format %.3g $load] F, the output at the end of its [lindex {first second} $half_index] half" \
                [lindex $output $to] $level $vdd
            for {set index [expr {$from + 1}]} {$index < $to} {incr index} {
                set vg [lindex $gate $index]
                set vout [lindex $output $index]
                if {$vg < -$reach || $vg > $vdd + $reach || $vout < -$reach || $vout > $vdd + $reach} {
                    incr excluded
                    continue
                }
                set doutput [expr {([lindex $output $index+1] - [lindex $output $index-1]) / (2.0 * $step)}]
                set dgate [expr {([lindex $gate $index+1] - [lindex $gate $index-1]) / (2.0 * $step)}]
                set charge [expr {$load * $doutput}]
                set model [expr {[evaluate $cycle $vg $vout] + [evaluate $cycle $vg $vout c_gate] * $dgate
                    - [evaluate $cycle $vg $vout c_node] * $doutput}]
                set error [expr {$error + ($charge - $model) ** 2}]
                set scale [expr {$scale + $charge * $charge}]
                incr count
            }
            set offset [expr {$offset + $half}]
            incr half_index
        }
    }
    if {$count < $fit_least} {
        error "$where: [format %d $count] samples to check the model against, fewer than $fit_least"
    }
    if {!($scale > 0)} {
        error "$where: the load current is zero at every sample"
    }
    return [dict create fit_residual [expr {sqrt($error / $scale)}] fit_points $count fit_excluded $excluded]
}

# the model of every cycle of a cell from its finished sessions, refused
# where a capacitance is not positive
proc melt::driver::model {cell plans sessions levels} {
    set cycles [cycles_of $cell $plans $sessions $levels]
    check_cycles [dict get $cell name] $cycles [dict get $levels vdd]
    return $cycles
}

proc melt::driver::check_cycles {name cycles vdd} {
    set refused {}
    foreach cycle $cycles {
        set refusal [refusal $cycle $vdd]
        if {$refusal ne ""} {
            lappend refused "cycle '[dict get $cycle name]': $refusal, with residual [dict get $cycle fit_residual]\
                and a peak current of [format %.4g [peak [dict get $cycle current]]] A"
        }
    }
    if {[llength $refused] > 0} {
        error "cell $name: the model is refused, because [llength $refused] of [llength $cycles] cycles\
            have capacitances that the model refuses:\n    [join $refused "\n    "]"
    }
}

proc melt::driver::cycles_of {cell plans sessions levels} {
    set name [dict get $cell name]
    set vdd [expr {double([dict get $levels vdd])}]
    lassign [dc_tables [dict get $sessions dc]] grid tables
    set capacitances [ac_tables [dict get $sessions capacitance]]
    set fit_runs [read_runs [dict get $sessions fit]]
    set cycles {}
    set index 0
    foreach plan $plans {
        dict set plan index $index
        set table {}
        foreach row [lindex $tables $index] {
            lappend table [lmap value $row { format %.6e $value }]
        }
        set cycle [dict create name [dict get $plan name] kind [dict get $plan kind] \
            first [dict get $plan first] second [dict get $plan second] \
            gate [dict get $plan gate] tied [dict get $plan tied] held [dict get $plan held] \
            vg $grid vout $grid current $table]
        lassign [dict get $capacitances [configuration $plan]] by_gate by_node
        dict set cycle c_gate $by_gate
        dict set cycle c_node $by_node
        if {[catch {check_fit $cycle $plan $fit_runs $vdd} found]} {
            error "cell $name, $found"
        }
        set cycle [dict merge $cycle $found]
        dict set cycle fit_residual [format %.4g [dict get $found fit_residual]]
        lappend cycles $cycle
        incr index
    }
    return $cycles
}

# why a model is refused, or nothing: the output node's own capacitance
# must be positive wherever both voltages lie within the rails
proc melt::driver::refusal {cycle vdd} {
    lassign [within_rails $cycle c_node $vdd] least
    if {$least <= 0} {
        return [format "c_node is %.4g F at a point within the rails, not positive" $least]
    }
    return ""
}

# the least and largest value of a table of a cycle where both voltages lie
# within the rails
proc melt::driver::within_rails {cycle key vdd} {
    variable reach
    set least {}
    set largest {}
    foreach vg [dict get $cycle vg] row [dict get $cycle $key] {
        if {$vg < -$reach || $vg > $vdd + $reach} {
            continue
        }
        foreach vout [dict get $cycle vout] value $row {
            if {$vout < -$reach || $vout > $vdd + $reach} {
                continue
            }
            if {$least eq "" || $value < $least} {
                set least $value
            }
            if {$largest eq "" || $value > $largest} {
                set largest $value
            }
        }
    }
    if {$least eq ""} {
        error "cycle '[dict get $cycle name]': no point of $key lies within the rails"
    }
    return [list $least $largest]
}

# the elapsed time of a session from the last rusage of its log
proc melt::driver::session_time {job} {
    set log [file join [melt::ngspice::folder $job] ngspice.log]
    set found [regexp -all -inline -line {^Total elapsed time \(seconds\) = (\S+)\s*$} \
        [melt::read_text $log "ngspice log of $job"]]
    if {[llength $found] == 0 || ![melt::finite [lindex $found end]]} {
        error "$log: no total elapsed time"
    }
    return [lindex $found end]
}

proc melt::driver::version {job} {
    set log [melt::read_text [file join [melt::ngspice::folder $job] ngspice.log] "ngspice log of $job"]
    if {![regexp -line {^(ngspice-\S+) done} $log -> version]} {
        error "job $job: the log does not name the ngspice version"
    }
    return $version
}

proc melt::driver::sessions_of {cell plans levels} {
    dict create dc [dc_session $cell $plans $levels] capacitance [ac_session $cell $plans $levels] \
        fit [fit_session $cell $plans $levels]
}

# the file as a Tcl dict, one key a line and one cycle key a line
proc melt::driver::text {model} {
    set lines {}
    foreach key {cell vdd generator conventions seconds} {
        if {[dict exists $model $key]} {
            lappend lines [list $key [dict get $model $key]]
        }
    }
    if {[dict exists $model stages]} {
        return [join [concat $lines [melt::stages::text $model]] \n]\n
    }
    lappend lines "cycles \{"
    foreach cycle [dict get $model cycles] {
        lappend lines "    \{"
        dict for {key value} $cycle {
            switch -- $key {
                current - c_gate - c_node {
                    lappend lines "        $key \{"
                    foreach row $value {
                        lappend lines "            [list $row]"
                    }
                    lappend lines "        \}"
                }
                default {
                    lappend lines "        [list $key $value]"
                }
            }
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc melt::driver::conventions {{kind gate}} {
    variable reach
    if {$kind eq "nodes"} {
        return [melt::stages::conventions]
    }
    set margin "[format %g [expr {$reach * 1e3}]] mV"
    return [join [list \
        "Current is in amperes out of the output pin into the net, so a sourcing output is positive." \
        "Its rows follow vg and its columns follow vout, and it is bilinear between the grid points." \
        "C_gate and c_node are in farads on the same grid, from the imaginary part of the output current of one AC analysis at each grid point over its angular frequency, with the gate or the output swinging." \
        "The current into the net is I(v_g, v_out) + c_gate(v_g, v_out) dv_g/dt - c_node(v_g, v_out) dv_out/dt." \
        "The fit residual is the root of the summed squared error of that current against C_L dv_out/dt in the two transients at fit_loads, over the summed squared C_L dv_out/dt." \
        "The check takes fit_points samples and leaves out fit_excluded samples, at which a voltage lies more than $margin past the rails." \
    ] " "]
}

# models of the cells, one file a cell; a cell whose model fails is named,
# its old file removed, and the step fails after the others are written
proc melt::driver::run {names} {
    set all [melt::flow::cell_names melt]
    if {[llength $names] == 0} {
        set names $all
    }
    foreach name $names {
        if {$name ni $all} {
            error "cell $name is not listed in config/cells.csv"
        }
    }
    set levels [melt::cells::levels [melt::flow::header]]
    set started [clock milliseconds]
    set work {}
    set jobs {}
    foreach name $names {
        set cell [melt::cells::describe $name]
        if {[kind_of $name] eq "nodes"} {
            set topology [melt::stages::topology $cell]
            set plans [melt::stages::plans $cell $topology]
            set sessions [dict create stages [melt::stages::dc_session $cell $topology $levels] \
                capacitance [melt::stages::ac_session $cell $topology $levels] \
                fit [melt::stages::fit_session $cell $plans $levels]]
        } else {
            set topology {}
            set plans [plans $cell]
            set sessions [sessions_of $cell $plans $levels]
        }
        dict for {role session} $sessions {
            dict set jobs [dict get $session job] [dict get $session deck]
        }
        dict set work $name [dict create cell $cell topology $topology plans $plans sessions $sessions]
    }
    melt::ngspice::run $jobs

    set failures {}
    foreach name $names {
        dict with work $name {}
        set path [path $name]
        set fitting [clock microseconds]
        if {[kind_of $name] eq "nodes"} {
            if {[catch {melt::stages::model_of $cell $topology $plans $sessions $levels} body]} {
                lappend failures "cell $name, $body"
                file delete -force $path
                continue
            }
            melt::stages::summary $name $body
        } else {
            if {[catch {cycles_of $cell $plans $sessions $levels} cycles]} {
                lappend failures $cycles
                file delete -force $path
                continue
            }
            foreach cycle $cycles {
                set vdd [dict get $levels vdd]
                lassign [within_rails $cycle c_node $vdd] node_least node_largest
                lassign [within_rails $cycle c_gate $vdd] gate_least gate_largest
                puts [format "%s, %s: c_node %.3f to %.3f fF, c_gate %.3f to %.3f fF within the rails, residual %.3g, peak %.1f uA%s" \
                    $name [dict get $cycle name] [expr {$node_least * 1e15}] [expr {$node_largest * 1e15}] \
                    [expr {$gate_least * 1e15}] [expr {$gate_largest * 1e15}] [dict get $cycle fit_residual] \
                    [expr {[peak [dict get $cycle current]] * 1e6}] \
                    [expr {[refusal $cycle $vdd] eq "" ? "" : ", refused"}]]
            }
            if {[catch {check_cycles $name $cycles [dict get $levels vdd]} message]} {
                lappend failures $message
                file delete -force $path
                continue
            }
            set body [dict create cycles $cycles]
        }
        set seconds [dict create fitting [format %.3f [expr {([clock microseconds] - $fitting) * 1e-6}]]]
        dict for {role session} $sessions {
            dict set seconds $role [format %.3f [session_time [dict get $session job]]]
        }
        set session_jobs [lmap session [dict values $sessions] { dict get $session job }]
        set generator "melt drivers, from MELT's own ngspice runs ([version [lindex $session_jobs 0]])\
            of cells/$name.spice with the [melt::kit] models at $::melt::corner,\
            [format %g [dict get $levels temp]] C and [format %g [dict get $levels vdd]] V, jobs [join $session_jobs {, }]"
        set model [dict merge [dict create cell $name vdd [format %g [dict get $levels vdd]] generator $generator \
            conventions [conventions [kind_of $name]] seconds $seconds] $body]
        melt::write_text $path [text $model]
        read_model $path
        puts "wrote $path"
    }
    puts [format "drivers: %d cells in %.1f s" [llength $names] [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {[llength $failures] > 0} {
        error "[llength $failures] of [llength $names] driver models failed:\n[join $failures \n]"
    }
}

proc melt::driver::check_axis {where name axis vdd} {
    variable reach
    if {[llength $axis] < 2} {
        error "$where: $name has fewer than two points"
    }
    foreach value $axis {
        if {![melt::finite $value]} {
            error "$where: $name holds '$value'"
        }
    }
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        if {$b <= $a} {
            error "$where: $name does not increase"
        }
    }
    variable margin
    if {abs([lindex $axis 0] + $margin) > $reach || abs([lindex $axis end] - $vdd - $margin) > $reach} {
        error "$where: $name runs from [lindex $axis 0] to [lindex $axis end] V, not from [expr {-$margin}] to\
            [expr {$vdd + $margin}] V"
    }
}

# a driver file as written, every part checked
proc melt::driver::read_model {path} {
    set text [melt::read_text $path "driver file"]
    if {[catch {dict size $text}]} {
        error "$path: garbled driver file, not a Tcl dict"
    }
    foreach key {cell vdd generator cycles} {
        if {![dict exists $text $key]} {
            error "$path: garbled driver file, no $key"
        }
    }
    set vdd [dict get $text vdd]
    if {![melt::finite $vdd] || $vdd <= 0} {
        error "$path: the supply '$vdd' is not a positive number"
    }
    if {[dict exists $text stages]} {
        melt::stages::check_model $path $text
        return $text
    }
    if {[llength [dict get $text cycles]] == 0} {
        error "$path: no cycles"
    }
    foreach cycle [dict get $text cycles] {
        if {[catch {dict size $cycle}] || ![dict exists $cycle name]} {
            error "$path: garbled driver file, a cycle is not a dict with a name"
        }
        set where "$path, cycle '[dict get $cycle name]'"
        foreach key {kind first second gate held vg vout current c_gate c_node fit_residual} {
            if {![dict exists $cycle $key]} {
                error "$where: no $key"
            }
        }
        check_axis $where vg [dict get $cycle vg] $vdd
        check_axis $where vout [dict get $cycle vout] $vdd
        foreach key {current c_gate c_node} {
            set table [dict get $cycle $key]
            if {[llength $table] != [llength [dict get $cycle vg]]} {
                error "$where: $key has [llength $table] rows for [llength [dict get $cycle vg]] gate voltages"
            }
            foreach row $table {
                if {[llength $row] != [llength [dict get $cycle vout]]} {
                    error "$where: a row of $key has [llength $row] values for [llength [dict get $cycle vout]] output voltages"
                }
                foreach value $row {
                    if {![melt::finite $value]} {
                        error "$where: $key holds '$value'"
                    }
                }
            }
        }
        set refused [refusal $cycle $vdd]
        if {$refused ne ""} {
            error "$where: $refused"
        }
    }
    return $text
}

proc melt::driver::load_model {name} {
    set path [path $name]
    if {![file exists $path]} {
        error "cell $name has no driver model ($path is missing); run melt drivers $name"
    }
    set model [read_model $path]
    if {[dict get $model cell] ne $name} {
        error "$path: the model is of [dict get $model cell], not of $name"
    }
    return $model
}

proc melt::driver::cycle {model name} {
    set names {}
    foreach cycle [dict get $model cycles] {
        if {[dict get $cycle name] eq $name} {
            return $cycle
        }
        lappend names '[dict get $cycle name]'
    }
    error "the driver model of [dict get $model cell] has no cycle '$name', only [join $names {, }]"
}

proc melt::driver::current {model cycle vg vout} {
    return [evaluate [melt::driver::cycle $model $cycle] $vg $vout]
}

