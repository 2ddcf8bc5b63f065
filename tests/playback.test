source [file join [file dirname [file normalize [info script]]] setup.tcl]

set levels [melt::cells::levels [melt::flow::header]]
set built $::melt::build

proc edges {rise_delay rise_slew fall_delay fall_slew} {
    dict create rise [dict create delay $rise_delay slew $rise_slew] \
        fall [dict create delay $fall_delay slew $fall_slew]
}

proc worst {full model} {
    set worst [melt::playback::compare $full $model]
    list [format %.4f [dict get $worst ratio]] [dict get $worst edge] [dict get $worst figure]
}

set full [edges 100e-12 200e-12 80e-12 150e-12]

# error ratio
test error-worst-fall {the worst error is found on the fall slew, past a smaller one on the rise delay} -body {
    worst $full [edges 103e-12 200e-12 80e-12 156e-12]
} -result {0.8000 fall slew}

test error-worst-rise {the worst error is found on the rise delay, ahead of a smaller one on the fall slew} -body {
    worst $full [edges 104e-12 200e-12 80e-12 154.5e-12]
} -result {0.8000 rise delay}

test error-inside {an error just inside 5 % of the full figure is within the allowance, either side} -body {
    list [worst $full [edges 104.99e-12 200e-12 80e-12 150e-12]] \
        [worst $full [edges 95.01e-12 200e-12 80e-12 150e-12]]
} -result {{0.9980 rise delay} {0.9980 rise delay}}

test error-outside {an error just past 5 % of the full figure is over the allowance} -body {
    worst $full [edges 100e-12 200e-12 80e-12 157.51e-12]
} -result {1.0013 fall slew}

test error-floor {a small figure is allowed 2 ps, not 5 % of itself} -body {
    set small [edges 20e-12 200e-12 80e-12 150e-12]
    list [worst $small [edges 21.9e-12 200e-12 80e-12 150e-12]] \
        [worst $small [edges 22.1e-12 200e-12 80e-12 150e-12]] \
        [format %.3g [dict get [melt::playback::compare $small $small] allowance]]
} -result {{0.9500 rise delay} {1.0500 rise delay} 2e-12}

test error-missing {a model without a figure fails} -body {
    melt::playback::compare $full [dict remove [edges 100e-12 200e-12 80e-12 150e-12] fall]
} -returnCodes error -result {the model figures have no fall delay}

test error-garbled {a full-net figure that is no number fails} -body {
    set broken $full
    dict set broken rise slew nan
    melt::playback::compare $broken $full
} -returnCodes error -result {the full rise slew is 'nan', which is not a number}

# the worst of several playbacks
test worst-case-later {a larger error after a smaller one is the worst, with its case} -body {
    set worst [melt::playback::worst_case [list fast {ratio 0.4 edge rise} slow {ratio 1.2 edge fall}]]
    list [dict get $worst case] [dict get $worst ratio] [dict get $worst edge]
} -result {slow 1.2 fall}

test worst-case-earlier {a larger error before a smaller one is the worst, with its case} -body {
    set worst [melt::playback::worst_case [list slow {ratio 1.2 edge fall} fast {ratio 0.4 edge rise}]]
    list [dict get $worst case] [dict get $worst ratio]
} -result {slow 1.2}

test worst-case-equal {of equal errors the first is taken} -body {
    dict get [melt::playback::worst_case [list first {ratio 0.7} second {ratio 0.7}]] case
} -result first

test worst-case-none {no playback fails} -body {
    melt::playback::worst_case {}
} -returnCodes error -result {worst errors come as pairs of a case and its worst, not ''}

test worst-case-uneven {a case without its worst fails} -body {
    melt::playback::worst_case [list fast {ratio 0.4} slow]
} -returnCodes error -result {worst errors come as pairs of a case and its worst, not 'fast {ratio 0.4} slow'}

test worst-case-garbled {a ratio that is no number fails, as does a missing one} -body {
    list [catch {melt::playback::worst_case [list fast {ratio nan}]} message] $message \
        [catch {melt::playback::worst_case [list fast {edge rise}]} message] $message
} -result {1 {the worst error of case fast has no ratio that is a number} 1 {the worst error of case fast has no ratio that is a number}}

# ports
test ports-continued {ports on a continuation line are read} -body {
    melt::playback::check_circuit demo [melt::read_text [file join $cases playback_circuits.spice]] continued
} -result 3

test ports-swapped {ports out of order fail} -body {
    melt::playback::check_circuit demo [melt::read_text [file join $cases playback_circuits.spice]] swapped
} -returnCodes error -result {demo: the ports of swapped are 'v0 n0 v3 n3', not v0 vN n0 nN in that order}

test ports-uneven {far ends of different taps fail} -body {
    melt::playback::check_circuit demo [melt::read_text [file join $cases playback_circuits.spice]] uneven
} -returnCodes error -result {demo: the ports of uneven are 'v0 v3 n0 n2', not v0 vN n0 nN in that order}

test ports-extra {a fifth port fails} -body {
    melt::playback::check_circuit demo [melt::read_text [file join $cases playback_circuits.spice]] extra
} -returnCodes error -result {demo: the ports of extra are 'v0 v3 n0 n3 m0', not v0 vN n0 nN in that order}

test ports-twice {a subcircuit defined twice fails} -body {
    melt::playback::check_circuit demo [melt::read_text [file join $cases playback_circuits.spice]] twice
} -returnCodes error -result {demo: subcircuit twice is defined 2 times}

test ports-absent {a subcircuit that is not in the file fails} -body {
    melt::playback::check_circuit demo [melt::read_text [file join $cases playback_circuits.spice]] met1_300_macro
} -returnCodes error -result {demo: no subcircuit met1_300_macro}

test ports-end {a file that would end the deck fails} -body {
    melt::playback::check_circuit demo [melt::read_text [file join $cases playback_end.spice]] ended
} -returnCodes error -result {demo: the line '.end' may not stand in a circuit file}

test ports-measure {a subcircuit with wrong ports stops the measurement before any run} -body {
    melt::playback::measure net_small [file join $cases direct_ports.spice] net_small -job test_playback_ports
} -returnCodes error -match glob -result {*direct_ports.spice: the ports of net_small are 'v0 n0 v3 n3', not v0 vN n0 nN in that order}

test options-unknown {an unknown option fails} -body {
    melt::playback::measure net_small [file join $cases net_small.spice] net_small -load 1e-15
} -returnCodes error -result {unknown playback option '-load'; one of -cell, -slew, -half, -job}

test options-slew {a slew that is not a positive number fails} -body {
    melt::playback::measure net_small [file join $cases net_small.spice] net_small -slew -1e-10
} -returnCodes error -result {playback option -slew is '-1e-10', which is not a positive number of seconds}

test batch-twice {one job asked for twice in a batch fails} -body {
    set path [file join $cases net_small.spice]
    melt::playback::measure_all [list [list net_small $path net_small] [list net_small $path net_small -half 10e-9]]
} -returnCodes error -result {net net_small: job playback_melt_inv_4_net_small is asked for twice in one batch; give one of them its own -job}

# finished sessions, read from logs written here
set ::melt::build [temporary playback]

proc fake_session {job log} {
    set session [melt::playback::session net_small [file join $::cases net_small.spice] net_small \
        [melt::playback::options [list -job $job]] $::levels]
    set dir [melt::ngspice::folder $job]
    file mkdir $dir
    melt::write_text [file join $dir ngspice.log] $log
    melt::write_text [file join $dir deck.sp] [dict get $session deck]
    return $session
}

set good [dict create simulated 4.02e-8 delay_first 7.0e-11 slew_first 5.5e-11 settled_first 1e-6 \
    delay_second 9.6e-11 slew_second 9.8e-11 settled_second 1.7999]

proc fake_log {results} {
    set lines {"MELTBEGIN 0"}
    dict for {name value} $results {
        lappend lines "MELTPOINT 0 $name $value"
    }
    lappend lines MELTEND
    return [join $lines \n]
}

test figures-good {an inverter's first output edge falls, and each edge has its delay, slew and settling} -body {
    set found [melt::playback::figures [fake_session good [fake_log $good]]]
    list [dict get $found fall] [dict get $found rise]
} -result {{delay 7.0e-11 slew 5.5e-11 settled 1e-6 rail 0.0} {delay 9.6e-11 slew 9.8e-11 settled 1.7999 rail 1.8}}

test figures-missing {a measurement left out fails} -body {
    melt::playback::figures [fake_session missing [fake_log [dict remove $good delay_second]]]
} -returnCodes error -match glob -result {net net_small, net_small in *net_small.spice: job missing, point 0: measurement delay_second is missing (log *)}

test figures-failed {a meas that ngspice could not take fails with its own words, not a zero} -body {
    set log [string map [list "MELTPOINT 0 delay_first 7.0e-11" \
        "Error: measure  delay_first  trig(TARG) : out of interval\nMELTPOINT 0 delay_first "] [fake_log $good]]
    melt::playback::figures [fake_session failed $log]
} -returnCodes error -match glob -result {net net_small, *: job failed, point 0: ngspice said 'Error: measure  delay_first  trig(TARG) : out of interval' (log *)}

test figures-garbled {a result line without its value fails} -body {
    set log [string map [list "MELTPOINT 0 slew_second 9.8e-11" "MELTPOINT 0 slew_second"] [fake_log $good]]
    melt::playback::figures [fake_session garbled $log]
} -returnCodes error -match glob -result {*: job garbled, point 0: garbled result line 'MELTPOINT 0 slew_second' (log *)}

test figures-nan {a figure of nan fails} -body {
    melt::playback::figures [fake_session nan [fake_log [dict replace $good slew_first nan]]]
} -returnCodes error -match glob -result {*: job nan, point 0: measurement slew_first is missing or not a number ('nan') (log *)}

test figures-stopped {a log that stops before its end fails} -body {
    melt::playback::figures [fake_session stopped [string map {MELTEND {}} [fake_log $good]]]
} -returnCodes error -match glob -result {*: job stopped, point 0: the run stopped before its end (log *)}

test figures-short {a run that ends before the second wait is over fails} -body {
    melt::playback::figures [fake_session short [fake_log [dict replace $good simulated 4.0e-8]]]
} -returnCodes error -match glob -result {net net_small, *: the run ends at 4.0e-8 s, before the second edge has had its wait to 4.01e-08 s (log *)}

test figures-zero-slew {a slew of zero fails} -body {
    melt::playback::figures [fake_session flat [fake_log [dict replace $good slew_second 0]]]
} -returnCodes error -match glob -result {net net_small, *: the far-end rise slew is 0 s, not positive (log *)}

test figures-unsettled {a far end just past 1 % of the supply from its rail before the next edge fails} -body {
    melt::playback::figures [fake_session unsettled [fake_log [dict replace $good settled_first 0.0181]]]
} -returnCodes error -match glob -result {net net_small, net_small in *net_small.spice, output fall, before the next input edge: the victim far end is at 0.0181 V, not within 1 % of the 0.0 V rail}

test figures-settled {a far end just within 1 % of the supply from its rail is taken} -body {
    dict get [melt::playback::figures [fake_session settled [fake_log [dict replace $good settled_second 1.7821]]]] rise settled
} -result 1.7821

test batch-failures {every failed session of a batch is named} -body {
    fake_session first [fake_log [dict replace $good settled_first 0.05]]
    fake_session second [fake_log [dict remove $good slew_first]]
    set path [file join $cases net_small.spice]
    melt::playback::measure_all [list [list net_small $path net_small -job first] \
        [list net_small $path net_small -job second]]
} -returnCodes error -match glob -result {2 of 2 playback sessions failed:
net net_small, *output fall, before the next input edge: the victim far end is at 0.05 V*
net net_small, *job second, point 0: measurement slew_first is missing*}

test each-failures {a failed session comes back with its message, and the other with its figures} -body {
    fake_session first [fake_log $good]
    fake_session second [fake_log [dict remove $good slew_first]]
    set path [file join $cases net_small.spice]
    set results [melt::playback::measure_each [list [list net_small $path net_small -job first] \
        [list net_small $path net_small -job second]]]
    list [dict get [lindex $results 0] ok] [dict get [lindex $results 0] figures rise delay] \
        [dict get [lindex $results 1] ok] [string match {*job second, point 0: measurement slew_first is missing*} \
            [dict get [lindex $results 1] message]]
} -result {1 9.6e-11 0 1}

test limit-in-deck {the playback deck stops its transient at ten time points a step} -body {
    set session [melt::playback::session net_small [file join $cases net_small.spice] net_small \
        [melt::playback::options {}] $levels]
    regexp -line {^stop after (\d+)$} [dict get $session deck] -> count
    regexp -line {^tran (\S+) (\S+) } [dict get $session deck] -> step stop
    expr {$count == int(ceil($stop / $step * 10 - 1e-6)) ? "ten a step" : "$count for $stop / $step"}
} -result {ten a step}

set ::melt::build $built

# the full net against a hand-written deck and against a copy of itself,
# all three simulations at once
set full_path [melt::nets::netlist_path met1_300]
set copies [temporary playback-copy]
set macro_path [file join $copies met1_300_macro.spice]
melt::write_text $macro_path [regsub -all -line {^(\.subckt|\.ends) met1_300\M} \
    [melt::read_text $full_path] {\1 met1_300_macro}]
set entries [list [list met1_300 $full_path met1_300 -job test_playback_full] \
    [list met1_300 $macro_path met1_300_macro -job test_playback_macro]]
set jobs {}
foreach entry $entries {
    lassign $entry net path subckt
    set session [melt::playback::session $net $path $subckt [melt::playback::options [lrange $entry 3 end]] $levels]
    dict set jobs [dict get $session job] [dict get $session deck]
}
dict set jobs test_playback_hand [melt::deck::fill [melt::read_text [file join $cases playback_hand.sp]] \
    [dict create MODELS [melt::ngspice::models] DRIVER [melt::cells::netlist_path melt_inv_4] \
        RECEIVER [melt::cells::netlist_path melt_inv_1] NET $full_path]]
set run_failure {}
if {[catch {
    melt::ngspice::run $jobs
    lassign [melt::playback::measure_all $entries] measured copied
} message]} {
    set run_failure $message
}

test runs {the three simulations run and are read} -body {
    set run_failure
} -result {}

# the .meas lines of the hand-written deck
proc hand_figures {} {
    set hand {}
    set log [melt::read_text [file join [melt::ngspice::folder test_playback_hand] ngspice.log]]
    foreach {line name value} [regexp -all -inline -line \
            {^(delay_rise|delay_fall|slew_rise|slew_fall)\s+=\s+(\S+)} $log] {
        dict set hand $name $value
    }
    return $hand
}

test hand-delay {the far-end delay of melt_inv_4 on met1_300 agrees with the hand-written deck within 1 %} -body {
    set hand [hand_figures]
    set results {}
    foreach edge {rise fall} {
        foreach figure {delay slew} {
            set ratio [expr {[dict get $measured $edge $figure] / [dict get $hand ${figure}_$edge]}]
            lappend results "$edge $figure [expr {abs($ratio - 1.0) <= 0.01 ? "agrees" : "ratio $ratio"}]"
        }
    }
    set results
} -result {{rise delay agrees} {rise slew agrees} {fall delay agrees} {fall slew agrees}}

test hand-edges-differ {the two edges differ by more than the check's tolerance, so a swapped edge is caught} -body {
    set hand [hand_figures]
    expr {[dict get $hand delay_rise] / [dict get $hand delay_fall] > 1.1}
} -result 1

test macro-copy {a copy of the full net under the macro's name has no error} -body {
    set worst [melt::playback::compare $measured $copied]
    expr {[dict get $worst ratio] < 1e-6 ? "none" : $worst}
} -result none

# the playback's step: the hardest playback at half the step
test step-half {melt_inv_8 at 10 ps on met1_w028_1600 at half the step moves no figure by 0.05 of its allowance} -body {
    set path [melt::nets::netlist_path met1_w028_1600]
    set coarse [melt::playback::measure met1_w028_1600 $path met1_w028_1600 -cell melt_inv_8 -slew 10e-12 \
        -job test_playback_step_coarse]
    set kept $melt::playback::step_share
    set melt::playback::step_share [expr {2.0 * $kept}]
    set failed [catch {melt::playback::measure met1_w028_1600 $path met1_w028_1600 -cell melt_inv_8 -slew 10e-12 \
        -job test_playback_step_fine} fine]
    set melt::playback::step_share $kept
    if {$failed} {
        error $fine
    }
    set worst [melt::playback::compare $fine $coarse]
    puts "step: worst move [format %.4f [dict get $worst ratio]] of the allowance ([dict get $worst edge] [dict get $worst figure])"
    expr {[dict get $worst ratio] < 0.05}
} -result 1

finish
