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

    # the capacitances of each stage come from one AC analysis at each point
    # of a grid coarser than its currents', finer on a stage of two axes
    variable ac_fine_step 0.1
    variable ac_coarse_step 0.3
    variable ac_frequency 1e7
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
    variable fine_step
    variable coarse_step
    range_grid $cell $stage $net $vdd $fine_step $coarse_step
}

# pins from ground to the supply, internal nodes and the output past the
# rails by their margins, in the coarse step on a stage of more than two axes
proc melt::stages::range_grid {cell stage net vdd fine coarse} {
    variable node_margin
    variable output_margin
    set step [expr {[llength [dict get $stage axes]] > 2 ? $coarse : $fine}]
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

# one ngspice session a cell, every stage in turn, with the bench and the
# control lines that the two procs named give for each stage
proc melt::stages::session {cell topology levels job what bench control_lines} {
    set name [dict get $cell name]
    set vdd [dict get $levels vdd]
    set netlists {}
    set benches {}
    set control {}
    set index 0
    foreach stage [dict get $topology stages] {
        lappend netlists [stage_netlist $cell $stage $index]
        lappend benches [$bench $cell $stage $index]
        lappend control {*}[$control_lines $cell $stage $index $vdd]
        incr index
    }
    set fields [dict create \
        TITLE "* driver model of $name: $what of each stage over its pins and nodes" \
        MODELS [melt::ngspice::models] NETLIST [join $netlists \n] \
        TEMP [dict get $levels temp] VDD $vdd BENCHES [join $benches \n\n] SWEEPS [join $control \n]]
    return [dict create job $job deck [melt::deck::fill [melt::deck::template driver_stages] $fields] \
        cell $name topology $topology vdd [expr {double($vdd)}]]
}

proc melt::stages::dc_session {cell topology levels} {
    session $cell $topology $levels driver_[dict get $cell name]_stages currents bench sweep_lines
}

# the grid of an axis for the capacitance sweep
proc melt::stages::ac_grid {cell stage net vdd} {
    variable ac_fine_step
    variable ac_coarse_step
    range_grid $cell $stage $net $vdd $ac_fine_step $ac_coarse_step
}

# the axes of a stage that are nodes of the model, each with a capacitance
# table through every axis
proc melt::stages::node_axes {cell stage} {
    lmap net [dict get $stage axes] { expr {[role $cell $net] in {internal output} ? $net : [continue]} }
}

proc melt::stages::held_node {index net} {
    return d${index}_[string tolower $net]
}

proc melt::stages::swing_name {index copy net} {
    return vc${index}_${copy}_[string tolower $net]
}

# one copy of the stage for each axis, that axis swinging in it; each axis
# is held by one source, which reaches every copy through a source of the
# copy's own that carries the swing and reads the current out of the stage
proc melt::stages::ac_bench {cell stage index} {
    set axes [dict get $stage axes]
    set lines [lmap net $axes { format "%s %s 0 0" [source_name $index $net] [held_node $index $net] }]
    set supplies [lmap pin $melt::cells::supplies {
        expr {$pin in {VGND VNB} ? "vss" : "vdd"}
    }]
    set copy 0
    foreach driven $axes {
        set ports {}
        foreach net $axes {
            set port a${index}_${copy}_[string tolower $net]
            lappend ports $port
            lappend lines "[swing_name $index $copy $net] $port [held_node $index $net] 0 ac [expr {$net eq $driven ? 1 : 0}]"
        }
        lappend lines "XA[string toupper [subcircuit_name $cell $index]]_$copy [join $ports] [join $supplies]\
            [subcircuit_name $cell $index]"
        incr copy
    }
    return [join $lines \n]
}

# the capacitance sweep of one stage: nested loops over its axes, the first
# outermost, one AC analysis a point and every row appended to stage_acK.txt,
# the axes and then the current out of the stage at each node of each copy
proc melt::stages::ac_sweep_lines {cell stage index vdd} {
    variable ac_frequency
    set axes [dict get $stage axes]
    set nodes [node_axes $cell $stage]
    set grids [lmap net $axes { ac_grid $cell $stage $net $vdd }]
    set frequency [melt::deck::number $ac_frequency]
    set lines [list "echo \"MELTBEGIN $index\"" "let rows = 0"]
    set indent ""
    set depth 0
    foreach net $axes grid $grids {
        set step [format %.6g [expr {[lindex $grid 1] - [lindex $grid 0]}]]
        lappend lines "${indent}let index$depth = 0" "${indent}while index$depth < [llength $grid]"
        append indent "  "
        lappend lines "${indent}let volts$depth = [lindex $grid 0] + index$depth * $step" \
            "${indent}alter [source_name $index $net] dc = \$&volts$depth"
        incr depth
    }
    lappend lines "${indent}ac lin 1 $frequency $frequency"
    set vectors {}
    for {set k 0} {$k < $depth} {incr k} {
        lappend lines "${indent}let axis$k = volts$k"
        lappend vectors axis$k
    }
    foreach node $nodes {
        for {set copy 0} {$copy < [llength $axes]} {incr copy} {
            lappend vectors "i([swing_name $index $copy $node])"
        }
    }
    lappend lines "${indent}wrdata stage_ac$index.txt [join $vectors]" "${indent}destroy all" "${indent}let rows = rows + 1"
    for {set k [expr {$depth - 1}]} {$k >= 0} {incr k -1} {
        lappend lines "${indent}let index$k = index$k + 1"
        set indent [string range $indent 2 end]
        lappend lines "${indent}end"
    }
    lappend lines "echo \"MELTPOINT $index points \$&rows\"" rusage
    return $lines
}

proc melt::stages::ac_session {cell topology levels} {
    session $cell $topology $levels driver_[dict get $cell name]_capacitance capacitances ac_bench ac_sweep_lines
}

# the capacitance tables of every stage from a finished session, {node axis
# values} each: the table of node m through axis b is the imaginary part of
# the current into the stage at m, with b swinging, over the angular
# frequency
proc melt::stages::ac_tables {session} {
    variable ac_frequency
    set scale [expr {-2.0 * acos(-1.0) * $ac_frequency}]
    set found {}
    foreach item [session_stages $session ac_grid stage_ac] {
        dict with item {}
        set nodes [node_axes $cell $stage]
        set columns [sweep_columns [dict get $session job] $index $path $axes $grids \
            [expr {2 * [llength $nodes] * [llength $axes]}]]
        set tables {}
        foreach node $nodes {
            foreach through $axes {
                set imaginary [lindex $columns [expr {2 * [llength $tables] + 1}]]
                lappend tables [list $node $through [lmap value $imaginary { format %.6e [expr {$value / $scale}] }]]
            }
        }
        lappend found [dict create axes $axes grids $grids tables $tables devices [dict get $stage devices] \
            points $points seconds $seconds]
    }
    return $found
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

# the columns past the axes of a sweep's rows, each row checked against
# the grid point that it must hold, the last axis varying fastest
proc melt::stages::sweep_columns {job index path axes grids extra} {
    set count 1
    foreach grid $grids {
        set count [expr {$count * [llength $grid]}]
    }
    set width [expr {1 + [llength $axes] + $extra}]
    set columns [lrepeat $extra {}]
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
        for {set column 0} {$column < $extra} {incr column} {
            lset columns $column end+1 [format %.6e [lindex $values [expr {1 + [llength $axes] + $column}]]]
        }
        incr row
    }
    close $channel
    if {$row != $count} {
        error "job $job, stage $index: $path holds $row rows, not $count (the sweep is cut short)"
    }
    return $columns
}

# each stage of a finished session with its grids, its count of points as
# the session gives it, its file and its elapsed time
proc melt::stages::session_stages {session grid file} {
    set job [dict get $session job]
    set vdd [dict get $session vdd]
    set folder [melt::ngspice::folder $job]
    set log [file join $folder ngspice.log]
    set cell [melt::cells::describe [dict get $session cell]]
    set stages [dict get $session topology stages]
    set results [melt::ngspice::results $job [llength $stages] points]
    set times [stage_times [melt::read_text $log "ngspice log of $job"] $log [llength $stages]]
    set found {}
    set index 0
    foreach stage $stages {
        set axes [dict get $stage axes]
        set grids [lmap net $axes { $grid $cell $stage $net $vdd }]
        set count 1
        foreach values $grids {
            set count [expr {$count * [llength $values]}]
        }
        if {[dict get $results $index points] != $count} {
            error "job $job, stage $index: the session counts [dict get $results $index points] points, not $count (log $log)"
        }
        lappend found [dict create stage $stage index $index axes $axes grids $grids points $count \
            path [file join $folder $file$index.txt] seconds [format %.3f [lindex $times $index]] cell $cell]
        incr index
    }
    return $found
}

# the tables of every stage from a finished session, each row checked
# against the grid point that it must hold
proc melt::stages::tables {session} {
    set found {}
    foreach item [session_stages $session axis_grid stage] {
        dict with item {}
        set fed [dict get $stage fed]
        set currents [sweep_columns [dict get $session job] $index $path $axes $grids [llength $fed]]
        set table [dict create axes $axes grids $grids currents {} devices [dict get $stage devices] \
            points $points seconds $seconds]
        foreach net $fed values $currents {
            dict set table currents $net $values
        }
        lappend found $table
    }
    return $found
}

# the model as meltcore takes it
proc melt::stages::core_model {model} {
    set stages [lmap stage [dict get $model stages] {
        dict create axes [dict get $stage axes] grids [dict get $stage grids] currents [dict get $stage currents]
    }]
    foreach stage [dict get $model capacitance_stages] {
        lappend stages [dict create axes [dict get $stage axes] grids [dict get $stage grids] currents {} \
            capacitance_tables [dict get $stage tables]]
    }
    dict create pins [dict get $model pins] nodes [dict get $model nodes] stages $stages capacitances {}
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

# the balance error of each node over the samples of the fit runs, as a
# share of its conduction current: the stage currents less what the
# capacitance tables draw, and at the output less the load's current
proc melt::stages::check_fit {model runs plans vdd} {
    variable fit_least
    set offset [llength [dict get $model pins]]
    melt::fit::core
    lassign [fit_samples $model $runs $plans $vdd] samples slopes loads
    if {[llength $samples] < $fit_least} {
        error "[llength $samples] moving samples to check the model against, fewer than $fit_least"
    }
    set core [core_model $model]
    set currents [meltcore::driver_currents $core $samples]
    set drawn [meltcore::driver_drawn $core $samples $slopes]
    set residuals {}
    set position 0
    foreach node [dict get $model nodes] {
        set error 0.0
        set size 0.0
        foreach current $currents taken $drawn rates $slopes load $loads {
            set conduction [lindex $current $position]
            set balance [expr {$conduction - [lindex $taken $position]}]
            if {$position == 0} {
                set balance [expr {$balance - $load * [lindex $rates $offset]}]
            }
            set error [expr {$error + $balance * $balance}]
            set size [expr {$size + $conduction * $conduction}]
        }
        if {$size <= 0} {
            error "node $node: no charge moves in the fit runs"
        }
        lappend residuals $node [format %.4g [expr {sqrt($error / $size)}]]
        incr position
    }
    return [dict create residuals $residuals samples [llength $samples]]
}

# the model of a cell from its finished sessions
proc melt::stages::model_of {cell topology plans sessions levels} {
    set vdd [expr {double([dict get $levels vdd])}]
    set model [dict create model nodes pins [dict get $topology pins] nodes [dict get $topology nodes] \
        stages [tables [dict get $sessions stages]] capacitance_stages [ac_tables [dict get $sessions capacitance]]]
    set runs [melt::driver::read_runs [dict get $sessions fit]]
    dict set model fit [check_fit $model $runs $plans $vdd]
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
    foreach stage [dict get $model capacitance_stages] {
        puts [format "%s, capacitances of %s: %d tables of %d points in %.1f s" $name [join [dict get $stage devices] {, }] \
            [llength [dict get $stage tables]] [dict get $stage points] [dict get $stage seconds]]
    }
    puts "$name, fit residual by node: [dict get $model fit residuals], [dict get $model fit samples] samples"
}

proc melt::stages::conventions {} {
    return [join [list \
        "The state of the model is its nodes, the output first, and its pins follow the input ramps." \
        "Each stage is a group of devices joined through internal nodes, and its currents are in amperes into each node that it feeds, from its devices, over the voltages of its axes." \
        "A table is flat, its last axis varying fastest, and multilinear between the grid points." \
        "Each capacitance stage holds tables {node axis values} over its own coarser grids: the current in amperes that leaves the node into the stage's devices for each volt a second of the axis, from the imaginary part of one AC analysis at each grid point over its angular frequency." \
        "The fit residual of a node is the root of its summed squared balance error in the two fit transients over its summed squared conduction current, the load's current taken off at the output." \
        "Seconds are the elapsed ngspice time of each session and the time of the fitting in Tcl." \
    ] " "]
}

# the model's lines after the header, one key a line, each stage's table
# on a line of its own
proc melt::stages::text {model} {
    set lines {}
    foreach key {model pins nodes fit cycles} {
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
    lappend lines "\}" "capacitance_stages \{"
    foreach stage [dict get $model capacitance_stages] {
        lappend lines "    \{"
        foreach key {devices axes points seconds grids} {
            lappend lines "        [list $key [dict get $stage $key]]"
        }
        lappend lines "        tables \{"
        foreach table [dict get $stage tables] {
            lappend lines "            [list $table]"
        }
        lappend lines "        \}" "    \}"
    }
    lappend lines "\}"
    return $lines
}

# a node model as read: its parts present, and the tables and capacitances
# as meltcore takes them
proc melt::stages::check_model {path model} {
    foreach key {model pins nodes stages capacitance_stages fit cycles} {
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
    set index 0
    foreach stage [dict get $model capacitance_stages] {
        incr index
        foreach key {devices axes grids tables points seconds} {
            if {[catch {dict exists $stage $key} present] || !$present} {
                error "$path: capacitance stage $index has no $key"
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
