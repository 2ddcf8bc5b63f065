source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc stage_lines {name} {
    set topology [melt::stages::topology [melt::cells::describe $name]]
    lmap stage [dict get $topology stages] {
        list [dict get $stage devices] [dict get $stage axes] [dict get $stage fed]
    }
}

# topology

test topology-nand {the nfet stack of melt_nand2_1 is one stage over both inputs, its node and the output} -body {
    list [dict get [melt::stages::topology [melt::cells::describe melt_nand2_1]] nodes] [stage_lines melt_nand2_1]
} -result {{Y stack} {{XP0 {A Y} Y} {XP1 {B Y} Y} {{XN0 XN1} {A B stack Y} {stack Y}}}}

test topology-ebufn {melt_ebufn_1: two inverters and two stacks, which meet only at the output} -body {
    list [dict get [melt::stages::topology [melt::cells::describe melt_ebufn_1]] nodes] [stage_lines melt_ebufn_1]
} -result {{Z data enable pull push} {{{XNA XPA} {A data} data} {{XNE XPE} {TE_B enable} enable} {{XP0 XP1} {TE_B data pull Z} {pull Z}} {{XN1 XN0} {data enable push Z} {push Z}}}}

test topology-axes-limit {a stage of four axes passes at a limit of four and fails at three, named} -body {
    set saved $melt::stages::most_axes
    set cell [melt::cells::describe melt_ebufn_1]
    set passed [llength [dict get [melt::stages::topology $cell] stages]]
    set melt::stages::most_axes 3
    set code [catch {melt::stages::topology $cell} message]
    set melt::stages::most_axes $saved
    list $passed $code $message
} -result {4 1 {cell melt_ebufn_1: the stage of XP0, XP1 has 4 axes (TE_B, data, pull, Z), more than 3}}

# grids and the sweep deck

test grids-stack {a stack's pins, internal nodes and output on the coarse step, a two-axis stage on the fine one} -body {
    set cell [melt::cells::describe melt_nand2_1]
    set stages [dict get [melt::stages::topology $cell] stages]
    set stack [lindex $stages 2]
    list [llength [melt::stages::axis_grid $cell $stack A 1.8]] \
        [lrange [melt::stages::axis_grid $cell $stack stack 1.8] 0 1] [lindex [melt::stages::axis_grid $cell $stack stack 1.8] end] \
        [lrange [melt::stages::axis_grid $cell $stack Y 1.8] 0 1] [llength [melt::stages::axis_grid $cell $stack Y 1.8]] \
        [llength [melt::stages::axis_grid $cell [lindex $stages 0] Y 1.8]]
} -result {13 {-0.3 -0.15} 2.1 {-0.9 -0.75} 25 73}

test grids-whole-steps {a range that is not a whole number of steps fails} -body {
    melt::stages::steps 0 1.8 0.25
} -returnCodes error -result {the range 0 .. 1.8 V is not a whole number of 0.25 V steps}

test sweep-order {dc sweeps the last axis fastest and the one before it, alter sets the others} -body {
    set cell [melt::cells::describe melt_nand2_1]
    set stack [lindex [dict get [melt::stages::topology $cell] stages] 2]
    set lines [melt::stages::sweep_lines $cell $stack 2 1.8]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [llength [lsearch -all -glob $lines dc*]] [lindex $lines end-1]
} -result {{alter v2_a dc = 0} {alter v2_b dc = 0} {dc v2_y -0.9 2.7 0.15 v2_stack -0.3 2.1 0.15} 169 {echo "MELTPOINT 2 points 71825"}}

# stage tables from a session, written here on a coarse grid

proc coarse {script} {
    set saved [list $melt::stages::fine_step $melt::stages::coarse_step $melt::stages::node_margin]
    set melt::stages::fine_step 0.9
    set melt::stages::coarse_step 0.9
    set melt::stages::node_margin 0.9
    set code [catch {uplevel 1 $script} result options]
    lassign $saved melt::stages::fine_step melt::stages::coarse_step melt::stages::node_margin
    return -options $options $result
}

# a current that is not multilinear, different for every fed node
proc surface {index values} {
    set sum [expr {$index + 1}]
    set k 1
    foreach value $values {
        set sum [expr {$sum + $k * $value * $value + 0.1 * $k}]
        incr k
    }
    expr {$sum * 1e-6}
}

# a session folder as ngspice would leave it; edit changes rows of stage 2
proc fake_session {name {edit {}}} {
    set root [temporary session-$name]
    set ::melt::build $root
    set cell [melt::cells::describe melt_nand2_1]
    set topology [melt::stages::topology $cell]
    set job driver_melt_nand2_1_stages
    set folder [melt::ngspice::folder $job]
    file mkdir $folder
    set log [list "Total elapsed time (seconds) = 0.200"]
    set index 0
    foreach stage [dict get $topology stages] {
        set grids [lmap net [dict get $stage axes] { melt::stages::axis_grid $cell $stage $net 1.8 }]
        set points {{}}
        foreach grid $grids {
            set next {}
            foreach point $points {
                foreach value $grid {
                    lappend next [concat $point [list $value]]
                }
            }
            set points $next
        }
        set rows {}
        foreach point $points {
            set currents [lmap node [dict get $stage fed] { surface [lsearch [dict get $stage fed] $node] $point }]
            lappend rows [join [concat [lindex $point end] $point $currents]]
        }
        if {$index == 2} {
            set rows [apply [list {rows} $edit] $rows]
        }
        set channel [open [file join $folder stage$index.txt] w]
        puts $channel [join $rows \n]
        close $channel
        lappend log "MELTBEGIN $index" "MELTPOINT $index points [llength $points]" \
            "Total elapsed time (seconds) = [format %.3f [expr {0.2 + $index + 1}]]"
        incr index
    }
    lappend log MELTEND
    set channel [open [file join $folder ngspice.log] w]
    puts $channel [join $log \n]
    close $channel
    dict create job $job vdd 1.8 cell melt_nand2_1 topology $topology
}

proc with_session {name edit script} {
    set saved $::melt::build
    set code [catch {coarse [list apply {{name edit script} {
        apply [list {session} $script] [fake_session $name $edit]
    }} $name $edit $script]} result options]
    set ::melt::build $saved
    return -options $options $result
}

test tables-read {the tables hold each fed node's current at its grid point, and each stage's time} -body {
    with_session read {set rows} {
        set tables [melt::stages::tables $session]
        set stack [lindex $tables 2]
        set grids [dict get $stack grids]
        set point [list [lindex $grids 0 1] [lindex $grids 1 2] [lindex $grids 2 3] [lindex $grids 3 1]]
        set flat [expr {((1 * 3 + 2) * 5 + 3) * 5 + 1}]
        list [dict get $stack axes] [dict get $stack points] [dict keys [dict get $stack currents]] \
            [expr {abs([lindex [dict get $stack currents stack] $flat] - [surface 0 $point]) < 1e-12}] \
            [expr {abs([lindex [dict get $stack currents Y] $flat] - [surface 1 $point]) < 1e-12}] \
            [lmap table $tables { dict get $table seconds }]
    }
} -result {{A B stack Y} 225 {stack Y} 1 1 {1.000 1.000 1.000}}

test tables-cut-short {a sweep cut short fails, naming the session and the stage} -body {
    with_session short {lrange $rows 0 end-1} { melt::stages::tables $session }
} -returnCodes error -match glob -result {job driver_melt_nand2_1_stages, stage 2: */stage2.txt holds 224 rows, not 225 (the sweep is cut short)}

test tables-garbled {a garbled value fails, naming the session, the stage and the row} -body {
    with_session garbled {lset rows 7 [string map {e- x-} [lindex $rows 7]]; set rows} { melt::stages::tables $session }
} -returnCodes error -match glob -result {job driver_melt_nand2_1_stages, stage 2: row 8 of */stage2.txt is garbled, not 7 numbers: *}

test tables-nan {a current that is not a number fails} -body {
    with_session nan {lset rows 3 "[lrange [lindex $rows 3] 0 end-1] nan"; set rows} { melt::stages::tables $session }
} -returnCodes error -match glob -result {job driver_melt_nand2_1_stages, stage 2: row 4 of */stage2.txt is garbled*}

test tables-off-grid {a row at another grid point fails, naming the axis} -body {
    with_session swapped {
        set a [lindex $rows 1]
        lset rows 1 [lindex $rows 2]
        lset rows 2 $a
        set rows
    } { melt::stages::tables $session }
} -returnCodes error -match glob -result {job driver_melt_nand2_1_stages, stage 2: row 2 of */stage2.txt has Y at 0.9 V, not at 0 V}

test tables-extra {a row past the grid fails} -body {
    with_session extra {lappend rows [lindex $rows end]} { melt::stages::tables $session }
} -returnCodes error -match glob -result {job driver_melt_nand2_1_stages, stage 2: */stage2.txt holds more than 225 rows}

test tables-no-count {a session whose log lacks a stage's count fails, naming it} -body {
    with_session count {set rows} {
        set log [file join [melt::ngspice::folder [dict get $session job]] ngspice.log]
        set channel [open $log]
        set text [read $channel]
        close $channel
        set channel [open $log w]
        puts $channel [string map {"MELTPOINT 1 points 15" ""} $text]
        close $channel
        melt::stages::tables $session
    }
} -returnCodes error -match glob -result {job driver_melt_nand2_1_stages, point 1: *}

test stage-times {one elapsed time after loading and after each stage; another count or a fall fails} -body {
    set text "Total elapsed time (seconds) = 0.2 \nTotal elapsed time (seconds) = 1.5 \nTotal elapsed time (seconds) = 4.0 "
    list [melt::stages::stage_times $text log 2] \
        [catch {melt::stages::stage_times $text log 3} message] $message \
        [catch {melt::stages::stage_times [string map {4.0 1.0} $text] log 2} message] $message
} -result {{1.3 2.5} 1 {log: 3 total elapsed times, not 4 (one after loading and one after each stage)} 1 {log: the elapsed time falls from 1.5 to 1.0 s}}

# the model against the transistors at one point off the fit runs: 5 fF at
# 20 ps, where discharging the stack node first makes B the slower input

proc output_delays {names load slew} {
    set levels [melt::cells::levels [melt::flow::header]]
    set vdd [dict get $levels vdd]
    set cell [melt::cells::describe melt_nand2_1]
    set model [melt::driver::load_model melt_nand2_1]
    set plans {}
    foreach plan [melt::stages::plans $cell [melt::stages::topology $cell]] {
        if {[dict get $plan name] in $names} {
            lappend plans [dict replace $plan index [llength $plans]]
        }
    }
    set timing [melt::driver::timing $levels $slew $load 0.1e-12]
    set session [melt::driver::tran_session $cell $plans $levels [list $timing] driver_test_stack_timing \
        "output timing of two single-input cycles at one point"]
    melt::ngspice::run [dict create [dict get $session job] [dict get $session deck]]
    set run [lindex [melt::driver::read_runs $session] 0]

    set holder [melt::driver::load_model $melt::direct::holder]
    set quiet [lindex [dict get $holder cycles] 0]
    set times {}
    set step 0.1e-12
    for {set k 0} {$k * $step <= $melt::direct::start + [dict get $timing half]} {incr k} {
        lappend times [expr {$k * $step}]
    }
    # entries are complex, {re im}
    set network [dict create poles {} residues {} D {{{0 0} {0 0}} {{0 0} {0 0}}} \
        E [list [list [list $load 0] {0 0}] {{0 0} {1e-15 0}}]]
    set side [dict create gates [dict get $quiet vg] outputs [dict get $quiet vout] table [dict get $quiet current] \
        c_gate [dict get $quiet c_gate] c_node [dict get $quiet c_node] wave [lrepeat [llength $times] $vdd]]

    set crossed [expr {$melt::direct::start + [dict get $timing rise] * [dict get $levels in_rise] / $vdd}]
    set level [dict get $levels out_fall]
    set result {}
    foreach plan $plans {
        set waves {}
        foreach pin [dict get $model pins] {
            dict set waves $pin [melt::surrogate::ramp $times $timing [dict get $plan from $pin] [dict get $plan to $pin] $vdd]
        }
        set victim [dict merge [melt::stages::core_model $model] [dict create waves $waves]]
        set found [meltcore::surrogate $network [list $victim $side] $times 0 [lindex $times end] 1]
        set near [lmap voltages [dict get $found voltages] { lindex $voltages 0 }]
        set modelled [expr {[melt::driver::crossing $times $near $level fall] - $crossed}]
        set output [dict get [lindex [dict get $run cycles] [dict get $plan index]] output]
        set direct [expr {[melt::driver::crossing [dict get $run times] $output $level fall] - $crossed}]
        lappend result [dict get $plan name] $modelled $direct
    }
    return $result
}

test stack-timing {B switching with A high and A switching with B high: the model's delays differ in the order of the transistors' and lie within 2 ps of them} -body {
    lassign [output_delays {{A rise with B=1} {B rise with A=1}} 5e-15 0.02e-9] name_b model_b direct_b name_a model_a direct_a
    set gap [expr {$direct_b - $direct_a}]
    list $name_a $name_b [expr {abs($gap) > 2e-12}] [expr {($model_b - $model_a) * $gap > 0}] \
        [expr {abs($model_a - $direct_a) < 2e-12 ? "within" : [format "%.2f ps" [expr {($model_a - $direct_a) * 1e12}]]}] \
        [expr {abs($model_b - $direct_b) < 2e-12 ? "within" : [format "%.2f ps" [expr {($model_b - $direct_b) * 1e12}]]}]
} -result {{A rise with B=1} {B rise with A=1} 1 1 within within}

test both-inputs {A and B switching together on met1_300 at 70 ps: the model's first-segment peak lies within its allowance of the direct run's, which is over 1.5 times that of either input alone} -body {
    set direct {}
    foreach row [melt::direct::em_read_rows] {
        if {[dict get $row cell] eq "melt_nand2_1" && [dict get $row net] eq "met1_300" && [dict get $row slew_ns] == 0.07
            && [dict get $row neighbour] eq "quiet" && [dict get $row segment] == 1} {
            dict set direct [dict get $row vector] [dict get $row peak_ua]
        }
    }
    set modelled {}
    foreach item [melt::surrogate::point melt_nand2_1 {met1 0.14 0.14} 300 0.07e-9 100e6 quiet] {
        if {[dict get $item segment] == 1} {
            dict set modelled [dict get $item vector] [dict get $item peak_ua]
        }
    }
    set both [dict get $direct {A+B rise}]
    set single [expr {max([dict get $direct {A rise with B=1}], [dict get $direct {B rise with A=1}])}]
    list [expr {[melt::em::ratio $both [dict get $modelled {A+B rise}]] <= 1.0}] [expr {$both / $single > 1.5}] \
        [expr {[dict get $modelled {A+B rise}] / $single > 1.5}]
} -result {1 1 1}

# the capacitance sweep

test ac-grids {the capacitance grid of a stack takes 0.3 V steps and that of a two-axis stage 0.1 V, over the ranges of the currents} -body {
    set cell [melt::cells::describe melt_nand2_1]
    set stages [dict get [melt::stages::topology $cell] stages]
    set stack [lindex $stages 2]
    list [melt::stages::ac_grid $cell $stack A 1.8] [melt::stages::ac_grid $cell $stack stack 1.8] \
        [llength [melt::stages::ac_grid $cell $stack Y 1.8]] [llength [melt::stages::ac_grid $cell [lindex $stages 0] Y 1.8]] \
        [melt::stages::node_axes $cell $stack] [melt::stages::node_axes $cell [lindex $stages 0]]
} -result {{0 0.3 0.6 0.9 1.2 1.5 1.8} {-0.3 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1} 13 37 {stack Y} Y}

test ac-bench {one copy of the stack for each axis, each axis held by one source and swung in its own copy alone} -body {
    set cell [melt::cells::describe melt_nand2_1]
    set stack [lindex [dict get [melt::stages::topology $cell] stages] 2]
    set lines [split [melt::stages::ac_bench $cell $stack 2] \n]
    list [llength [lsearch -all -glob $lines X*]] [lsearch -all -inline -glob $lines {* ac 1}] \
        [lsearch -inline -glob $lines {v2_stack *}]
} -result {4 {{vc2_0_a a2_0_a d2_a 0 ac 1} {vc2_1_b a2_1_b d2_b 0 ac 1} {vc2_2_stack a2_2_stack d2_stack 0 ac 1} {vc2_3_y a2_3_y d2_y 0 ac 1}} {v2_stack d2_stack 0 0}}

test ac-sweep {the sweep nests the axes in order, the first outermost, and writes the axes and each node's current in each copy} -body {
    set cell [melt::cells::describe melt_nand2_1]
    set stack [lindex [dict get [melt::stages::topology $cell] stages] 2]
    set lines [lmap line [melt::stages::ac_sweep_lines $cell $stack 2 1.8] { string trim $line }]
    list [lsearch -all -inline -glob $lines {while *}] [lsearch -all -inline -glob $lines {alter *}] \
        [lsearch -inline -glob $lines {wrdata *}] [lindex $lines end-1]
} -result {{{while index0 < 7} {while index1 < 7} {while index2 < 9} {while index3 < 13}} {{alter v2_a dc = $&volts0} {alter v2_b dc = $&volts1} {alter v2_stack dc = $&volts2} {alter v2_y dc = $&volts3}} {wrdata stage_ac2.txt axis0 axis1 axis2 axis3 i(vc2_0_stack) i(vc2_1_stack) i(vc2_2_stack) i(vc2_3_stack) i(vc2_0_y) i(vc2_1_y) i(vc2_2_y) i(vc2_3_y)} {echo "MELTPOINT 2 points $&rows"}}

# a capacitance session of the two stages of a made-up cell as ngspice would
# leave it; each current's imaginary part differs by node, copy and point
proc ac_session {name {edit {}}} {
    set saved [list $::melt::build $melt::stages::ac_fine_step $melt::stages::ac_coarse_step $melt::stages::node_margin]
    set ::melt::build [temporary ac-$name]
    set melt::stages::ac_fine_step 0.9
    set melt::stages::ac_coarse_step 0.9
    set melt::stages::node_margin 0.9
    set code [catch {
        set cell [melt::cells::describe melt_nand2_1]
        set topology [melt::stages::topology $cell]
        set job driver_melt_nand2_1_capacitance
        set folder [melt::ngspice::folder $job]
        file mkdir $folder
        set log [list "Total elapsed time (seconds) = 0.200"]
        set index 0
        foreach stage [dict get $topology stages] {
            set grids [lmap net [dict get $stage axes] { melt::stages::ac_grid $cell $stage $net 1.8 }]
            set points {{}}
            foreach grid $grids {
                set next {}
                foreach point $points {
                    foreach value $grid {
                        lappend next [concat $point [list $value]]
                    }
                }
                set points $next
            }
            set rows {}
            set row 0
            foreach point $points {
                set currents {}
                set node 0
                foreach net [melt::stages::node_axes $cell $stage] {
                    for {set copy 0} {$copy < [llength [dict get $stage axes]]} {incr copy} {
                        lappend currents 1e-9 [expr {-2e-15 * acos(-1) * 2e7 * (1 + $node + 0.1 * $copy + 0.01 * $row)}]
                    }
                    incr node
                }
                lappend rows [join [concat 1e7 $point $currents]]
                incr row
            }
            if {$index == 2} {
                set rows [apply [list {rows} $edit] $rows]
            }
            melt::write_text [file join $folder stage_ac$index.txt] [join $rows \n]\n
            lappend log "MELTBEGIN $index" "MELTPOINT $index points [llength $points]" \
                "Total elapsed time (seconds) = [format %.3f [expr {0.2 + $index + 1}]]"
            incr index
        }
        lappend log MELTEND
        melt::write_text [file join $folder ngspice.log] [join $log \n]\n
        melt::stages::ac_tables [dict create job $job vdd 1.8 cell melt_nand2_1 topology $topology]
    } result options]
    lassign $saved ::melt::build melt::stages::ac_fine_step melt::stages::ac_coarse_step melt::stages::node_margin
    return -options $options $result
}

test ac-tables-read {the table of node m through axis b is the imaginary part of the current at m in b's copy over -2 pi f} -body {
    set stack [lindex [ac_session read {set rows}] 2]
    set tables [dict get $stack tables]
    list [dict get $stack axes] [dict get $stack points] [lmap table $tables { lrange $table 0 1 }] \
        [lindex $tables 0 2 0] [lindex $tables 5 2 3] [lindex $tables 7 2 end]
} -result {{A B stack Y} 225 {{stack A} {stack B} {stack stack} {stack Y} {Y A} {Y B} {Y stack} {Y Y}} 2.000000e-15 4.260000e-15 9.080000e-15}

test ac-tables-short {a capacitance sweep cut short fails, naming the session and the stage} -body {
    ac_session short {lrange $rows 0 end-1}
} -returnCodes error -match glob -result {job driver_melt_nand2_1_capacitance, stage 2: */stage_ac2.txt holds 224 rows, not 225 (the sweep is cut short)}

test ac-tables-column {a row short of one current fails} -body {
    ac_session column {lset rows 4 [lrange [lindex $rows 4] 0 end-1]; set rows}
} -returnCodes error -match glob -result {job driver_melt_nand2_1_capacitance, stage 2: row 5 of */stage_ac2.txt is garbled, not 21 numbers: *}

test ac-tables-off-grid {rows of two points exchanged fail, naming the axis} -body {
    ac_session swapped {
        set a [lindex $rows 1]
        lset rows 1 [lindex $rows 2]
        lset rows 2 $a
        set rows
    }
} -returnCodes error -match glob -result {job driver_melt_nand2_1_capacitance, stage 2: row 2 of */stage_ac2.txt has Y at 0.9 V, not at 0 V}

# the check of a model against runs that meltcore integrated from it: a
# linear two-node model whose capacitances are tables

proc linear_stage {grids function} {
    set values {}
    foreach a [lindex $grids 0] {
        foreach b [lindex $grids 1] {
            lappend values [apply [list {a b} $function] $a $b]
        }
    }
    return $values
}

# the capacitances of Y grow with Y and those of n with n, and the table of
# Y through n is scaled by the given share
proc check_model {share} {
    set grid {-0.9 0 0.9 1.8 2.7}
    set pin {0 0.9 1.8}
    set grids [list $grid $grid]
    dict create model nodes pins A nodes {Y n} stages [list \
        [dict create axes {A n} grids [list $pin $grid] currents [dict create n [linear_stage [list $pin $grid] {expr {2e-4 * ($a - $b)}}]]] \
        [dict create axes {n Y} grids $grids currents [dict create \
            Y [linear_stage $grids {expr {1e-4 * ($a - $b)}}] n [linear_stage $grids {expr {-1e-4 * ($a - $b)}}]]]] \
        capacitance_stages [list [dict create axes {n Y} grids $grids tables [list \
            [list Y Y [linear_stage $grids {expr {2.5e-15 + 0.2e-15 * $b}}]] \
            [list Y n [linear_stage $grids [list expr "-0.5e-15 * $share"]]] \
            [list n n [linear_stage $grids {expr {1.8e-15 + 0.1e-15 * $a}}]] \
            [list n Y [linear_stage $grids {expr {-0.5e-15}}]]]] \
            [dict create axes {A n} grids [list $pin $grid] tables [list \
                [list n A [linear_stage [list $pin $grid] {expr {-0.3e-15}}]]]]]
}

proc check_runs {model} {
    set step 0.1e-12
    set times {}
    for {set k 0} {$k <= 6000} {incr k} {
        lappend times [expr {$k * $step}]
    }
    set load 5e-15
    set wave [lmap t $times { expr {$t < 100e-12 ? 0.0 : $t < 200e-12 ? 1.8 * ($t - 100e-12) / 100e-12 : 1.8} }]
    set network [dict create poles {} residues {} D {{{0 0} {0 0}} {{0 0} {0 0}}} \
        E [list [list [list $load 0] {0 0}] {{0 0} {1e-15 0}}]]
    set core [melt::stages::core_model $model]
    set side [dict merge $core [dict create waves [dict create A [lrepeat [llength $times] 0.0]]]]
    set found [meltcore::surrogate $network [list [dict merge $core [dict create waves [dict create A $wave]]] $side] \
        $times 0 [lindex $times end] 1]
    set voltages [dict get $found voltages]
    set columns [dict create pin:A $wave output [lmap v $voltages { lindex $v 0 }] node:n [lmap v $voltages { lindex $v 2 }]]
    list [dict create step $step load $load times $times cycles [list $columns]]
}

test check-own {a model checked against runs integrated from it balances each node within 1 %, and one table at twice its value does not} -body {
    melt::fit::core
    set runs [check_runs [check_model 1.0]]
    set own [dict get [melt::stages::check_fit [check_model 1.0] $runs [list [dict create index 0]] 1.8] residuals]
    set doubled [dict get [melt::stages::check_fit [check_model 2.0] $runs [list [dict create index 0]] 1.8] residuals]
    list [lmap {node value} $own { expr {$value < 0.01} }] [expr {[dict get $doubled Y] > 0.05}] [expr {[dict get $doubled n] < 0.01}]
} -result {{1 1} 1 1}

test check-few {a check of too few moving samples fails} -body {
    set saved $melt::stages::fit_least
    set melt::stages::fit_least 100000
    set code [catch {melt::stages::check_fit [check_model 1.0] [check_runs [check_model 1.0]] [list [dict create index 0]] 1.8} message]
    set melt::stages::fit_least $saved
    list $code [string match {* moving samples to check the model against, fewer than 100000} $message]
} -result {1 1}

test built-residuals {the built models of melt_nand2_1 and melt_ebufn_1 balance their outputs within 2 % of the conduction current in the fit runs} -body {
    lmap cell {melt_nand2_1 melt_ebufn_1} {
        set residuals [dict get [melt::driver::load_model $cell] fit residuals]
        expr {[lindex $residuals 1] < 0.02}
    }
} -result {1 1}

finish
