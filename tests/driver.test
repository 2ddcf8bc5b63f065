source [file join [file dirname [file normalize [info script]]] setup.tcl]

set levels [melt::cells::levels [melt::flow::header]]

# every corner differs, and the surface is not bilinear
proc surface {g o} {
    expr {1e-4 * (1 + 2 * $g + 3 * $o + 0.5 * $g * $o + 0.2 * $g * $g - 0.7 * $o * $o)}
}
set gates {0 0.6 1.2 1.8}
set outputs {0 0.9 1.8}
set table [lmap g $gates { lmap o $outputs { surface $g $o } }]
set demo [dict create cell demo vdd 1.8 cycles [list [dict create name {A rise} gate A \
    vg $gates vout $outputs current $table]]]

proc by_corners {g o g0 g1 o0 o1} {
    set u [expr {($g - $g0) / ($g1 - $g0)}]
    set v [expr {($o - $o0) / ($o1 - $o0)}]
    expr {(1 - $u) * (1 - $v) * [surface $g0 $o0] + (1 - $u) * $v * [surface $g0 $o1]
          + $u * (1 - $v) * [surface $g1 $o0] + $u * $v * [surface $g1 $o1]}
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b), 1e-9) ? 1 : "$a against $b"}
}

# bilinear current
test current-grid {a grid point returns its own value} -body {
    near [melt::driver::current $demo {A rise} 1.2 0.9] [surface 1.2 0.9]
} -result 1

test current-off-grid {off the grid in both axes, first interval} -body {
    near [melt::driver::current $demo {A rise} 0.25 0.3] [by_corners 0.25 0.3 0 0.6 0 0.9]
} -result 1

test current-last-interval {in the last interval of both axes} -body {
    near [melt::driver::current $demo {A rise} 1.5 1.4] [by_corners 1.5 1.4 1.2 1.8 0.9 1.8]
} -result 1

test current-corners-differ {the corners of the last cell all differ, so a swapped axis shows} -body {
    set corners [list [surface 1.2 0.9] [surface 1.2 1.8] [surface 1.8 0.9] [surface 1.8 1.8]]
    list [llength [lsort -unique -real $corners]] \
        [expr {[melt::driver::current $demo {A rise} 1.5 1.4] != [by_corners 1.4 1.5 1.2 1.8 0.9 1.8]}]
} -result {4 1}

test current-reach-inside {a point just inside 1 mV past either end takes the end value} -body {
    list [near [melt::driver::current $demo {A rise} 1.8009 0.9] [surface 1.8 0.9]] \
        [near [melt::driver::current $demo {A rise} 0.6 -0.0009] [surface 0.6 0]]
} -result {1 1}

test current-reach-gate {a gate voltage just past 1 mV beyond the grid fails} -body {
    melt::driver::current $demo {A rise} 1.8011 0.9
} -returnCodes error -result {cycle 'A rise': the gate voltage 1.8011 V lies outside 0 .. 1.8 V by more than 1 mV}

test current-reach-output {an output voltage just past 1 mV below the grid fails} -body {
    melt::driver::current $demo {A rise} 0.6 -0.0011
} -returnCodes error -result {cycle 'A rise': the output voltage -0.0011 V lies outside 0 .. 1.8 V by more than 1 mV}

test current-not-number {a voltage that is no number fails} -body {
    melt::driver::current $demo {A rise} nan 0.9
} -returnCodes error -result {cycle 'A rise': the gate voltage 'nan' is not a number}

test current-no-cycle {a cycle the model lacks fails} -body {
    melt::driver::current $demo {B rise} 0.6 0.9
} -returnCodes error -result {the driver model of demo has no cycle 'B rise', only 'A rise'}

# the largest and the crossings
test peak-order {the largest magnitude is found in either order, a sinking one too} -body {
    list [melt::driver::peak {{1e-4 -3e-4} {2e-4 0}}] [melt::driver::peak {{2e-4 0} {1e-4 -3e-4}}] \
        [melt::driver::peak {{3e-4 -2e-4}}] [melt::driver::peak {{-2e-4 3e-4}}]
} -result {-3e-4 -3e-4 3e-4 3e-4}

test peak-equal {of equal magnitudes the first is kept} -body {
    list [melt::driver::peak {{-3e-4 3e-4}}] [melt::driver::peak {{3e-4 -3e-4}}]
} -result {-3e-4 3e-4}

test crossing-both {rising and falling crossings are found between samples} -body {
    list [format %.3f [melt::driver::crossing {0 1 2 3} {0 0.5 1.5 1.8} 0.9 rise]] \
        [format %.3f [melt::driver::crossing {0 1 2 3} {1.8 1.5 0.5 0} 0.9 fall]]
} -result {1.400 1.600}

test crossing-none {a wave that never crosses fails} -body {
    melt::driver::crossing {0 1 2 3} {0 0.5 0.8 0.85} 0.9 rise
} -returnCodes error -result {no rise through 0.9 V}

# the output node's capacitance must be positive within the rails, and
# only there
proc tabled {name rows} {
    set grid {-0.9 0 0.9 1.8 2.7}
    dict create name $name vg $grid vout $grid c_node $rows c_gate [lrepeat 5 [lrepeat 5 1e-16]] \
        fit_residual 0.01 current [lrepeat 5 {1e-4 0.0 -1e-4 -2e-4 -3e-4}]
}

# 1 fF everywhere but for one entry, given as {row column value}
proc one_entry {row column value} {
    set rows [lrepeat 5 [lrepeat 5 1e-15]]
    lset rows $row $column $value
    tabled {A rise} $rows
}

test refusal-limit {a c_node just above zero within the rails passes, at zero and just below it fails} -body {
    list [melt::driver::refusal [one_entry 2 3 1e-22] 1.8] [melt::driver::refusal [one_entry 2 3 0.0] 1.8] \
        [melt::driver::refusal [one_entry 2 3 -1e-22] 1.8]
} -result {{} {c_node is 0 F at a point within the rails, not positive} {c_node is -1e-22 F at a point within the rails, not positive}}

test refusal-outside {a negative c_node past either rail, on either axis, does not refuse the model} -body {
    list [melt::driver::refusal [one_entry 0 2 -1e-15] 1.8] [melt::driver::refusal [one_entry 4 2 -1e-15] 1.8] \
        [melt::driver::refusal [one_entry 2 0 -1e-15] 1.8] [melt::driver::refusal [one_entry 2 4 -1e-15] 1.8]
} -result {{} {} {} {}}

test refusal-corners {the rail corners themselves lie within the rails} -body {
    list [melt::driver::refusal [one_entry 1 1 -1e-15] 1.8] [melt::driver::refusal [one_entry 3 3 -1e-15] 1.8]
} -result {{c_node is -1e-15 F at a point within the rails, not positive} {c_node is -1e-15 F at a point within the rails, not positive}}

test within-rails-orders {the least and largest within the rails are found wherever they lie} -body {
    set rising [tabled {A rise} [lmap g {0 1 2 3 4} { lmap o {0 1 2 3 4} { expr {(1 + $g * 5 + $o) * 1e-16} } }]]
    set falling [tabled {A rise} [lmap g {0 1 2 3 4} { lmap o {0 1 2 3 4} { expr {(25 - $g * 5 - $o) * 1e-16} } }]]
    lmap table [list $rising $falling] { lmap value [melt::driver::within_rails $table c_node 1.8] { format %.3g $value } }
} -result {{7e-16 1.9e-15} {7e-16 1.9e-15}}

test check-cycles {a cell is refused for a cycle whose c_node is not positive within the rails} -body {
    set good [one_entry 2 2 5e-16]
    set bad [dict replace [one_entry 2 2 -5e-16] name {B rise}]
    list [melt::driver::check_cycles demo [list $good] 1.8] \
        [catch {melt::driver::check_cycles demo [list $good $bad] 1.8} message] $message
} -result {{} 1 {cell demo: the model is refused, because 1 of 2 cycles have capacitances that the model refuses:
    cycle 'B rise': c_node is -5e-16 F at a point within the rails, not positive, with residual 0.01 and a peak current of -0.0003 A}}

# the check of a model on waveforms made from the model itself; the pull-up
# and pull-down conductances go with the square of the gate drive
proc drive {g o} {
    set up [expr {min(max((1.8 - $g) / 1.8, 0.0), 1.0)}]
    set down [expr {min(max($g / 1.8, 0.0), 1.0)}]
    expr {1e-4 * ($up * $up * (1.8 - $o) - $down * $down * $o)}
}
set made_gates {}
for {set index -3} {$index <= 9} {incr index} {
    lappend made_gates [format %.6g [expr {$index * 0.3}]]
}
set made_outputs {-0.9 0 0.9 1.8 2.7}

# c_gate grows with the gate and c_node with the output, so that a table
# read across its axes shows
proc made_model {scale_gate scale_node} {
    set gates $::made_gates
    set outputs $::made_outputs
    dict create name {A rise} vg $gates vout $outputs \
        current [lmap g $gates { lmap o $outputs { drive $g $o } }] \
        c_gate [lmap g $gates { lmap o $outputs { expr {$scale_gate * (0.3e-15 + 0.1e-15 * $g / 1.8)} } }] \
        c_node [lmap g $gates { lmap o $outputs { expr {$scale_node * (0.8e-15 + 0.4e-15 * $o / 1.8)} } }]
}
set made [made_model 1.0 1.0]
set made_plan [dict create name {A rise} kind drive first fall second rise edge rise index 0]

proc ramp_at {t start half ramp} {
    if {$t < $start} { return 0.0 }
    if {$t < $start + $ramp} { return [expr {1.8 * ($t - $start) / $ramp}] }
    if {$t < $start + $half} { return 1.8 }
    if {$t < $start + $half + $ramp} { return [expr {1.8 * (1 - ($t - $start - $half) / $ramp)}] }
    return 0.0
}

proc slope_at {t start half ramp} {
    if {$t >= $start && $t < $start + $ramp} { return [expr {1.8 / $ramp}] }
    if {$t >= $start + $half && $t < $start + $half + $ramp} { return [expr {-1.8 / $ramp}] }
    return 0.0
}

# (C_L + c_node) dv_out/dt = I + c_gate dv_g/dt by the midpoint rule in
# five parts of the fit step
proc made_run {model load half} {
    set start $melt::driver::start
    set ramp [expr {100e-12 / 0.6}]
    set step $melt::driver::fit_step
    set parts 5
    set inner [expr {$step / $parts}]
    set output 1.8
    set times {}
    set gates {}
    set outputs {}
    set count [expr {int(round(($start + 2 * $half) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend gates [ramp_at $t $start $half $ramp]
        lappend outputs $output
        for {set part 0} {$part < $parts} {incr part} {
            set t0 [expr {$t + $part * $inner}]
            set middle [expr {$t0 + $inner / 2.0}]
            set slope [slope_at $middle $start $half $ramp]
            set half_output $output
            foreach at [list $t0 $middle] {
                set gate [ramp_at $at $start $half $ramp]
                set rate [expr {([melt::driver::evaluate $model $gate $half_output]
                    + [melt::driver::evaluate $model $gate $half_output c_gate] * $slope)
                    / ($load + [melt::driver::evaluate $model $gate $half_output c_node])}]
                if {$at == $t0} {
                    set half_output [expr {$output + $rate * $inner / 2.0}]
                }
            }
            set output [expr {$output + $rate * $inner}]
        }
    }
    dict create load $load step $step half $half times $times cycles [list [dict create gate $gates output $outputs]]
}

set made_runs [list [made_run $made 2e-15 1.5e-9] [made_run $made 20e-15 1.5e-9]]

test check-own {the model checked against runs made from it leaves under 0.1 % of the load current} -body {
    set found [melt::driver::check_fit $made $made_plan $made_runs 1.8]
    list [expr {[dict get $found fit_residual] < 0.001}] [expr {[dict get $found fit_excluded] > 0}] \
        [expr {[dict get $found fit_points] > 1000}]
} -result {1 1 1}

test check-scaled {a c_gate or c_node of twice its value leaves over 1 % of the load current} -body {
    list [expr {[dict get [melt::driver::check_fit [made_model 2.0 1.0] $made_plan $made_runs 1.8] fit_residual] > 0.01}] \
        [expr {[dict get [melt::driver::check_fit [made_model 1.0 2.0] $made_plan $made_runs 1.8] fit_residual] > 0.01}]
} -result {1 1}

test check-axes {c_node read along the gate in place of the output leaves over 1 % of the load current} -body {
    set swapped [made_model 1.0 1.0]
    dict set swapped c_node [lmap g $made_gates { lmap o $made_outputs { expr {0.8e-15 + 0.4e-15 * $g / 1.8} } }]
    expr {[dict get [melt::driver::check_fit $swapped $made_plan $made_runs 1.8] fit_residual] > 0.01}
} -result 1

test check-unsettled {an output that has not settled at the end of a half fails} -body {
    melt::driver::check_fit $made $made_plan [list [made_run $made 20e-15 0.3e-9]] 1.8
} -returnCodes error -match glob -result {cycle 'A rise' at 2e-14 F, the output at the end of its first half is at * V, not within 1 % of the 0.0 V rail}

test check-few {a check of too few samples fails} -body {
    set saved $melt::driver::fit_least
    set melt::driver::fit_least 100000
    catch {melt::driver::check_fit $made $made_plan $made_runs 1.8} message
    set melt::driver::fit_least $saved
    set message
} -match glob -result {cycle 'A rise': * samples to check the model against, fewer than 100000}

# the capacitance sweep read back, on a grid of five points a side
proc ac_session {name rows {points 25}} {
    set saved [list $::melt::build $melt::driver::grid_step $melt::driver::margin]
    set ::melt::build [temporary driver_ac_$name]
    set melt::driver::grid_step 0.9
    set melt::driver::margin 0.9
    set folder [melt::ngspice::folder test_ac]
    file mkdir $folder
    melt::write_text [file join $folder ngspice.log] "MELTBEGIN 0\nMELTPOINT 0 points $points\nMELTEND\n"
    if {$rows ne "absent"} {
        melt::write_text [file join $folder capacitance.txt] [join $rows \n]\n
    }
    set session [dict create job test_ac vdd 1.8 configurations {first second}]
    set code [catch {melt::driver::ac_tables $session} result]
    lassign $saved ::melt::build melt::driver::grid_step melt::driver::margin
    if {$code} {
        return -code error $result
    }
    return $result
}

# c_gate and c_node of the two configurations differ at every point
proc ac_rows {} {
    set grid {-0.9 0 0.9 1.8 2.7}
    set rows {}
    foreach g {0 1 2 3 4} {
        foreach o {0 1 2 3 4} {
            lappend rows [format "1e7 %s %s %d.1e-16 %d.2e-16 %d.3e-16 %d.4e-16" [lindex $grid $g] [lindex $grid $o] \
                [expr {10 * $g + $o}] [expr {10 * $g + $o}] [expr {10 * $g + $o}] [expr {10 * $g + $o}]]
        }
    }
    return $rows
}

test ac-tables-read {each configuration takes its own columns, rows by gate and columns by output} -body {
    set tables [ac_session read [ac_rows]]
    lassign [dict get $tables first] by_gate by_node
    lassign [dict get $tables second] second_gate second_node
    list [lindex $by_gate 1 3] [lindex $by_node 1 3] [lindex $second_gate 3 1] [lindex $second_node 4 4] \
        [llength $by_gate] [llength [lindex $by_node 0]]
} -result {1.310000e-15 1.320000e-15 3.130000e-15 4.440000e-15 5 5}

test ac-tables-off-grid {a row at another grid point fails, naming it} -body {
    set rows [ac_rows]
    lset rows 7 [string map {{ 0.9 } { 0.95 }} [lindex $rows 7]]
    ac_session off_grid $rows
} -returnCodes error -match glob -result {*capacitance.txt: row 8 is at gate 0 V and output 0.95 V, not at 0 V and 0.9 V}

test ac-tables-swapped {rows of gate and output exchanged fail} -body {
    set rows [ac_rows]
    set swapped [lmap row $rows { lassign $row f g o a b c d; list $f $o $g $a $b $c $d }]
    ac_session swapped $swapped
} -returnCodes error -match glob -result {*capacitance.txt: row 2 is at gate 0 V and output -0.9 V, not at -0.9 V and 0 V}

test ac-tables-fields {a row short of a field fails} -body {
    set rows [ac_rows]
    lset rows 3 [lrange [lindex $rows 3] 0 end-1]
    ac_session fields $rows
} -returnCodes error -match glob -result {*capacitance.txt: row 4 has 6 fields, not 7}

test ac-tables-value {a value that is no number fails} -body {
    set rows [ac_rows]
    lset rows 5 [lreplace [lindex $rows 5] 4 4 nan]
    ac_session value $rows
} -returnCodes error -match glob -result {*capacitance.txt: row 6 holds 'nan'}

test ac-tables-short {a sweep cut short fails, by its count and by its rows} -body {
    list [catch {ac_session count [ac_rows] 24} one] [string match {job test_ac: the sweep has 24 points, not 5 by 5*} $one] \
        [catch {ac_session rows [lrange [ac_rows] 0 end-1]} two] [string match {*capacitance.txt: 24 rows, not 5 by 5} $two]
} -result {1 1 1 1}

test ac-tables-missing {a sweep that wrote no file fails} -body {
    ac_session missing absent
} -returnCodes error -match glob -result {*capacitance.txt cannot be read*}

# the file
proc variant {name map} {
    set path [file join [temporary driver_$name] demo.dict]
    melt::write_text $path [string map $map [melt::read_text [file join $::cases driver_small.dict]]]
    return $path
}

test file-small {a small driver file reads, and its current and capacitances at a grid point are its own, past the rails too} -body {
    set model [melt::driver::read_model [file join $cases driver_small.dict]]
    set cycle [melt::driver::cycle $model {A rise}]
    list [dict get $model cell] [melt::driver::current $model {A rise} 0.9 1.8] \
        [melt::driver::current $model {A rise} -0.9 2.7] [melt::driver::evaluate $cycle 1.8 0 c_gate] \
        [melt::driver::evaluate $cycle 0 1.8 c_node]
} -result {demo -3e-5 -4e-5 2.7e-16 8.4e-16}

test file-round-trip {a model written as text reads back with its tables} -body {
    set small [melt::driver::read_model [file join $cases driver_small.dict]]
    dict set small cycles [list [lindex [dict get $small cycles] 0] \
        [dict merge [lindex [dict get $small cycles] 0] [dict create name {A fall} gate B]]]
    dict set small conventions {test case}
    set path [file join [temporary driver_round] demo.dict]
    melt::write_text $path [melt::driver::text $small]
    set read [melt::driver::read_model $path]
    list [expr {$read eq [melt::driver::read_model $path]}] [melt::driver::current $read {A fall} 0.9 1.8] \
        [dict get [lindex [dict get $read cycles] 1] gate] \
        [expr {[dict get [lindex [dict get $read cycles] 1] c_node] eq [dict get [lindex [dict get $small cycles] 0] c_node]}]
} -result {1 -3e-5 B 1}

test file-missing {a missing driver file fails} -body {
    melt::driver::read_model [file join $cases driver_absent.dict]
} -returnCodes error -match glob -result {driver file */tests/cases/driver_absent.dict cannot be read}

test file-garbled {a cut-off driver file fails} -body {
    melt::driver::read_model [file join $cases driver_garbled.dict]
} -returnCodes error -match glob -result {*/tests/cases/driver_garbled.dict: garbled driver file, not a Tcl dict}

test file-short-row {a row of current short of the output grid fails} -body {
    melt::driver::read_model [variant short {{-3.0e-5 -8.0e-5} -3.0e-5}]
} -returnCodes error -match glob -result {*, cycle 'A rise': a row of current has 4 values for 5 output voltages}

test file-rows {a table short of the gate grid fails} -body {
    melt::driver::read_model [variant rows {{{4.0e-5 -2.0e-5 -1.2e-4 -2.3e-4 -3.0e-4}} {}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': current has 4 rows for 5 gate voltages}

test file-value {a current that is no number fails} -body {
    melt::driver::read_model [variant value {-1.0e-5 nan}]
} -returnCodes error -match glob -result {*, cycle 'A rise': current holds 'nan'}

test file-negative-outside {a negative c_node past the rails reads} -body {
    set model [melt::driver::read_model [file join $cases driver_small.dict]]
    lindex [dict get [lindex [dict get $model cycles] 0] c_node] 0 4
} -result -9.5e-16

test file-negative-inside {a c_node just below zero within the rails fails} -body {
    melt::driver::read_model [variant inside {{8.3e-16} {-1.0e-20}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': c_node is -1e-20 F at a point within the rails, not positive}

test file-capacitance-value {a capacitance that is no number fails} -body {
    melt::driver::read_model [variant capacitance {{2.2e-16} {2.2e-16fF}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': c_gate holds '2.2e-16fF'}

test file-capacitance-row {a row of c_node short of the output grid fails} -body {
    melt::driver::read_model [variant capacitance_row {{7.1e-16 7.2e-16} {7.2e-16}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': a row of c_node has 4 values for 5 output voltages}

test file-no-key {a cycle without its c_gate table, as written by the models of constant capacitances, fails} -body {
    set text [melt::read_text [file join $cases driver_small.dict]]
    set start [string first "        c_gate \{" $text]
    set end [string first "        c_node \{" $text]
    set path [file join [temporary driver_key] demo.dict]
    melt::write_text $path [string replace $text $start [expr {$end - 1}] "        c_out 5.0e-16\n"]
    melt::driver::read_model $path
} -returnCodes error -match glob -result {*, cycle 'A rise': no c_gate}

test file-grid-end {a grid that stops at the supply, as written before the margin, fails} -body {
    melt::driver::read_model [variant grid {{vout {-0.9 0 0.9 1.8 2.7}} {vout {-0.9 0 0.9 1.8}}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': vout runs from -0.9 to 1.8 V, not from -0.9 to 2.7 V}

test file-grid-start {a grid that starts at ground, as written before the margin, fails} -body {
    melt::driver::read_model [variant grid_start {{vg {-0.9 0 0.9 1.8 2.7}} {vg {0 0.9 1.8 2.7}}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': vg runs from 0 to 2.7 V, not from -0.9 to 2.7 V}

# the ends of the grid are taken within the reach of 1 mV
proc grid_ends {low high} {
    set path [variant ends [list {vout {-0.9 0 0.9 1.8 2.7}} [list vout [list $low 0 0.9 1.8 $high]]]]
    if {[catch {melt::driver::read_model $path} message]} {
        return [lindex [split $message :] end]
    }
    return reads
}

test file-grid-reach {the grid ends just inside 1 mV of -0.9 V and 2.7 V read, just outside they fail} -body {
    list [grid_ends -0.9009 2.7] [grid_ends -0.8991 2.7] [grid_ends -0.9 2.7009] [grid_ends -0.9 2.6991] \
        [grid_ends -0.9011 2.7] [grid_ends -0.8989 2.7] [grid_ends -0.9 2.7011] [grid_ends -0.9 2.6989]
} -result {reads reads reads reads { vout runs from -0.9011 to 2.7 V, not from -0.9 to 2.7 V} { vout runs from -0.8989 to 2.7 V, not from -0.9 to 2.7 V} { vout runs from -0.9 to 2.7011 V, not from -0.9 to 2.7 V} { vout runs from -0.9 to 2.6989 V, not from -0.9 to 2.7 V}}

test file-not-built {a cell whose model was never built fails with the command to build it} -body {
    set saved $::melt::build
    set ::melt::build [temporary driver_build]
    catch {melt::driver::load_model melt_inv_1} message
    set ::melt::build $saved
    set message
} -match glob -result {cell melt_inv_1 has no driver model (*/drivers/melt_inv_1.dict is missing); run melt drivers melt_inv_1}

# the gates of the cells
proc gates {name} {
    lmap plan [melt::driver::plans [melt::cells::describe $name]] {
        list [dict get $plan name] [dict get $plan gate] [dict get $plan tied] [dict get $plan held]
    }
}

test plans-inverter {an inverter takes its switching pin as the gate} -body {
    gates melt_inv_4
} -result {{{A rise} A A {}}}

test plans-nodes {a cell whose model carries its internal nodes has no gate to plan, and the others do} -body {
    list [melt::driver::kind_of melt_nand2_1] [melt::driver::kind_of melt_ebufn_1] [melt::driver::kind_of melt_buf_1] \
        [melt::driver::kind_of melt_inv_1] [catch {gates melt_buf_1} message] $message
} -result {nodes nodes nodes gate 1 {cell melt_buf_1: the driver model carries internal nodes and takes no gate}}

# the sweep grid runs past each rail by the margin
test grid-span {the grid of a 1.8 V supply runs from -0.9 to 2.7 V in 0.05 V steps, through both rails} -body {
    set span [melt::driver::grid 1.8]
    list [llength $span] [lindex $span 0] [lindex $span end] [lsearch -exact $span 0] [lsearch -exact $span 1.8] \
        [lindex $span 1]
} -result {73 -0.9 2.7 18 54 -0.85}

test grid-uneven {a supply that is not a whole number of steps fails} -body {
    melt::driver::grid 1.82
} -returnCodes error -result {the supply of 1.82 V or the margin of 0.9 V is not a whole number of 0.05 V steps}

test grid-margin {a margin that is not a whole number of steps fails} -body {
    set saved $melt::driver::margin
    set melt::driver::margin 0.93
    catch {melt::driver::grid 1.8} message
    set melt::driver::margin $saved
    set message
} -result {the supply of 1.8 V or the margin of 0.93 V is not a whole number of 0.05 V steps}

# hand checks of melt_inv_1 against a deck of its own
set deck [melt::deck::fill [melt::read_text [file join $cases driver_inv1.sp]] [dict create \
    MODELS [melt::ngspice::models] NETLIST [melt::cells::netlist_path melt_inv_1]]]
set inverter [melt::cells::describe melt_inv_1]
set plans [melt::driver::plans $inverter]
set sessions [melt::driver::sessions_of $inverter $plans $levels]
set ramps [melt::deck::fill [melt::read_text [file join $cases driver_ramps.sp]] [dict create \
    MODELS [melt::ngspice::models] NETLIST [melt::cells::netlist_path melt_inv_1]]]
set jobs [dict create test_driver_inv1 $deck test_driver_ramps $ramps]
dict for {role session} $sessions {
    dict set jobs [dict get $session job] [dict get $session deck]
}
melt::ngspice::run $jobs
set hand [dict get [melt::ngspice::results test_driver_inv1 1 {pull_up fall rise}] 0]
lassign [melt::driver::dc_tables [dict get $sessions dc]] grid tables
set capacitances [melt::driver::ac_tables [dict get $sessions capacitance]]
lassign [dict get $capacitances [melt::driver::configuration [lindex $plans 0]]] by_gate by_node
set cycle [dict create name {A rise} gate A vg $grid vout $grid current [lindex $tables 0] \
    c_gate $by_gate c_node $by_node]
set model [dict create cell melt_inv_1 vdd 1.8 cycles [list $cycle]]
set found [melt::driver::check_fit $cycle [dict merge [lindex $plans 0] {index 0}] \
    [melt::driver::read_runs [dict get $sessions fit]] 1.8]

# signed, so that a current of the wrong sign never agrees
proc agrees {value reference share} {
    expr {abs($value - $reference) <= $share * abs($reference)}
}

test hand-pull-up {the sweep gives the pull-up current of the .op run at 0 V in and 0.9 V out within 1 %} -body {
    set value [melt::driver::current $model {A rise} 0 0.9]
    list [expr {[dict get $hand pull_up] > 0}] [agrees $value [dict get $hand pull_up] 0.01]
} -result {1 1}

test hand-sign {the same current of the other sign does not agree} -body {
    agrees [expr {-[melt::driver::current $model {A rise} 0 0.9]}] [dict get $hand pull_up] 0.01
} -result 0

# forward Euler of (C_L + c_node) dv_out/dt = I + c_gate dv_g/dt over a
# straight input ramp; the table covers the Miller kick past the rail
proc model_delay {model edge load} {
    set vdd 1.8
    set ramp [expr {100e-12 / 0.6}]
    set step 0.05e-12
    set slope [expr {($edge eq "rise" ? $vdd : -$vdd) / $ramp}]
    set initial [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set output [expr {$vdd - $initial}]
    set cycle [melt::driver::cycle $model {A rise}]
    for {set index 0} {$index < 100000} {incr index} {
        set t [expr {$index * $step}]
        set seen [expr {min(max($t, 0.0), $ramp)}]
        set moving [expr {$t < $ramp ? $slope : 0.0}]
        set gate [expr {$initial + $slope * $seen}]
        set current [melt::driver::evaluate $cycle $gate $output]
        set rate [expr {($current + [melt::driver::evaluate $cycle $gate $output c_gate] * $moving)
            / ($load + [melt::driver::evaluate $cycle $gate $output c_node])}]
        set next [expr {$output + $rate * $step}]
        if {($output - 0.9) * ($next - 0.9) <= 0 && $next != $output} {
            return [expr {$t + (0.9 - $output) / ($next - $output) * $step - $ramp / 2.0}]
        }
        set output $next
    }
    error "the model output never crosses 0.9 V"
}

test hand-delay {the DC and capacitance tables give the 50 % delays of the transistors into 5 fF within 2 %} -body {
    set results {}
    foreach edge {rise fall} measured {fall rise} {
        set delay [model_delay $model $edge 5e-15]
        lappend results [expr {abs($delay / [dict get $hand $measured] - 1) < 0.02 ? "agrees" :
            "model [format %.4g $delay] s against [format %.4g [dict get $hand $measured]] s"}]
    }
    set results
} -result {agrees agrees}

test hand-residual {the model of melt_inv_1 leaves less than 1 % of C_L dv_out/dt in its two transients} -body {
    expr {[dict get $found fit_residual] < 0.01}
} -result 1

# the capacitances at one point against a second simulation: the gate or
# the output ramped up and then down through the point at 18 V/ns, the
# other held; the two currents at the point differ by twice the
# capacitance times the rate, and their DC part cancels
test hand-capacitance {c_gate and c_node of melt_inv_1 at 0 V in and 0.9 V out against up and down ramps within 2 %} -body {
    set ramps [dict get [melt::ngspice::results test_driver_ramps 1 {node_up node_down gate_up gate_down}] 0]
    set rate 18e9
    set by_node [expr {-([dict get $ramps node_up] - [dict get $ramps node_down]) / (2 * $rate)}]
    set by_gate [expr {([dict get $ramps gate_up] - [dict get $ramps gate_down]) / (2 * $rate)}]
    list [agrees [melt::driver::evaluate $cycle 0 0.9 c_node] $by_node 0.02] \
        [agrees [melt::driver::evaluate $cycle 0 0.9 c_gate] $by_gate 0.02] \
        [expr {$by_node > 0 && $by_gate > 0}]
} -result {1 1 1}

test hand-capacitance-sense {c_gate in place of c_node does not agree} -body {
    set ramps [dict get [melt::ngspice::results test_driver_ramps 1 {node_up node_down gate_up gate_down}] 0]
    agrees [melt::driver::evaluate $cycle 0 0.9 c_gate] \
        [expr {-([dict get $ramps node_up] - [dict get $ramps node_down]) / (2 * 18e9)}] 0.02
} -result 0

test hand-grid {the sweep of melt_inv_1 runs gate and output from -0.9 to 2.7 V} -body {
    list [llength $grid] [lindex $grid 0] [lindex $grid end] \
        [regexp -line {^dc VOUT -0\.9 2\.7 0\.05 VG -0\.9 2\.7 0\.05$} [dict get $sessions dc deck]]
} -result {73 -0.9 2.7 1}

test hand-past-rail {at an output kicked to -0.62 V the pull-up of melt_inv_1 sources more than at ground} -body {
    set kicked [melt::driver::current $model {A rise} 0 -0.62]
    set ground [melt::driver::current $model {A rise} 0 0]
    list [expr {$ground > 0}] [expr {$kicked > $ground}]
} -result {1 1}

test inv1-accepted {the driver model of melt_inv_1 is accepted, and its file reads back with its capacitance tables} -body {
    set cycles [melt::driver::model $inverter $plans $sessions $levels]
    set written [dict create cell melt_inv_1 vdd 1.8 generator {test case} conventions [melt::driver::conventions] \
        cycles $cycles]
    set path [file join [temporary driver_inv1] melt_inv_1.dict]
    melt::write_text $path [melt::driver::text $written]
    set read [lindex [dict get [melt::driver::read_model $path] cycles] 0]
    list [llength $cycles] [expr {[concat {*}[dict get $read c_node]] eq [concat {*}[dict get [lindex $cycles 0] c_node]]}] \
        [llength [dict get $read vg]]
} -result {1 1 73}

finish
