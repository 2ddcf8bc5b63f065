namespace eval melt::surrogate {
    # the transfer functions of a net are fitted from 1 MHz to 1 THz at ten
    # points a decade, at the lowest order of the list within the bound; the
    # list starts at one pole, because the poles of a fit of more poles than
    # a short wide line needs keep moving and never settle
    variable band {1e6 1e12}
    variable points_per_decade 10
    variable orders {1 2 3 4 6 8 10 12 14 16 20 24 28 32}
    variable fit_bound 1e-3
    variable relocations 20

    # every half cycle takes this many time steps: the input ramps in even
    # steps of at most a share of the shorter ramp and at most the longest
    # ramp step, then steps growing geometrically from that size to the end
    # of the half; a slow edge that turns on a stack does so within a few
    # picoseconds, whatever its ramp
    variable steps_per_half 2000
    variable first_step_share 640.0
    variable longest_ramp_step 2e-12
    variable lead_steps 40

    # the far-end voltage is fitted over a floor of this share of its
    # value at the lowest frequency
    variable far_floor 1e-3

    variable width_models {}
    variable remembered {}
    variable grids {}
    variable waves {}
    variable kept {}
    variable kept_count 0
    variable line_fits {hits 0 misses 0 seconds 0.0}

    # line fits are kept on disk in build/lines/ unless this names a folder
    variable line_cache {}
}

# what one run reads again and again, read once: the header's levels, the
# receiver's pin capacitance, driver models and the cycles of a cell
proc melt::surrogate::remembered {kind key script} {
    variable remembered
    if {![dict exists $remembered $kind $key]} {
        dict set remembered $kind $key [apply [list {key} $script] $key]
    }
    return [dict get $remembered $kind $key]
}

# per-unit-length R and C at each fit width of a layer and spacing, from
# the fit nets whose neighbour has their own width, narrowest first
proc melt::surrogate::width_models {layer spacing} {
    variable width_models
    set key [list $layer [format %.6g $spacing]]
    if {![dict exists $width_models all]} {
        dict set width_models all [melt::fit::width_models]
    }
    if {[dict exists $width_models $key]} {
        return [dict get $width_models $key]
    }
    set models {}
    foreach model [dict get $width_models all] {
        if {[dict get $model layer] ne $layer || abs([dict get $model spacing] - $spacing) > 1e-9
                || abs([dict get $model neighbour_width] - [dict get $model width]) > 1e-9} {
            continue
        }
        lappend models [dict merge [dict get $model matrices] \
            [dict filter $model key width spacing net]]
    }
    if {[llength $models] == 0} {
        error "layer $layer has no kept net for the fit at a spacing of $spacing um"
    }
    set models [lsort -command {apply {{a b} {
        expr {[dict get $a width] < [dict get $b width] ? -1 : [dict get $a width] > [dict get $b width]}
    }}} $models]
    dict set width_models $key $models
    return $models
}

proc melt::surrogate::fit_widths {layer spacing} {
    return [lmap model [width_models $layer $spacing] { dict get $model width }]
}

# the line model of a width, given as a line {layer width spacing ?net?}: a
# fit width's own, and between two fit widths the conductance per um and
# the capacitances linear in width, because the resistance goes as one over
# the width and would come out high in the middle of an interval
proc melt::surrogate::line_model {line} {
    lassign $line layer width spacing name
    set what [expr {$name eq "" ? "a width of $width um" : "net $name, $width um wide,"}]
    if {![melt::finite $width] || $width <= 0} {
        error "$what has no positive width"
    }
    set models [width_models $layer $spacing]
    return [between_widths $models $width $what $layer]
}

proc melt::surrogate::between_widths {models width what layer} {
    set low [dict get [lindex $models 0] width]
    set high [dict get [lindex $models end] width]
    foreach model $models {
        if {abs([dict get $model width] - $width) <= 1e-9 * $width} {
            return $model
        }
    }
    foreach below [lrange $models 0 end-1] above [lrange $models 1 end] {
        set narrow [dict get $below width]
        set wide [dict get $above width]
        if {$width > $narrow && $width < $wide} {
            set share [expr {($width - $narrow) / ($wide - $narrow)}]
            set conductance [blend [inverse [dict get $below resistance]] \
                [inverse [dict get $above resistance]] $share]
            return [dict create resistance [inverse $conductance] \
                capacitance [blend [dict get $below capacitance] [dict get $above capacitance] $share] \
                width $width spacing [dict get $below spacing] net "[dict get $below net] and [dict get $above net]"]
        }
    }
    error "$what is outside the fit widths of $layer, $low to $high um"
}

# Gauss-Jordan with partial pivoting; a singular matrix fails
proc melt::surrogate::inverse {matrix} {
    set size [llength $matrix]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lindex $matrix $i]
        if {[llength $row] != $size} {
            error "matrix is not square"
        }
        for {set j 0} {$j < $size} {incr j} {
            lappend row [expr {$i == $j ? 1.0 : 0.0}]
        }
        lappend rows $row
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        set largest [lindex $rows $pivot $column]
        if {$largest == 0.0} {
            error "matrix is singular"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column [lmap value $swap { expr {$value / $largest} }]
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [lindex $rows $i $column]
            lset rows $i [lmap value [lindex $rows $i] top [lindex $rows $column] { expr {$value - $factor * $top} }]
        }
    }
    return [lmap row $rows { lrange $row $size end }]
}

proc melt::surrogate::blend {first second share} {
    lmap row $first other $second {
        lmap a $row b $other { expr {$a + $share * ($b - $a)} }
    }
}

# the middle of each segment that the extraction would draw on a length
proc melt::surrogate::positions {length_um} {
    set taps [melt::nets::taps $length_um]
    set result {}
    foreach a [lrange $taps 0 end-1] b [lrange $taps 1 end] {
        lappend result [expr {($a + $b) / 2.0 * 1e-6}]
    }
    return $result
}

proc melt::surrogate::frequencies {} {
    variable band
    variable points_per_decade
    lassign $band low high
    set count [expr {int(round(log10($high / $low) * $points_per_decade))}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$low * ($high / $low) ** (double($k) / $count)}]
    }
    return $result
}

# Y_in of the near ends and the current of each victim segment over the
# near-end voltages, fitted with common poles; loads are the far-end
# capacitances of victim and neighbour
proc melt::surrogate::network {line length_um loads} {
    melt::fit::core
    return [cached_line [line_inputs [lindex $line 0] [line_model $line] $length_um $loads]]
}

# everything that a line fit reads, in a fixed order
proc melt::surrogate::line_inputs {layer model length_um loads} {
    variable band
    variable points_per_decade
    variable orders
    variable fit_bound
    variable relocations
    variable far_floor
    foreach key {resistance capacitance width spacing} {
        if {![dict exists $model $key]} {
            error "the line model has no $key"
        }
    }
    dict create layer $layer resistance [dict get $model resistance] capacitance [dict get $model capacitance] \
        width [dict get $model width] spacing [dict get $model spacing] length_um $length_um \
        positions [positions $length_um] loads $loads band $band points_per_decade $points_per_decade \
        orders $orders fit_bound $fit_bound relocations $relocations far_floor $far_floor \
        meltcore [meltcore::version]
}

proc melt::surrogate::line_folder {} {
    variable line_cache
    if {$line_cache ne ""} {
        return $line_cache
    }
    return [file join $::melt::build lines]
}

# a line fit from build/lines/ when one of the same inputs is there, and
# fitted and written there otherwise; the file is named by the digest of the
# inputs and holds them, so a changed input can never be served an old fit
proc melt::surrogate::cached_line {inputs {fitter melt::surrogate::fit_line}} {
    variable line_fits
    package require sha256
    set text [list {*}$inputs]
    set digest [sha2::sha256 -hex $text]
    set path [file join [line_folder] $digest.fit]
    if {[file exists $path]} {
        dict incr line_fits hits
        return [read_line $path $digest $text]
    }
    dict incr line_fits misses
    set started [clock microseconds]
    set result [{*}$fitter $inputs]
    dict set line_fits seconds [expr {[dict get $line_fits seconds] + ([clock microseconds] - $started) * 1e-6}]
    file mkdir [line_folder]
    set partial $path.[pid].partial
    set channel [open $partial w]
    puts $channel "melt line fit $digest"
    puts $channel $text
    puts $channel $result
    puts $channel "end $digest"
    close $channel
    file rename -force $partial $path
    return $result
}

proc melt::surrogate::read_line {path digest text} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] != 4 || [lindex $lines 0] ne "melt line fit $digest" || [lindex $lines 3] ne "end $digest"} {
        error "line-fit cache $path is cut short or garbled; delete it to fit the line again"
    }
    if {[lindex $lines 1] ne $text} {
        error "line-fit cache $path holds other inputs than those of its digest"
    }
    set result [lindex $lines 2]
    if {[catch {dict size $result}] || ![dict exists $result poles] || ![dict exists $result far]} {
        error "line-fit cache $path holds no line fit"
    }
    return $result
}

proc melt::surrogate::fit_line {inputs} {
    set length_um [dict get $inputs length_um]
    set length [expr {$length_um * 1e-6}]
    set layer [dict get $inputs layer]
    set response [meltcore::line [dict get $inputs resistance] [dict get $inputs capacitance] \
        [dict get $inputs loads] $length [dict get $inputs positions] [frequencies]]
    set currents [lmap matrix $response { lrange $matrix 0 end-1 }]
    set far [lmap matrix $response { lrange $matrix end end }]
    set result [fitted $currents "$layer, $length_um um: the near-end admittance and segment currents"]

    # the far-end voltage only decides whether a point settles, and past the
    # line's corner it falls by tens of decades, so its error is taken over
    # a floor of a share of its value at the lowest frequency
    set floor [expr {[dict get $inputs far_floor] * [melt::fit::largest [lindex $far 0]]}]
    dict set result far [fitted $far "$layer, $length_um um: the far-end voltage" $floor]
    return $result
}

# the lowest order of the list within the bound, every frequency's error
# over the largest entry there
proc melt::surrogate::fitted {matrices what {floor 0.0}} {
    variable orders
    variable fit_bound
    variable relocations
    set frequencies [frequencies]
    set references [lmap matrix $matrices { expr {max([melt::fit::largest $matrix], $floor)} }]
    set tried {}
    foreach order $orders {
        set fit [meltcore::vectfit $frequencies $matrices $order $relocations $references]
        set worst [tcl::mathfunc::max {*}[dict get $fit errors]]
        lappend tried [list $order $worst [dict get $fit converged]]
        if {[dict get $fit converged] && $worst < $fit_bound} {
            return [dict merge $fit [dict create order $order error $worst tried $tried]]
        }
    }
    error [format "%s: no fit within %g of the largest entry (tried %s)" $what $fit_bound \
        [join [lmap item $tried { format "%d: %.3g%s" [lindex $item 0] [lindex $item 1] [expr {[lindex $item 2] ? "" : " unconverged"}] }] ", "]]
}

# the time points of a cycle, made once a run for each key
proc melt::surrogate::time_grid {timing} {
    variable grids
    set key [grid_key $timing]
    if {![dict exists $grids $key]} {
        dict set grids $key [make_time_grid $timing]
    }
    return [dict get $grids $key]
}

# the ramps, the half period and the step counts that set the time points
proc melt::surrogate::grid_key {timing} {
    variable steps_per_half
    variable first_step_share
    variable longest_ramp_step
    variable lead_steps
    list [dict get $timing rise] [dict get $timing fall] [dict get $timing half] $melt::direct::start \
        $steps_per_half $first_step_share $longest_ramp_step $lead_steps
}

# the corners of the input ramps of a cycle: each edge, and the end of its
# rising and its falling ramp
proc melt::surrogate::breakpoints {timing} {
    set half [dict get $timing half]
    set result {}
    foreach edge [list $melt::direct::start [expr {$melt::direct::start + $half}]] {
        foreach ramp [list 0.0 [dict get $timing rise] [dict get $timing fall]] {
            set corner [expr {$edge + $ramp}]
            if {$corner ni $result} {
                lappend result $corner
            }
        }
    }
    lsort -real $result
}

# time points from 0 past one cycle: a lead-in before the first edge, then a
# fixed count for each half cycle, which holds every corner of the input
# ramps; the ramps take even steps of at most a share of the shorter ramp
# and the longest ramp step, and the rest of the half is graded from that
# step
proc melt::surrogate::make_time_grid {timing} {
    variable steps_per_half
    variable first_step_share
    variable longest_ramp_step
    variable lead_steps
    set start $melt::direct::start
    set half [dict get $timing half]
    set longest [expr {max([dict get $timing rise], [dict get $timing fall])}]
    set first [expr {min(min([dict get $timing rise], [dict get $timing fall]) / $first_step_share, $longest_ramp_step)}]
    set times {}
    for {set k 0} {$k < $lead_steps} {incr k} {
        lappend times [expr {$start * $k / double($lead_steps)}]
    }
    set corners [breakpoints $timing]
    foreach edge [list $start [expr {$start + $half}]] {
        set used 0
        set from $edge
        foreach corner $corners {
            if {$corner <= $edge || $corner > $edge + $longest} {
                continue
            }
            set count [expr {int(ceil(($corner - $from) / $first - 1e-9))}]
            for {set k 0} {$k < $count} {incr k} {
                lappend times [expr {$from + ($corner - $from) * $k / double($count)}]
            }
            incr used $count
            set from $corner
        }
        set count [expr {$steps_per_half - $used}]
        set tail [expr {$half - $longest}]
        if {$count < 1} {
            error [format "the ramps of %.4g s take %d of the %d steps of a half" $longest $used $steps_per_half]
        }

        # a slow ramp whose tail the first step would fill takes even steps
        if {$first * $count >= $tail} {
            for {set k 0} {$k < $count} {incr k} {
                lappend times [expr {$from + $tail * $k / double($count)}]
            }
        } else {
            set rate [grading $tail $first $count]
            for {set k 0} {$k < $count} {incr k} {
                lappend times [expr {$from + $tail * (exp($rate * $k / $count) - 1.0) / (exp($rate) - 1.0)}]
            }
        }
    }
    lappend times [expr {$start + 2.0 * $half}] [expr {$start + 2.0 * $half + $first}]
    return $times
}

# the rate a of t = span (e^(a k / n) - 1) / (e^a - 1) whose first step is
# the given one, by bisection
proc melt::surrogate::grading {span first count} {
    if {$first * $count >= $span} {
        error "a first step of $first s over $count steps overruns $span s"
    }
    set low 1e-9
    set high 100.0
    for {set k 0} {$k < 200} {incr k} {
        set rate [expr {($low + $high) / 2.0}]
        set step [expr {$span * (exp($rate / $count) - 1.0) / (exp($rate) - 1.0)}]
        if {$step > $first} {
            set low $rate
        } else {
            set high $rate
        }
    }
    return $rate
}

# the straight input ramps of melt::direct::input_source at the time points
proc melt::surrogate::ramp {times timing from to vdd} {
    set start $melt::direct::start
    set half [dict get $timing half]
    set low [expr {$from ? $vdd : 0.0}]
    set high [expr {$to ? $vdd : 0.0}]
    if {$from == $to} {
        return [lrepeat [llength $times] $low]
    }
    set first [dict get $timing [expr {$to ? "rise" : "fall"}]]
    set second [dict get $timing [expr {$to ? "fall" : "rise"}]]
    lmap t $times {
        if {$t <= $start} {
            set low
        } elseif {$t <= $start + $first} {
            expr {$low + ($high - $low) * ($t - $start) / $first}
        } elseif {$t <= $start + $half} {
            set high
        } elseif {$t <= $start + $half + $second} {
            expr {$high + ($low - $high) * ($t - $start - $half) / $second}
        } else {
            set low
        }
    }
}

# networks and driver models are parsed once a run and kept in meltcore under
# names of their own; what is kept is named by its key here
proc melt::surrogate::kept {kind key script} {
    variable kept
    if {![dict exists $kept $kind $key]} {
        variable kept_count
        set name surrogate/$kind/[incr kept_count]
        meltcore::keep $kind $name [uplevel 1 $script]
        dict set kept $kind $key $name
    }
    return [dict get $kept $kind $key]
}

# the driver of a cycle from its kept model, with its gate wave
proc melt::surrogate::kept_driver {cell cycle wave} {
    set name [kept driver [list $cell [dict get $cycle name]] {
        dict create gates [dict get $cycle vg] outputs [dict get $cycle vout] table [dict get $cycle current] \
            c_gate [dict get $cycle c_gate] c_node [dict get $cycle c_node]
    }]
    dict create model $name wave $wave
}

# a driver whose state holds the cell's internal nodes, each pin on the
# input ramp of the direct reference
proc melt::surrogate::node_driver {cell model direct times timing vdd} {
    set name [kept driver [list $cell nodes] { melt::stages::core_model $model }]
    set waves {}
    foreach pin [dict get $model pins] {
        set from [dict get $direct from $pin]
        set to [dict get $direct to $pin]
        dict set waves $pin [wave pin [list $from $to $vdd [grid_key $timing]] {
            ramp $times $timing $from $to $vdd
        }]
    }
    dict create model $name waves $waves
}

# the gate voltage of a cycle at the time points: the input ramps of the
# direct reference at the gate pin
proc melt::surrogate::gate_wave {cycle direct times timing levels} {
    set gate [dict get $cycle gate]
    ramp $times $timing [dict get $direct from $gate] [dict get $direct to $gate] [dict get $levels vdd]
}

# the surrogate's figures of every victim segment for each cycle of a cell at
# one point; the neighbour is quiet (its input held high) or switches opposite
# to the victim on a drive cycle; a load in fF makes the point lumped on the
# short net
# one point of a cell on a line {layer width spacing ?net?} of a length
proc melt::surrogate::point {cell line length_um slew toggle neighbour {load_ff {}}} {
    melt::fit::core
    if {$neighbour ni {quiet opposite}} {
        error "neighbour '$neighbour' is neither quiet nor opposite"
    }
    set levels [remembered levels {} {melt::cells::levels [melt::flow::header]}]
    set vdd [dict get $levels vdd]
    lassign $line layer width
    set timing [melt::direct::timing $levels [dict create cell $cell net $layer slew $slew toggle $toggle \
        slew_ns [format %.6g [expr {$slew * 1e9}]] toggle_mhz [format %.6g [expr {$toggle * 1e-6}]]]]
    set times [time_grid $timing]
    set start $melt::direct::start
    set to [expr {$start + [dict get $timing period]}]

    set receiver [remembered receiver {} {melt::direct::receiver_capacitance}]
    set loads [list $receiver $receiver]
    if {$load_ff ne ""} {
        set model [line_model $line]
        set capacitance [dict get $model capacitance]
        # the victim wire's own ground and coupling capacitance is the first
        # diagonal entry of the Maxwell matrix
        set wire [expr {[lindex $capacitance 0 0] * $length_um * 1e-6}]
        set far [expr {$load_ff * 1e-15 - $wire}]
        if {$far < 0} {
            error "a lumped load of $load_ff fF is below the wire's own [format %.4g [expr {$wire * 1e15}]] fF"
        }
        set loads [list [expr {$receiver + $far}] $receiver]
    }
    set network [kept network [list [lrange $line 0 2] $length_um $loads] { network $line $length_um $loads }]

    set model [remembered model $cell {melt::driver::load_model $key}]
    set holder [remembered model $melt::direct::holder {melt::driver::load_model $key}]
    set holder_cycle [lindex [dict get $holder cycles] 0]
    set directs [remembered cycles $cell {
        set found {}
        foreach direct [melt::direct::cycles [melt::cells::describe $key]] {
            dict set found [dict get $direct name] $direct
        }
        set found
    }]
    set results {}
    foreach cycle [dict get $model cycles] {
        set name [dict get $cycle name]
        if {![dict exists $directs $name]} {
            error "cell $cell: the driver model's cycle '$name' is not a cycle of the cell"
        }
        set direct [dict get $directs $name]
        if {[dict exists $model stages]} {
            set victim [node_driver $cell $model $direct $times $timing $vdd]
        } else {
            set victim [kept_driver $cell $cycle [wave gate [list $cell $name $slew [grid_key $timing]] {
                gate_wave $cycle $direct $times $timing $levels
            }]]
        }
        if {[dict get $cycle kind] eq "enable"} {
            dict set victim initial [expr {[dict get $direct first] eq "rise" ? 0.0 : $vdd}]
        }

        # the direct reference keeps the neighbour quiet on an enable cycle
        if {$neighbour eq "quiet" || [dict get $cycle kind] eq "enable"} {
            set wave [wave held [list $vdd [grid_key $timing]] { lrepeat [llength $times] $vdd }]
        } else {
            set rising [expr {[dict get $direct first] eq "rise"}]
            set wave [wave ramp [list $rising $vdd [grid_key $timing]] {
                ramp $times $timing [expr {!$rising}] $rising $vdd
            }]
        }
        set side [kept_driver $melt::direct::holder $holder_cycle $wave]
        set found [meltcore::surrogate $network [list $victim $side] $times $start $to 0 [breakpoints $timing]]
        check_settled $cell $name "$layer $width um wide" $length_um $slew $neighbour $found $levels \
            [dict get $direct first] [dict get $direct second] [dict get $direct kind]
        set segment 0
        foreach peak [lrange [dict get $found peak] 2 end] rms [lrange [dict get $found rms] 2 end] \
            average [lrange [dict get $found average] 2 end] {
            incr segment
            lappend results [dict create vector $name segment $segment peak_ua [expr {$peak * 1e6}] \
                rms_ua [expr {$rms * 1e6}] average_ua [expr {$average * 1e6}]]
        }
    }
    return $results
}

# a wave at the time points, made once a run for each key; the gate waves of
# a cell are the same at every length and load of a slew
proc melt::surrogate::wave {kind key script} {
    variable waves
    if {![dict exists $waves $kind $key]} {
        dict set waves $kind $key [uplevel 1 $script]
    }
    return [dict get $waves $kind $key]
}

# the victim's far end, the last row, must lie within the settling share of
# the supply from its rail at the middle and at the end of the cycle, as the
# direct reference asks of its far end; a released victim need only be at
# rest at the end, its far end at its near end
proc melt::surrogate::check_settled {cell name line length_um slew neighbour found levels first second {kind drive}} {
    set vdd [dict get $levels vdd]
    set limit [expr {$melt::direct::settle * $vdd}]
    set where [format "%s, '%s' on %s, %s um at %.4g ns, neighbour %s" $cell $name $line $length_um [expr {$slew * 1e9}] $neighbour]
    set rails [lmap edge [list $first $second] { expr {$edge eq "rise" ? $vdd : 0.0} }]
    foreach key {middle end} value [dict get $found far] rail $rails {
        if {$key eq "end" && $kind eq "enable"} {
            set near [lindex [dict get $found near] 1]
            if {abs($value - $near) > $limit} {
                return -code error -errorcode {MELT UNSETTLED} [format "%s: the released far end is at %.4g V at the end of the cycle and its near end at %.4g V, not within %g %% of the supply" \
                    $where $value $near [expr {$melt::direct::settle * 100}]]
            }
            continue
        }
        if {abs($value - $rail) > $limit} {
            return -code error -errorcode {MELT UNSETTLED} [format "%s: the far end is at %.4g V at the %s of the cycle, not within %g %% of the %.4g V rail" \
                $where $value $key [expr {$melt::direct::settle * 100}] $rail]
        }
    }
}
