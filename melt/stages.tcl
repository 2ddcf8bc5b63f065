namespace eval melt::stages {
    # grids: the pins of a stage swing between the rails only, because the
    # inputs are ideal ramps; internal nodes and the output pass the rails
    variable node_margin 0.3
    variable output_margin 0.9

    # steps of a stage over two axes, and of a stack over more, whose
    # table grows with the fourth power of the step count
    variable fine_step 0.05
    variable coarse_step 0.15

    # a stage table over more axes than this is refused
    variable most_axes 4

    # slew and load of each fit run
    variable fit_runs {{100e-12 2e-15} {100e-12 100e-15}}

    # the capacitance fit takes every this many samples of the fit runs
    variable fit_stride 4
    variable fit_least 200

    # a stand-in ground capacitance that lets meltcore evaluate the stage
    # currents before the capacitances are known; it enters no current
    variable probe_capacitance 1e-18
}

# devices of a cell as drain, gate, source, bulk and model
proc melt::stages::devices {name} {
    set devices {}
    foreach line [melt::cells::subcircuit $name] {
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6} {
            error "cell $name: device line '$line' has fewer than four terminals and a model"
        }
        lassign $words device drain gate source bulk model
        lappend devices [dict create name $device drain $drain gate $gate source $source bulk $bulk model $model]
    }
    if {[llength $devices] == 0} {
        error "cell $name: no devices"
    }
    return $devices
}

# what a net of the cell is: supply, pin (an input), output or internal node
proc melt::stages::role {cell net} {
    if {$net in $melt::cells::supplies} {
        return supply
    }
    if {$net in [dict get $cell inputs]} {
        return pin
    }
    if {$net eq [dict get $cell output]} {
        return output
    }
    return internal
}

# the cell cut into stages: devices joined by their channels through
# internal nodes, each stage with its axes (pins, internal nodes, output, in
# that order) and the nodes that it feeds
proc melt::stages::topology {cell} {
    variable most_axes
    set name [dict get $cell name]
    set devices [devices $name]
    set internal {}
    foreach device $devices {
        if {[role $cell [dict get $device bulk]] ne "supply"} {
            error "cell $name: the bulk of [dict get $device name] is [dict get $device bulk], not a supply"
        }
        foreach terminal {drain gate source} {
            set net [dict get $device $terminal]
            if {[role $cell $net] eq "internal" && $net ni $internal} {
                lappend internal $net
            }
        }
    }

    # devices that share an internal node through their channels form one stage
    set group {}
    for {set index 0} {$index < [llength $devices]} {incr index} {
        lappend group $index
    }
    set joined 1
    while {$joined} {
        set joined 0
        for {set a 0} {$a < [llength $devices]} {incr a} {
            for {set b [expr {$a + 1}]} {$b < [llength $devices]} {incr b} {
                if {[lindex $group $a] == [lindex $group $b]} {
                    continue
                }
                set shared 0
                foreach net [channel [lindex $devices $a]] {
                    if {$net in $internal && $net in [channel [lindex $devices $b]]} {
                        set shared 1
                    }
                }
                if {$shared} {
                    set low [expr {min([lindex $group $a], [lindex $group $b])}]
                    set high [expr {max([lindex $group $a], [lindex $group $b])}]
                    set group [lmap value $group { expr {$value == $high ? $low : $value} }]
                    set joined 1
                }
            }
        }
    }

    set stages {}
    foreach leader [lsort -integer -unique $group] {
        set members {}
        set nets {}
        set fed {}
        for {set index 0} {$index < [llength $devices]} {incr index} {
            if {[lindex $group $index] != $leader} {
                continue
            }
            set device [lindex $devices $index]
            lappend members [dict get $device name]
            foreach terminal {drain gate source} {
                set net [dict get $device $terminal]
                if {[role $cell $net] ne "supply" && $net ni $nets} {
                    lappend nets $net
                }
            }
            foreach net [channel $device] {
                if {[role $cell $net] in {internal output} && $net ni $fed} {
                    lappend fed $net
                }
            }
        }
        set axes {}
        foreach kind {pin internal output} {
            foreach net [ordered $cell $kind $internal] {
                if {$net in $nets} {
                    lappend axes $net
                }
            }
        }
        if {[llength $fed] == 0} {
            error "cell $name: the stage of [join $members {, }] feeds no node"
        }
        if {[llength $axes] > $most_axes} {
            error "cell $name: the stage of [join $members {, }] has [llength $axes] axes ([join $axes {, }]),\
                more than $most_axes"
        }
        set fed [lmap net $axes { expr {$net in $fed ? $net : [continue]} }]
        lappend stages [dict create devices $members axes $axes fed $fed]
    }

    set nodes [concat [list [dict get $cell output]] $internal]
    foreach node $nodes {
        set feeding 0
        foreach stage $stages {
            if {$node in [dict get $stage fed]} {
                incr feeding
            }
        }
        if {$feeding == 0} {
            error "cell $name: no stage feeds node $node"
        }
    }
    return [dict create pins [dict get $cell inputs] nodes $nodes stages $stages devices $devices]
}

proc melt::stages::channel {device} {
    list [dict get $device drain] [dict get $device source]
}

proc melt::stages::ordered {cell kind internal} {
    switch -- $kind {
        pin { return [dict get $cell inputs] }
        internal { return $internal }
        output { return [list [dict get $cell output]] }
    }
}

# the grid of an axis: from `low` to `high` in whole steps
proc melt::stages::steps {low high step} {
    set count [expr {round(($high - $low) / $step)}]
    if {$count < 1 || abs($low + $count * $step - $high) > 1e-9} {
        error "the range $low .. $high V is not a whole number of $step V steps"
    }
    set grid {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend grid [format %.6g [expr {$low + $index * $step}]]
    }
    return $grid
}

proc melt::stages::axis_grid {cell stage net vdd} {
    variable node_margin
    variable output_margin
    variable fine_step
    variable coarse_step
    set step [expr {[llength [dict get $stage axes]] > 2 ? $coarse_step : $fine_step}]
    switch -- [role $cell $net] {
        pin { return [steps 0 $vdd $step] }
        internal { return [steps [expr {-$node_margin}] [expr {$vdd + $node_margin}] $step] }
        output { return [steps [expr {-$output_margin}] [expr {$vdd + $output_margin}] $step] }
    }
    error "net $net of cell [dict get $cell name] is a supply, not an axis"
}

proc melt::stages::subcircuit_name {cell index} {
    return [dict get $cell name]_stage$index
}

# a subcircuit of the stage's devices alone, its ports the axes and the supplies
proc melt::stages::stage_netlist {cell stage index} {
    set lines [list ".subckt [subcircuit_name $cell $index] [join [dict get $stage axes]] $melt::cells::supplies"]
    foreach line [melt::cells::subcircuit [dict get $cell name]] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} $line] && [lindex $words 0] in [dict get $stage devices]} {
            lappend lines $line
        }
    }
    lappend lines .ends
    return [join $lines \n]
}

proc melt::stages::source_name {index net} {
    return v${index}_[string tolower $net]
}

proc melt::stages::sense_name {index net} {
    return vs${index}_[string tolower $net]
}

proc melt::stages::forced_node {index net} {
    return s${index}_[string tolower $net]
}

# the currents that a stage's table holds, one column each, in the order of fed
proc melt::stages::current_vectors {index stage} {
    lmap net [dict get $stage fed] { format i(%s) [sense_name $index $net] }
}

proc melt::stages::voltage_vectors {index stage} {
    lmap net [dict get $stage axes] { format v(%s) [forced_node $index $net] }
}

# every axis forced by a source; a fed node reaches its source through a
# sense source whose current, out of the stage, reads as positive
proc melt::stages::bench {cell stage index} {
    set ports {}
    set lines {}
    foreach net [dict get $stage axes] {
        set forced [forced_node $index $net]
        if {$net in [dict get $stage fed]} {
            set port f${index}_[string tolower $net]
            lappend lines "[sense_name $index $net] $port $forced 0"
        } else {
            set port $forced
        }
        lappend ports $port
        lappend lines "[source_name $index $net] $forced 0 0"
    }
    set supplies [lmap pin $melt::cells::supplies {
        expr {$pin in {VGND VNB} ? "vss" : "vdd"}
    }]
    return [join [concat [list "X[string toupper [subcircuit_name $cell $index]] [join $ports] [join $supplies]\
        [subcircuit_name $cell $index]"] $lines] \n]
}

# the sweep of one stage: dc over its last two axes, the others set by
# alter around it, every row appended to stageK.txt
proc melt::stages::sweep_lines {cell stage index vdd} {
    set axes [dict get $stage axes]
    set grids [lmap net $axes { axis_grid $cell $stage $net $vdd }]
    set inner [lrange $axes end-1 end]
    set outer [lrange $axes 0 end-2]
    set sweep "dc"
    foreach net [lreverse $inner] grid [lreverse [lrange $grids end-1 end]] {
        set step [expr {[lindex $grid 1] - [lindex $grid 0]}]
        append sweep " [source_name $index $net] [lindex $grid 0] [lindex $grid end] [format %.6g $step]"
    }
    set write "wrdata stage$index.txt [join [concat [voltage_vectors $index $stage] [current_vectors $index $stage]]]"
    set lines [list "echo \"MELTBEGIN $index\""]
    set combinations {{}}
    foreach net $outer grid [lrange $grids 0 end-2] {
        set next {}
        foreach combination $combinations {
            foreach value $grid {
                lappend next [concat $combination [list $net $value]]
            }
        }
        set combinations $next
    }
    foreach combination $combinations {
        foreach {net value} $combination {
            lappend lines "alter [source_name $index $net] dc = $value"
        }
        lappend lines $sweep $write "destroy all"
    }
    set points 1
    foreach grid $grids {
        set points [expr {$points * [llength $grid]}]
    }
    lappend lines "echo \"MELTPOINT $index points $points\"" rusage
    return $lines
}

# one ngspice session a cell, every stage swept in turn
proc melt::stages::dc_session {cell topology levels} {
    set name [dict get $cell name]
    set vdd [dict get $levels vdd]
    set netlists {}
    set benches {}
    set control {}
    set index 0
    foreach stage [dict get $topology stages] {
        lappend netlists [stage_netlist $cell $stage $index]
        lappend benches [bench $cell $stage $index]
        lappend control {*}[sweep_lines $cell $stage $index $vdd]
        incr index
    }
    set fields [dict create \
        TITLE "* driver model of $name: currents of each stage over its pins and nodes" \
        MODELS [melt::ngspice::models] NETLIST [join $netlists \n] \
        TEMP [dict get $levels temp] VDD $vdd BENCHES [join $benches \n\n] SWEEPS [join $control \n]]
    return [dict create job driver_${name}_stages deck [melt::deck::fill [melt::deck::template driver_stages] $fields] \
        cell $name topology $topology vdd [expr {double($vdd)}]]
}

# the elapsed time of each stage, from the rusage after loading and after each stage
proc melt::stages::stage_times {text log count} {
    set found [regexp -all -inline -line {^Total elapsed time \(seconds\) = (\S+)\s*$} $text]
    if {[llength $found] != 2 * ($count + 1)} {
        error "$log: [expr {[llength $found] / 2}] total elapsed times, not [expr {$count + 1}]\
            (one after loading and one after each stage)"
    }
    set values {}
    foreach {line value} $found {
        if {![melt::finite $value]} {
            error "$log: the elapsed time '$value' is not a number"
        }
        lappend values $value
    }
    set times {}
    foreach before [lrange $values 0 end-1] after [lrange $values 1 end] {
        if {$after < $before} {
            error "$log: the elapsed time falls from $before to $after s"
        }
        lappend times [expr {$after - $before}]
    }
    return $times
}

# the tables of every stage from a finished session, each row checked
# against the grid point that it must hold
proc melt::stages::tables {session} {
    set job [dict get $session job]
    set vdd [dict get $session vdd]
    set topology [dict get $session topology]
    set folder [melt::ngspice::folder $job]
    set log [file join $folder ngspice.log]
    set cell [melt::cells::describe [dict get $session cell]]
    set stages [dict get $topology stages]
    set results [melt::ngspice::results $job [llength $stages] points]
    set times [stage_times [melt::read_text $log "ngspice log of $job"] $log [llength $stages]]
    set found {}
    set index 0
    foreach stage $stages {
        set axes [dict get $stage axes]
        set grids [lmap net $axes { axis_grid $cell $stage $net $vdd }]
        set count 1
        foreach grid $grids {
            set count [expr {$count * [llength $grid]}]
        }
        if {[dict get $results $index points] != $count} {
            error "job $job, stage $index: the session counts [dict get $results $index points] points, not $count (log $log)"
        }
        set path [file join $folder stage$index.txt]
        set fed [dict get $stage fed]
        set width [expr {1 + [llength $axes] + [llength $fed]}]
        set currents [lrepeat [llength $fed] {}]
        set format "[string repeat {%g } $width]%s"
        set row 0
        set channel [open $path]
        while {[gets $channel line] >= 0} {
            if {[string trim $line] eq ""} {
                continue
            }
            set where "job $job, stage $index: row [expr {$row + 1}] of $path"
            if {$row >= $count} {
                close $channel
                error "job $job, stage $index: $path holds more than $count rows"
            }
            set values [scan $line $format]
            if {[lindex $values end] ne "" || "" in [lrange $values 0 end-1]} {
                close $channel
                error "$where is garbled, not $width numbers: '[string trim $line]'"
            }
            foreach value [lrange $values 0 end-1] {
                if {$value != $value || abs($value) > 1e300} {
                    close $channel
                    error "$where holds '$value'"
                }
            }
            set rest $row
            for {set axis [expr {[llength $axes] - 1}]} {$axis >= 0} {incr axis -1} {
                set size [llength [lindex $grids $axis]]
                set expected [lindex $grids $axis [expr {$rest % $size}]]
                set rest [expr {$rest / $size}]
                set value [lindex $values [expr {1 + $axis}]]
                if {abs($value - $expected) > 1e-6} {
                    close $channel
                    error "$where has [lindex $axes $axis] at $value V, not at $expected V"
                }
            }
            for {set column 0} {$column < [llength $fed]} {incr column} {
                lset currents $column end+1 [format %.6e [lindex $values [expr {1 + [llength $axes] + $column}]]]
            }
            incr row
        }
        close $channel
        if {$row != $count} {
            error "job $job, stage $index: $path holds $row rows, not $count (the sweep is cut short)"
        }
        set table [dict create axes $axes grids $grids currents {} devices [dict get $stage devices] \
            points $count seconds [format %.3f [lindex $times $index]]]
        foreach net $fed values $currents {
            dict set table currents $net $values
        }
        lappend found $table
        incr index
    }
    return $found
}

# capacitance branches: every pair of terminals of a device, the supplies
# taken as ground, and each node to ground; a branch between pins alone
# carries nothing that the model solves for
proc melt::stages::branches {cell topology} {
    set branches {}
    foreach node [dict get $topology nodes] {
        lappend branches [list $node 0]
    }
    foreach device [dict get $topology devices] {
        set ends [lmap terminal {drain gate source} {
            set net [dict get $device $terminal]
            expr {[role $cell $net] eq "supply" ? 0 : $net}
        }]
        foreach {a b} [list [lindex $ends 0] [lindex $ends 1] [lindex $ends 1] [lindex $ends 2] \
            [lindex $ends 0] [lindex $ends 2]] {
            if {$a eq $b} {
                continue
            }
            set kinds [lmap net [list $a $b] { expr {$net eq 0 ? "ground" : [role $cell $net]} }]
            if {"internal" ni $kinds && "output" ni $kinds} {
                continue
            }
            if {$a eq 0 || ([role $cell $a] eq "pin" && $b ne 0)} {
                lassign [list $b $a] a b
            }
            set branch [list $a $b]
            if {$branch ni $branches && [list $b $a] ni $branches} {
                lappend branches $branch
            }
        }
    }
    return $branches
}

# the model as meltcore takes it
proc melt::stages::core_model {model} {
    set stages [lmap stage [dict get $model stages] {
        dict create axes [dict get $stage axes] grids [dict get $stage grids] currents [dict get $stage currents]
    }]
    dict create pins [dict get $model pins] nodes [dict get $model nodes] stages $stages \
        capacitances [dict get $model capacitances]
}

# least squares with every capacitance at least zero (Lawson and Hanson's
# active set, on the normal equations G x = h)
proc melt::stages::nonnegative {gram right} {
    set count [llength $right]
    set x [lrepeat $count 0.0]
    set passive {}
    for {set outer 0} {$outer < 3 * $count + 10} {incr outer} {
        set gradient [residual_gradient $gram $right $x]
        set best -1
        set largest 0.0
        for {set k 0} {$k < $count} {incr k} {
            if {$k ni $passive && [lindex $gradient $k] > $largest} {
                set largest [lindex $gradient $k]
                set best $k
            }
        }
        if {$best < 0 || $largest <= 1e-12 * [scale_of $right]} {
            return $x
        }
        lappend passive $best
        while 1 {
            set z [solve_on $gram $right $passive]
            set negative [lmap k $passive { expr {[dict get $z $k] <= 0 ? $k : [continue]} }]
            if {[llength $negative] == 0} {
                foreach k $passive {
                    lset x $k [dict get $z $k]
                }
                break
            }
            set alpha 1.0
            foreach k $negative {
                set step [expr {[lindex $x $k] / ([lindex $x $k] - [dict get $z $k])}]
                set alpha [expr {min($alpha, $step)}]
            }
            foreach k $passive {
                lset x $k [expr {[lindex $x $k] + $alpha * ([dict get $z $k] - [lindex $x $k])}]
            }
            set passive [lmap k $passive { expr {[lindex $x $k] > 1e-30 ? $k : [continue]} }]
            foreach k $negative {
                if {$k ni $passive} {
                    lset x $k 0.0
                }
            }
        }
    }
    error "the capacitance fit does not settle on a set of branches"
}

proc melt::stages::scale_of {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

proc melt::stages::residual_gradient {gram right x} {
    set gradient {}
    foreach row $gram value $right {
        set sum $value
        foreach entry $row xk $x {
            set sum [expr {$sum - $entry * $xk}]
        }
        lappend gradient $sum
    }
    return $gradient
}

# the unconstrained solution on the passive set, by Gaussian elimination
proc melt::stages::solve_on {gram right passive} {
    set size [llength $passive]
    set matrix {}
    foreach i $passive {
        set row [lmap j $passive { lindex $gram $i $j }]
        lappend matrix [concat $row [list [lindex $right $i]]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "the capacitance fit is singular: branches that move alike"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            set updated {}
            foreach a [lindex $matrix $row] b [lindex $matrix $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset matrix $row $updated
        }
    }
    set z {}
    set index 0
    foreach k $passive row $matrix {
        dict set z $k [expr {[lindex $row end] / [lindex $row $index]}]
        incr index
    }
    return $z
}

# every cycle of the cell, run with its internal nodes written
proc melt::stages::plans {cell topology} {
    set internal [lrange [dict get $topology nodes] 1 end]
    set plans {}
    set index 0
    foreach cycle [melt::direct::cycles $cell] {
        lappend plans [dict merge $cycle [dict create internal $internal index $index]]
        incr index
    }
    return $plans
}

proc melt::stages::fit_session {cell plans levels} {
    variable fit_runs
    set points [lmap run $fit_runs {
        lassign $run slew load
        melt::driver::timing $levels $slew $load $melt::driver::fit_step
    }]
    return [melt::driver::tran_session $cell $plans $levels $points driver_[dict get $cell name]_fit \
        "transients at a light and a heavy load for the capacitances of the output and internal nodes"]
}

# the voltages and their slopes at the samples of the fit runs, pins then
# nodes; samples at rest carry nothing and are left out
proc melt::stages::fit_samples {model runs plans vdd} {
    variable fit_stride
    set pins [dict get $model pins]
    set nodes [dict get $model nodes]
    set roles [concat [lmap pin $pins { list pin:$pin }] [list output] [lmap node [lrange $nodes 1 end] { list node:$node }]]
    set rest [expr {1e-3 * $vdd / 1e-9}]
    set samples {}
    set slopes {}
    set loads {}
    foreach run $runs {
        set step [dict get $run step]
        set load [dict get $run load]
        set last [expr {[llength [dict get $run times]] - 2}]
        set first [expr {int(round($melt::driver::start / $step)) + 1}]
        foreach plan $plans {
            set columns [lindex [dict get $run cycles] [dict get $plan index]]
            set waves [lmap role $roles { dict get $columns $role }]
            for {set index $first} {$index <= $last} {incr index $fit_stride} {
                set volts {}
                set rates {}
                set moving 0
                foreach wave $waves {
                    lappend volts [lindex $wave $index]
                    set rate [expr {([lindex $wave $index+1] - [lindex $wave $index-1]) / (2.0 * $step)}]
                    lappend rates $rate
                    if {abs($rate) > $rest} {
                        set moving 1
                    }
                }
                if {$moving} {
                    lappend samples $volts
                    lappend slopes $rates
                    lappend loads $load
                }
            }
        }
    }
    return [list $samples $slopes $loads]
}

# the branch capacitances of least squared error in the charge balance of
# each node alone; the output balance holds the load, an internal node's none
proc melt::stages::fit_capacitances {model runs plans vdd} {
    variable fit_least
    variable probe_capacitance
    set pins [dict get $model pins]
    set nodes [dict get $model nodes]
    set names [concat $pins $nodes]
    set branches [dict get $model branches]
    melt::fit::core
    lassign [fit_samples $model $runs $plans $vdd] samples slopes loads
    if {[llength $samples] < $fit_least} {
        error "[llength $samples] moving samples for the capacitance fit, fewer than $fit_least"
    }
    set probe [core_model [dict merge $model \
        [dict create capacitances [lmap node $nodes { list $node 0 $probe_capacitance }]]]]
    set currents [meltcore::driver_currents $probe $samples]

    # for each node the branches that touch it and the far end of each
    set touching {}
    foreach node $nodes {
        set list {}
        set index 0
        foreach branch $branches {
            lassign $branch a b
            if {$a eq $node} {
                lappend list $index [lsearch -exact $names $b]
            } elseif {$b eq $node} {
                lappend list $index [lsearch -exact $names $a]
            }
            incr index
        }
        dict set touching $node $list
    }

    # right-hand sides and the scale of each node's equations
    set offset [llength $pins]
    set rights {}
    set scales {}
    set sizes {}
    set position 0
    foreach node $nodes {
        set column {}
        set sum 0.0
        set size 0.0
        foreach current $currents rates $slopes load $loads {
            set conduction [lindex $current $position]
            set value $conduction
            if {$position == 0} {
                set value [expr {$value - $load * [lindex $rates $offset]}]
            }
            lappend column $value
            set sum [expr {$sum + $value * $value}]
            set size [expr {$size + $conduction * $conduction}]
        }
        if {$sum <= 0 || $size <= 0} {
            error "node $node: no charge moves in the fit runs"
        }
        lappend rights $column
        lappend scales [expr {sqrt($sum / [llength $column])}]
        lappend sizes $size
        incr position
    }

    # each node's balance is fitted alone, so that a branch between two nodes
    # may take another value in each balance
    set capacitances {}
    set residuals {}
    set position 0
    foreach node $nodes column $rights scale $scales size $sizes {
        set pairs [dict get $touching $node]
        set own [expr {$offset + $position}]
        set width [expr {[llength $pairs] / 2}]
        set gram [lrepeat $width [lrepeat $width 0.0]]
        set right [lrepeat $width 0.0]
        foreach rates $slopes value $column {
            set entries {}
            foreach {branch other} $pairs {
                set far [expr {$other < 0 ? 0.0 : [lindex $rates $other]}]
                lappend entries [expr {([lindex $rates $own] - $far) / $scale}]
            }
            set value [expr {$value / $scale}]
            set i 0
            foreach a $entries {
                lset right $i [expr {[lindex $right $i] + $a * $value}]
                set j 0
                foreach b $entries {
                    lset gram $i $j [expr {[lindex $gram $i $j] + $a * $b}]
                    incr j
                }
                incr i
            }
        }
        set values [nonnegative $gram $right]
        set error 0.0
        foreach rates $slopes value $column {
            set sum 0.0
            foreach {branch other} $pairs fitted $values {
                set far [expr {$other < 0 ? 0.0 : [lindex $rates $other]}]
                set sum [expr {$sum + $fitted * ([lindex $rates $own] - $far)}]
            }
            set error [expr {$error + ($sum - $value) ** 2}]
        }
        lappend residuals $node [format %.4g [expr {sqrt($error / $size)}]]
        foreach {branch other} $pairs fitted $values {
            set far [expr {$other < 0 ? 0 : [lindex $names $other]}]
            if {$far in $nodes} {
                lappend capacitances [list $node $far [format %.6e $fitted] $node]
            } else {
                lappend capacitances [list $node $far [format %.6e $fitted]]
            }
        }
        incr position
    }
    return [dict create capacitances $capacitances residuals $residuals samples [llength $samples]]
}

# the model of a cell from its finished sessions
proc melt::stages::model_of {cell topology plans sessions levels} {
    set vdd [expr {double([dict get $levels vdd])}]
    set tables [tables [dict get $sessions stages]]
    set model [dict create model nodes pins [dict get $topology pins] nodes [dict get $topology nodes] \
        stages $tables branches [branches $cell $topology]]
    set runs [melt::driver::read_runs [dict get $sessions fit]]
    set fit [fit_capacitances $model $runs $plans $vdd]
    dict set model capacitances [dict get $fit capacitances]
    dict set model fit [dict create residuals [dict get $fit residuals] samples [dict get $fit samples]]
    dict unset model branches
    dict set model cycles [lmap plan $plans {
        dict create name [dict get $plan name] kind [dict get $plan kind] first [dict get $plan first] \
            second [dict get $plan second] from [dict get $plan from] to [dict get $plan to]
    }]
    return $model
}

proc melt::stages::summary {name model} {
    foreach stage [dict get $model stages] {
        puts [format "%s, stage of %s: axes %s, %d points in %.1f s" $name [join [dict get $stage devices] {, }] \
            [join [dict get $stage axes] {, }] [dict get $stage points] [dict get $stage seconds]]
    }
    puts "$name, capacitances: [join [lmap branch [dict get $model capacitances] {
        format "%s-%s %.3f fF" [lindex $branch 0] [lindex $branch 1] [expr {[lindex $branch 2] * 1e15}]
    }] {, }]"
    puts "$name, fit residual by node: [dict get $model fit residuals], [dict get $model fit samples] samples"
}

proc melt::stages::conventions {} {
    return [join [list \
        "The state of the model is its nodes, the output first, and its pins follow the input ramps." \
        "Each stage is a group of devices joined through internal nodes, and its currents are in amperes into each node that it feeds, from its devices, over the voltages of its axes." \
        "A table is flat, its last axis varying fastest, and multilinear between the grid points." \
        "Capacitances are branches between two nodes, a node and a pin, or a node and ground (0), in farads, fitted with none negative to the charge balance of each node alone in the fit runs; a fourth entry names the one node whose balance a branch between two nodes enters." \
        "The fit residual of a node is the root of its summed squared balance error over its summed squared conduction current, the load's current taken off at the output." \
        "Seconds are the elapsed ngspice time of each session and the time of the fitting in Tcl." \
    ] " "]
}

# the model's lines after the header, one key a line, each stage's table
# on a line of its own
proc melt::stages::text {model} {
    set lines {}
    foreach key {model pins nodes capacitances fit cycles} {
        lappend lines [list $key [dict get $model $key]]
    }
    lappend lines "stages \{"
    foreach stage [dict get $model stages] {
        lappend lines "    \{"
        foreach key {devices axes points seconds grids} {
            lappend lines "        [list $key [dict get $stage $key]]"
        }
        lappend lines "        currents \{"
        dict for {node values} [dict get $stage currents] {
            lappend lines "            $node [list $values]"
        }
        lappend lines "        \}" "    \}"
    }
    lappend lines "\}"
    return $lines
}

# a node model as read: its parts present, and the tables and capacitances
# as meltcore takes them
proc melt::stages::check_model {path model} {
    foreach key {model pins nodes stages capacitances fit cycles} {
        if {![dict exists $model $key]} {
            error "$path: garbled driver file, no $key"
        }
    }
    if {[dict get $model model] ne "nodes"} {
        error "$path: the model '[dict get $model model]' is not nodes"
    }
    set index 0
    foreach stage [dict get $model stages] {
        incr index
        foreach key {devices axes grids currents points seconds} {
            if {[catch {dict exists $stage $key} present] || !$present} {
                error "$path: stage $index has no $key"
            }
        }
    }
    if {[llength [dict get $model cycles]] == 0} {
        error "$path: no cycles"
    }
    foreach cycle [dict get $model cycles] {
        foreach key {name kind first second from to} {
            if {[catch {dict exists $cycle $key} present] || !$present} {
                error "$path: a cycle has no $key"
            }
        }
    }
    melt::fit::core
    if {[catch {meltcore::driver_currents [core_model $model] {}} message]} {
        error "$path: $message"
    }
}
