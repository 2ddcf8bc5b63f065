source [file join [file dirname [file normalize [info script]]] setup.tcl]

set levels [melt::cells::levels [melt::flow::header]]

# every corner differs, and the surface is not bilinear
proc surface {g o} {
    expr {1e-4 * (1 + 2 * $g + 3 * $o + 0.5 * $g * $o + 0.2 * $g * $g - 0.7 * $o * $o)}
}
set gates {0 0.6 1.2 1.8}
set outputs {0 0.9 1.8}
set table [lmap g $gates { lmap o $outputs { surface $g $o } }]
set demo [dict create cell demo vdd 1.8 cycles [list [dict create name {A rise} gate A gate_kind pin \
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

# gate waves: each slew has its own shape, rising and falling
proc wave {slew edge first second} {
    set volts [list 0.0 $first $second 1.8]
    if {$edge eq "fall"} {
        set volts [lmap v $volts { expr {1.8 - $v} }]
    }
    dict create slew $slew edge $edge times {-20e-12 0 20e-12 60e-12} volts $volts
}
set shapes {1e-11 {1.2 1.7} 1e-10 {0.9 1.5} 1e-9 {0.3 0.8}}
set waves {}
dict for {slew pair} $shapes {
    lappend waves [wave $slew rise {*}$pair] [wave $slew fall {*}$pair]
}
set staged [dict create cell stage vdd 1.8 cycles [list \
    [dict create name {A rise} gate inner gate_kind node waves $waves] \
    [dict create name {B rise} gate B gate_kind pin]]]

# the recorded wave at 10 ps and a time between its samples
proc recorded {slew t} {
    lassign [dict get $::shapes $slew] first second
    if {$t <= 0} {
        return [expr {$first * ($t + 20e-12) / 20e-12}]
    }
    return [expr {$first + ($second - $first) * $t / 20e-12}]
}

test wave-recorded {a recorded slew returns its wave between the samples} -body {
    near [lindex [melt::driver::gate_wave $staged {A rise} rise 1e-10 {10e-12}] 0] [recorded 1e-10 10e-12]
} -result 1

test wave-first-interval {a slew in the first interval mixes the two nearest waves linearly in log slew} -body {
    set share [expr {log(3.0) / log(10.0)}]
    set expected [expr {(1 - $share) * [recorded 1e-11 -5e-12] + $share * [recorded 1e-10 -5e-12]}]
    near [lindex [melt::driver::gate_wave $staged {A rise} rise 3e-11 {-5e-12}] 0] $expected
} -result 1

test wave-last-interval {a slew in the last interval mixes the last two waves} -body {
    set share [expr {log(5.0) / log(10.0)}]
    set expected [expr {1.8 - ((1 - $share) * [recorded 1e-10 13e-12] + $share * [recorded 1e-9 13e-12])}]
    near [lindex [melt::driver::gate_wave $staged {A rise} fall 5e-10 {13e-12}] 0] $expected
} -result 1

test wave-ends {the wave holds its first and last values outside its samples} -body {
    melt::driver::gate_wave $staged {A rise} rise 1e-10 {-1e-9 1e-9}
} -result {0.0 1.8}

test wave-slew-above {a slew just past the largest recorded one fails} -body {
    melt::driver::gate_wave $staged {A rise} rise 1.01e-9 {0}
} -returnCodes error -result {the slew 1.01e-09 s lies outside the recorded slews 1e-11 .. 1e-09 s of cycle 'A rise'}

test wave-slew-below {a slew just below the smallest recorded one fails} -body {
    melt::driver::gate_wave $staged {A rise} rise 0.99e-11 {0}
} -returnCodes error -result {the slew 9.9e-12 s lies outside the recorded slews 1e-11 .. 1e-09 s of cycle 'A rise'}

test wave-largest {the largest recorded slew is inside} -body {
    near [lindex [melt::driver::gate_wave $staged {A rise} rise 1e-9 {10e-12}] 0] [recorded 1e-9 10e-12]
} -result 1

test wave-pin {a cycle driven from a pin has no gate wave} -body {
    melt::driver::gate_wave $staged {B rise} rise 1e-10 {0}
} -returnCodes error -result {cycle 'B rise' of stage is driven from the pin B, which has no gate wave}

test wave-no-edge {an edge without waves fails} -body {
    set one [dict create cell stage vdd 1.8 cycles [list [dict create name {A rise} gate inner gate_kind node \
        waves [list [wave 1e-10 rise 0.9 1.5]]]]]
    melt::driver::gate_wave $one {A rise} fall 1e-10 {0}
} -returnCodes error -result {cycle 'A rise' of stage has no fall wave}

# choices of the largest and the later
test peak-order {the largest magnitude is found in either order, a sinking one too} -body {
    list [melt::driver::peak {{1e-4 -3e-4} {2e-4 0}}] [melt::driver::peak {{2e-4 0} {1e-4 -3e-4}}] \
        [melt::driver::peak {{3e-4 -2e-4}}] [melt::driver::peak {{-2e-4 3e-4}}]
} -result {-3e-4 -3e-4 3e-4 3e-4}

test peak-equal {of equal magnitudes the first is kept} -body {
    list [melt::driver::peak {{-3e-4 3e-4}}] [melt::driver::peak {{3e-4 -3e-4}}]
} -result {-3e-4 3e-4}

test lead-later {a gate after its partner gives the lead} -body {
    format %.3g [melt::driver::lead 2e-10 1.5e-10]
} -result 5e-11

test lead-earlier {a gate before its partner fails} -body {
    melt::driver::lead 1.5e-10 2e-10
} -returnCodes error -result {the gate crosses half the supply at 1.5e-10 s, no later than its partner at 2e-10 s}

test lead-equal {a gate with its partner fails} -body {
    melt::driver::lead 2e-10 2e-10
} -returnCodes error -result {the gate crosses half the supply at 2e-10 s, no later than its partner at 2e-10 s}

test crossing-both {rising and falling crossings are found between samples} -body {
    list [format %.3f [melt::driver::crossing {0 1 2 3} {0 0.5 1.5 1.8} 0.9 rise]] \
        [format %.3f [melt::driver::crossing {0 1 2 3} {1.8 1.5 0.5 0} 0.9 fall]]
} -result {1.400 1.600}

test crossing-none {a wave that never crosses fails} -body {
    melt::driver::crossing {0 1 2 3} {0 0.5 0.8 0.85} 0.9 rise
} -returnCodes error -result {no rise through 0.9 V}

# C_out alone may be negative, C_m and C_out + C_m may not
proc refused {c_out c_miller} {
    melt::driver::refusal [dict create c_out $c_out c_miller $c_miller]
}

test refusal-signs {a C_m that is not positive or a C_out + C_m that is not positive refuses the model} -body {
    list [refused 5e-16 3e-16] [refused -2e-16 3e-16] [refused -5e-16 3e-16] [refused 5e-16 0.0] \
        [refused -1e-16 -1e-16]
} -result {{} {} {C_out + C_m is not positive} {C_m is not positive} {C_m is not positive and C_out + C_m is not positive}}

test refusal-miller-limit {C_m just above zero passes and just below zero fails} -body {
    list [refused 5e-16 1e-22] [refused 5e-16 -1e-22]
} -result {{} {C_m is not positive}}

test refusal-sum-limit {C_out + C_m just above zero passes, at zero and just below it fails} -body {
    list [refused -2.9999e-16 3e-16] [refused -3e-16 3e-16] [refused -3.0001e-16 3e-16]
} -result {{} {C_out + C_m is not positive} {C_out + C_m is not positive}}

test check-cycles {a cell is refused for a cycle whose C_out + C_m is not positive, and not for a negative C_out alone} -body {
    set good [dict create name {A rise} c_out -2e-16 c_miller 3e-16 fit_residual 0.01 current {{1e-4 -2e-4}}]
    set bad [dict create name {B rise} c_out -5e-16 c_miller 3e-16 fit_residual 0.02 current {{1e-4 -2e-4}}]
    list [melt::driver::check_cycles demo [list $good]] [catch {melt::driver::check_cycles demo [list $good $bad]} message] \
        $message
} -result {{} 1 {cell demo: the model is refused, because 1 of 2 cycles fit capacitances that the model refuses:
    cycle 'B rise': C_out + C_m is not positive, with C_out -5e-16 F, C_m 3e-16 F, residual 0.02 and a peak current of -0.0002 A}}

# the capacitance fit on waveforms made from the table it fits, the output
# current following the gate by a known delay; the pull-up and pull-down
# conductances go with the square of the gate drive, because with a current
# linear in the gate a delay passes for Miller charge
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
set made [dict create name {A rise} vg $made_gates vout $made_outputs \
    current [lmap g $made_gates { lmap o $made_outputs { drive $g $o } }]]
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

# the recorded gate ramps from the start, the current and the Miller charge
# see it delay seconds later; midpoint rule in five parts of the fit step
proc made_run {load c_out c_miller delay half} {
    set start $melt::driver::start
    set late [expr {$start + $delay}]
    set ramp [expr {100e-12 / 0.6}]
    set step $melt::driver::fit_step
    set parts 5
    set inner [expr {$step / $parts}]
    set total [expr {$load + $c_out + $c_miller}]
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
            set slope [slope_at $middle $late $half $ramp]
            set current [melt::driver::evaluate $::made [ramp_at $t0 $late $half $ramp] $output]
            set half_output [expr {$output + ($current + $c_miller * $slope) / $total * $inner / 2.0}]
            set current [melt::driver::evaluate $::made [ramp_at $middle $late $half $ramp] $half_output]
            set output [expr {$output + ($current + $c_miller * $slope) / $total * $inner}]
        }
    }
    dict create load $load step $step half $half times $times cycles [list [dict create gate $gates output $outputs]]
}

proc fit_made {c_out c_miller delay {half 1.5e-9}} {
    set runs [list [made_run 2e-15 $c_out $c_miller $delay $half] [made_run 20e-15 $c_out $c_miller $delay $half]]
    melt::driver::fit $::made $::made_plan $runs 1.8
}

proc recovered {found c_out c_miller delay} {
    list [expr {abs([dict get $found c_out] / $c_out - 1) < 0.01}] \
        [expr {abs([dict get $found c_miller] / $c_miller - 1) < 0.01}] [format %.3g [dict get $found delay]] \
        [expr {[dict get $found fit_residual] < 0.01}]
}

test fit-recovers {without a delay the fit finds the capacitances and the first shift searched} -body {
    set found [fit_made 0.5e-15 0.3e-15 0.0]
    concat [recovered $found 0.5e-15 0.3e-15 0.0] [expr {[dict get $found fit_excluded] > 0}]
} -result {1 1 0 1 1}

test fit-delay {a delay of 3 ps, within the searched shifts, is found with the capacitances} -body {
    recovered [fit_made 0.4e-15 0.6e-15 3e-12] 0.4e-15 0.6e-15 3e-12
} -result {1 1 3e-12 1}

test fit-delay-last {a delay at the last shift searched is found with the capacitances} -body {
    set last [expr {$melt::driver::most_shift * $melt::driver::fit_step}]
    recovered [fit_made 0.5e-15 0.3e-15 $last] 0.5e-15 0.3e-15 $last
} -result {1 1 2e-11 1}

test fit-negative {a negative C_out is found as such and, with C_out + C_m positive, is kept} -body {
    set found [fit_made -0.2e-15 0.7e-15 3e-12]
    concat [recovered $found -0.2e-15 0.7e-15 3e-12] [list [melt::driver::refusal $found]]
} -result {1 1 3e-12 1 {}}

test fit-negative-sum {a C_out + C_m below zero is found as such and refuses the model} -body {
    set found [fit_made -0.9e-15 0.3e-15 3e-12]
    concat [recovered $found -0.9e-15 0.3e-15 3e-12] [list [melt::driver::refusal $found]]
} -result {1 1 3e-12 1 {C_out + C_m is not positive}}

test fit-negative-miller {a negative C_m is found as such and refuses the model} -body {
    set found [fit_made 0.5e-15 -0.2e-15 3e-12]
    concat [recovered $found 0.5e-15 -0.2e-15 3e-12] [list [melt::driver::refusal $found]]
} -result {1 1 3e-12 1 {C_m is not positive}}

test fit-unsettled {an output that has not settled at the end of a half fails} -body {
    fit_made 0.5e-15 0.3e-15 0.0 0.3e-9
} -returnCodes error -match glob -result {cycle 'A rise' at 2e-14 F, the output at the end of its first half is at * V, not within 1 % of the 0.0 V rail}

test fit-few {a fit from too few samples fails} -body {
    set saved $melt::driver::fit_least
    set melt::driver::fit_least 100000
    catch {fit_made 0.5e-15 0.3e-15 0.0} message
    set melt::driver::fit_least $saved
    set message
} -match glob -result {cycle 'A rise', a delay of 0 samples: * samples for the capacitance fit, fewer than 100000}

# gate waves from made-up runs: the gate follows the inverted input after a delay
proc shifted {times start half ramp delay invert} {
    lmap t $times {
        set v [ramp_at [expr {$t - $delay}] $start $half $ramp]
        expr {$invert ? 1.8 - $v : $v}
    }
}

proc wave_run {slew delay partner} {
    set start $melt::driver::start
    set run [melt::driver::timing $::levels $slew 0 1e-12]
    set ramp [dict get $run rise]
    set half [dict get $run half]
    set times {}
    for {set index 0} {$index <= int(round([dict get $run stop] / 1e-12))} {incr index} {
        lappend times [expr {$index * 1e-12}]
    }
    dict merge $run [dict create times $times cycles [list [dict create input [shifted $times $start $half $ramp 0 0] \
            gate [shifted $times $start $half $ramp $delay 1] partner [shifted $times $start $half $ramp $partner 1] \
            output [shifted $times $start $half $ramp [expr {2 * $delay}] 0]]]]
}
set wave_plan [dict create name {A rise} kind drive first rise second fall edge rise index 0 partner B]

test waves-made {the gate crosses half the supply at its delay from the input's crossing, on both edges} -body {
    lassign [melt::driver::waves $wave_plan [list [wave_run 1e-10 30e-12 10e-12] [wave_run 1e-9 80e-12 40e-12]] $levels] \
        made_waves leads
    set made [dict create cell made cycles [list [dict create name {A rise} gate inner gate_kind node waves $made_waves]]]
    list [format %.3f [lindex [melt::driver::gate_wave $made {A rise} rise 1e-10 {30e-12}] 0]] \
        [format %.3f [lindex [melt::driver::gate_wave $made {A rise} fall 1e-9 {80e-12}] 0]] \
        [format %.3g [dict get $leads 1e-10]] [format %.3g [dict get $leads 1e-09]]
} -result {0.900 0.900 2e-11 4e-11}

test waves-partner-later {a partner that switches after the gate fails} -body {
    melt::driver::waves $wave_plan [list [wave_run 1e-10 30e-12 40e-12]] $levels
} -returnCodes error -match glob -result {cycle 'A rise' at slew 1e-10 s: the gate crosses half the supply at * s, no later than its partner at * s, so B is the later gate}

test waves-unsettled {an output that has not settled at the end of a half fails} -body {
    melt::driver::waves $wave_plan [list [wave_run 1e-10 1.2e-9 10e-12]] $levels
} -returnCodes error -match glob -result {cycle 'A rise' at slew 1e-10 s, input rise: the output is * V at the end of the half, not within 1 % of the 1.8 V rail}

# the file
proc variant {name map} {
    set path [file join [temporary driver_$name] demo.dict]
    melt::write_text $path [string map $map [melt::read_text [file join $::cases driver_small.dict]]]
    return $path
}

test file-small {a small driver file reads, and its current at a grid point is its own, past the rails too} -body {
    set model [melt::driver::read_model [file join $cases driver_small.dict]]
    list [dict get $model cell] [melt::driver::current $model {A rise} 0.9 1.8] \
        [melt::driver::current $model {A rise} -0.9 2.7] [dict get [lindex [dict get $model cycles] 0] delay]
} -result {demo -3e-5 -4e-5 3.0e-12}

test file-round-trip {a model written as text reads back, its gate waves with it} -body {
    set small [melt::driver::read_model [file join $cases driver_small.dict]]
    set staged_cycle [dict merge [lindex [dict get $small cycles] 0] [dict create name {A fall} gate inner \
        gate_kind node waves $waves]]
    dict set small cycles [list [lindex [dict get $small cycles] 0] $staged_cycle]
    dict set small conventions {test case}
    set path [file join [temporary driver_round] demo.dict]
    melt::write_text $path [melt::driver::text $small]
    set read [melt::driver::read_model $path]
    list [expr {$read eq [melt::driver::read_model $path]}] [melt::driver::current $read {A fall} 0.9 1.8] \
        [near [lindex [melt::driver::gate_wave $read {A fall} rise 1e-10 {10e-12}] 0] [recorded 1e-10 10e-12]] \
        [dict get [lindex [dict get $read cycles] 1] gate] [dict get [lindex [dict get $read cycles] 1] delay]
} -result {1 -3e-5 1 inner 3.0e-12}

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

test file-negative {a negative C_out with C_out + C_m just above zero reads} -body {
    set model [melt::driver::read_model [variant negative {{c_out 5.0e-16} {c_out -2.999e-16}}]]
    dict get [lindex [dict get $model cycles] 0] c_out
} -result -2.999e-16

test file-negative-sum {a C_out + C_m just below zero fails} -body {
    melt::driver::read_model [variant sum {{c_out 5.0e-16} {c_out -3.001e-16}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': C_out + C_m is not positive}

test file-miller {a C_m just above zero reads, and just below zero fails} -body {
    set model [melt::driver::read_model [variant miller_above {{c_miller 3.0e-16} {c_miller 1.0e-20}}]]
    list [dict get [lindex [dict get $model cycles] 0] c_miller] \
        [catch {melt::driver::read_model [variant miller_below {{c_miller 3.0e-16} {c_miller -1.0e-20}}]} message] \
        [string match {*, cycle 'A rise': C_m is not positive} $message]
} -result {1.0e-20 1 1}

test file-capacitance-value {a capacitance that is no number fails} -body {
    melt::driver::read_model [variant capacitance {{c_out 5.0e-16} {c_out 5.0e-16fF}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': c_out '5.0e-16fF' is not a number}

test file-delay-zero {a delay of zero reads} -body {
    set model [melt::driver::read_model [variant delay_zero {{delay 3.0e-12} {delay 0.0}}]]
    dict get [lindex [dict get $model cycles] 0] delay
} -result 0.0

test file-delay-negative {a delay just below zero fails} -body {
    melt::driver::read_model [variant delay_negative {{delay 3.0e-12} {delay -1.0e-18}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': delay '-1.0e-18' is not a number of seconds at least zero}

test file-delay-value {a delay that is no number fails} -body {
    melt::driver::read_model [variant delay_value {{delay 3.0e-12} {delay 3ps}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': delay '3ps' is not a number of seconds at least zero}

test file-no-delay {a cycle without its delay, as written before the delay was fitted, fails} -body {
    melt::driver::read_model [variant no_delay {{delay 3.0e-12} {}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': no delay}

test file-no-key {a cycle without its Miller capacitance fails} -body {
    melt::driver::read_model [variant key {{c_miller 3.0e-16} {}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': no c_miller}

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

test file-node {a gate node without waves fails} -body {
    melt::driver::read_model [variant node {{gate_kind pin} {gate_kind node}}]
} -returnCodes error -match glob -result {*, cycle 'A rise': a gate node without waves}

test file-not-built {a cell whose model was never built fails with the command to build it} -body {
    set saved $::melt::build
    set ::melt::build [temporary driver_build]
    catch {melt::driver::load_model melt_inv_1} message
    set ::melt::build $saved
    set message
} -match glob -result {cell melt_inv_1 has no driver model (*/drivers/melt_inv_1.dict is missing); run melt drivers melt_inv_1}

# gates and copies of the cells
test cut-buffer {the output stage of melt_buf_1 takes its gate from the new port, the first stage still drives inner} -body {
    set lines [split [melt::driver::cut_netlist melt_buf_1 inner] \n]
    list [lindex $lines 0] [lsearch -inline -glob $lines XNA*] [lsearch -inline -glob $lines XN0*] \
        [lsearch -inline -glob $lines XP0*]
} -result {{.subckt melt_buf_1_cut_inner A VGND VNB VPB VPWR X melt_gate} {XNA inner A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {XN0 X melt_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {XP0 X melt_gate VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15}}

test cut-pin {a pin cannot be cut} -body {
    melt::driver::cut_netlist melt_ebufn_1 TE_B
} -returnCodes error -result {cell melt_ebufn_1: TE_B is a pin, not an internal node}

test cut-no-gate {a node that is the gate of no device cannot be cut} -body {
    melt::driver::cut_netlist melt_ebufn_1 pull
} -returnCodes error -result {cell melt_ebufn_1: node pull is the gate of no device}

proc gates {name} {
    lmap plan [melt::driver::plans [melt::cells::describe $name]] {
        list [dict get $plan name] [dict get $plan gate] [dict get $plan gate_kind] [dict get $plan tied] [dict get $plan held]
    }
}

test plans-buf {melt_buf_1 takes its internal gate node as the gate} -body {
    gates melt_buf_1
} -result {{{A rise} inner node {} {A 1}}}

test plans-nodes {a cell whose model carries its internal nodes has no gate to plan, and the others do} -body {
    list [melt::driver::kind_of melt_nand2_1] [melt::driver::kind_of melt_ebufn_1] [melt::driver::kind_of melt_inv_1] \
        [catch {gates melt_ebufn_1} message] $message
} -result {nodes nodes gate 1 {cell melt_ebufn_1: the driver model carries internal nodes and takes no gate}}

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

# gate waves at the slews the characterisation starts from
test waves-slews {gate waves are recorded at seven slews from 10 ps to 1.5 ns} -body {
    set slews [melt::driver::wave_slews]
    list [llength $slews] [format %.3g [lindex $slews 0]] [format %.3g [lindex $slews end]] \
        [expr {$slews eq [melt::table::geometric $melt::cells::slew_low $melt::cells::slew_high $melt::cells::start_points]}]
} -result {7 1e-11 1.5e-09 1}

test waves-session {the wave session of melt_buf_1 runs one transient at each of the seven slews} -body {
    set buffer [melt::cells::describe melt_buf_1]
    set session [melt::driver::wave_session $buffer [melt::driver::plans $buffer] $levels]
    list [expr {[lmap point [dict get $session points] { dict get $point slew }] eq [melt::driver::wave_slews]}] \
        [regexp -all -line {^echo "MELTBEGIN \d+"$} [dict get $session deck]]
} -result {1 7}

# hand checks of melt_inv_1 against a deck of its own
set deck [melt::deck::fill [melt::read_text [file join $cases driver_inv1.sp]] [dict create \
    MODELS [melt::ngspice::models] NETLIST [melt::cells::netlist_path melt_inv_1]]]
set inverter [melt::cells::describe melt_inv_1]
set plans [melt::driver::plans $inverter]
set sessions [melt::driver::sessions_of $inverter $plans $levels]
set jobs [dict create test_driver_inv1 $deck]
dict for {role session} $sessions {
    dict set jobs [dict get $session job] [dict get $session deck]
}
melt::ngspice::run $jobs
set hand [dict get [melt::ngspice::results test_driver_inv1 1 {pull_up fall rise}] 0]
lassign [melt::driver::dc_tables [dict get $sessions dc]] grid tables
set cycle [dict create name {A rise} gate A gate_kind pin vg $grid vout $grid current [lindex $tables 0]]
set model [dict create cell melt_inv_1 vdd 1.8 cycles [list $cycle]]
set found [melt::driver::fit $cycle [dict merge [lindex $plans 0] {index 0}] \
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

# forward Euler of (C_L + C_out + C_m) dv_out/dt = I(v_g(t - delay), v_out)
# + C_m dv_g(t - delay)/dt over a straight input ramp; the table covers the
# Miller kick past the rail
proc model_delay {model edge load c_out c_miller delay} {
    set vdd 1.8
    set ramp [expr {100e-12 / 0.6}]
    set step 0.05e-12
    set slope [expr {($edge eq "rise" ? $vdd : -$vdd) / $ramp}]
    set initial [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set output [expr {$vdd - $initial}]
    set total [expr {$load + $c_out + $c_miller}]
    for {set index 0} {$index < 100000} {incr index} {
        set t [expr {$index * $step}]
        set seen [expr {min(max($t - $delay, 0.0), $ramp)}]
        set moving [expr {$t - $delay >= 0 && $t - $delay < $ramp ? $slope : 0.0}]
        set current [melt::driver::current $model {A rise} [expr {$initial + $slope * $seen}] $output]
        set next [expr {$output + ($current + $c_miller * $moving) / $total * $step}]
        if {($output - 0.9) * ($next - 0.9) <= 0 && $next != $output} {
            return [expr {$t + (0.9 - $output) / ($next - $output) * $step - $ramp / 2.0}]
        }
        set output $next
    }
    error "the model output never crosses 0.9 V"
}

test hand-delay {C_out, C_m and the delay with the DC table give the 50 % delays of the transistors into 5 fF within 5 %} -body {
    set results {}
    foreach edge {rise fall} measured {fall rise} {
        set delay [model_delay $model $edge 5e-15 [dict get $found c_out] [dict get $found c_miller] \
            [dict get $found delay]]
        lappend results [expr {abs($delay / [dict get $hand $measured] - 1) < 0.05 ? "agrees" :
            "model [format %.4g $delay] s against [format %.4g [dict get $hand $measured]] s"}]
    }
    set results
} -result {agrees agrees}

test hand-residual {the capacitance fit of melt_inv_1 leaves less than 5 % of C_L dv_out/dt} -body {
    expr {[dict get $found fit_residual] < 0.05}
} -result 1

test hand-grid {the sweep of melt_inv_1 runs gate and output from -0.9 to 2.7 V} -body {
    list [llength $grid] [lindex $grid 0] [lindex $grid end] \
        [regexp -line {^dc VOUT -0\.9 2\.7 0\.05 VG -0\.9 2\.7 0\.05$} [dict get $sessions dc deck]]
} -result {73 -0.9 2.7 1}

test hand-past-rail {at an output kicked to -0.62 V the pull-up of melt_inv_1 sources more than at ground} -body {
    set kicked [melt::driver::current $model {A rise} 0 -0.62]
    set ground [melt::driver::current $model {A rise} 0 0]
    list [expr {$ground > 0}] [expr {$kicked > $ground}]
} -result {1 1}

test hand-fit-delay {the delay of melt_inv_1 is a searched shift of the fit step} -body {
    set shift [expr {[dict get $found delay] / $melt::driver::fit_step}]
    list [expr {abs($shift - round($shift)) < 1e-6}] [expr {round($shift) % $melt::driver::shift_stride}] \
        [expr {round($shift) >= 0 && round($shift) <= $melt::driver::most_shift}]
} -result {1 0 1}

test inv1-accepted {the driver model of melt_inv_1 is accepted, and its file reads back with the delay} -body {
    set cycles [melt::driver::model $inverter $plans $sessions $levels]
    set written [dict create cell melt_inv_1 vdd 1.8 generator {test case} conventions [melt::driver::conventions] \
        cycles $cycles]
    set path [file join [temporary driver_inv1] melt_inv_1.dict]
    melt::write_text $path [melt::driver::text $written]
    set read [lindex [dict get [melt::driver::read_model $path] cycles] 0]
    list [llength $cycles] [expr {[dict get $read delay] == [format %.6e [dict get $found delay]]}] \
        [llength [dict get $read vg]]
} -result {1 1 73}

finish
