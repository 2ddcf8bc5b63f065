source [file join [file dirname [file normalize [info script]]] setup.tcl]

melt::fit::core

# the case file

test case-read {the case gives two conductors, their length, ladder and matrices} -body {
    set line [melt::lossy::read_line [file join $cases lossy_line.txt]]
    list [dict get $line conductors] [dict get $line length] [dict get $line sections] \
        [dict get $line inductance] [dict get $line capacitance]
} -result {2 0.8 2000 {{400e-9 120e-9} {120e-9 400e-9}} {{110e-12 -25e-12} {-25e-12 110e-12}}}

test case-missing {a case without its conductance fails} -body {
    melt::lossy::read_line [file join $cases lossy_missing.txt]
} -returnCodes error -match glob -result {*lossy_missing.txt: no conductance}

test case-garbled {a value that is no number fails with its line} -body {
    melt::lossy::read_line [file join $cases lossy_garbled.txt]
} -returnCodes error -match glob -result {*lossy_garbled.txt, line 6: '110p' is not a number}

test case-short {a matrix short of a value fails} -body {
    melt::lossy::read_line [file join $cases lossy_short.txt]
} -returnCodes error -match glob -result {*lossy_short.txt: capacitance holds 3 values, not 2 x 2}

test case-asymmetric {an L whose mutual terms differ by 2e-12 fails and by 5e-13 is taken} -body {
    list [catch {melt::lossy::read_line [file join $cases lossy_asymmetric.txt]} message] \
        [string match {*inductance is not symmetric*} $message] \
        [dict get [melt::lossy::read_line [file join $cases lossy_rounded.txt]] conductors]
} -result {1 1 2}

test case-mutual {a positive mutual capacitance, which no Maxwell matrix has, fails} -body {
    melt::lossy::read_line [file join $cases lossy_mutual.txt]
} -returnCodes error -match glob -result {*the mutual capacitance of conductors 1 and 2 is positive*}

test case-absent {a missing case file fails} -body {
    melt::lossy::read_line [file join $cases lossy_absent.txt]
} -returnCodes error -match glob -result {*cannot be read}

# modal delays by hand

test hand-even-odd {the quadratic gives the even and odd modes of the symmetric pair} -body {
    # even: (L11 + L12)(C11 + C12), odd: (L11 - L12)(C11 - C12), Maxwell C12 < 0
    set line [melt::lossy::read_line [file join $cases lossy_line.txt]]
    set even [expr {0.8 * sqrt(520e-9 * 85e-12)}]
    set odd [expr {0.8 * sqrt(280e-9 * 135e-12)}]
    lassign [melt::lossy::hand_delays $line] fast slow
    list [format %.6e $fast] [format %.6e $odd] [format %.6e $slow] [format %.6e $even] \
        [expr {($slow - $fast) / $fast > 0.05}]
} -result {4.918536e-09 4.918536e-09 5.318646e-09 5.318646e-09 1}

test hand-order {conductors given in either order give the same ascending delays} -body {
    set line [dict create conductors 2 length 1.0 \
        inductance {{5e-7 1e-7} {1e-7 3e-7}} capacitance {{9e-11 -2e-11} {-2e-11 1.3e-10}}]
    set swapped [dict create conductors 2 length 1.0 \
        inductance {{3e-7 1e-7} {1e-7 5e-7}} capacitance {{1.3e-10 -2e-11} {-2e-11 9e-11}}]
    set one [melt::lossy::hand_delays $line]
    set other [melt::lossy::hand_delays $swapped]
    list [expr {[lindex $one 0] < [lindex $one 1]}] [expr {abs([lindex $one 0] / [lindex $other 0] - 1) < 1e-12}] \
        [expr {abs([lindex $one 1] / [lindex $other 1] - 1) < 1e-12}]
} -result {1 1 1}

# the delay of each mode, on made-up phases: eigenvalue k has Im = -w tau_k

proc phases_of {frequencies taus} {
    set result {}
    foreach frequency $frequencies {
        lappend result [lmap tau $taus { list 0.0 [expr {-2.0 * acos(-1) * $frequency * $tau}] }]
    }
    return $result
}
set grid {}
for {set f 1} {$f <= 100} {incr f} { lappend grid [expr {$f * 1e7}] }

test modes-unequal {two modes of 8 % apart each keep their own delay, in either order} -body {
    set one [melt::fit::delay $grid [phases_of $grid {5.3e-9 -4.9e-9 4.9e-9 -5.3e-9}]]
    set other [melt::fit::delay $grid [phases_of $grid {-4.9e-9 5.3e-9 -5.3e-9 4.9e-9}]]
    lmap result [list $one $other] {
        list [lmap value [dict get $result delays] { format %.4g $value }] [format %.4g [dict get $result tau]] \
            [dict get $result modes]
    }
} -result {{{4.9e-09 5.3e-09} 5.3e-09 {{1 2} {0 3}}} {{4.9e-09 5.3e-09} 5.3e-09 {{0 3} {1 2}}}}

test modes-one-without {a mode whose phase is not linear gets no delay and is named, and tau is zero} -body {
    set phases {}
    foreach frequency $grid logs [phases_of $grid {5e-9 -5e-9}] {
        set root [expr {1e-4 * sqrt($frequency)}]
        lappend phases [concat $logs [list [list 1.0 $root] [list -1.0 [expr {-$root}]]]]
    }
    set result [melt::fit::delay $grid $phases]
    list [lmap value [dict get $result delays] { format %.4g $value }] [dict get $result tau] [llength [dict get $result undelayed]] \
        [string match {mode 1 (eigenvalues 2 and 3): eigenvalue 2: phase over frequency from *} [lindex [dict get $result undelayed] 0]]
} -result {{0 5e-09} 0.0 1 1}

test modes-pairing {eigenvalues 0.5e-6 apart of their negatives pair, 2e-6 apart do not} -body {
    set near [melt::fit::delay $grid [phases_of $grid [list 5e-9 [expr {-5e-9 * (1 - 0.5e-6)}]]]]
    set far [melt::fit::delay $grid [phases_of $grid [list 5e-9 [expr {-5e-9 * (1 - 2e-6)}]]]]
    list [dict get $near modes] [dict get $far modes]
} -result {{{0 1}} {1 0}}

test modes-garbled {an eigenvalue logarithm that is no complex number fails} -body {
    set phases [phases_of $grid {5e-9 -5e-9}]
    lset phases 40 1 {0.0 x}
    melt::fit::delay $grid $phases
} -returnCodes error -match glob -result {at 410000000.0 Hz: the eigenvalue logarithm '0.0 x' is not a complex number {re im}}

test modes-counts {a frequency short of an eigenvalue fails} -body {
    set phases [phases_of $grid {5e-9 -5e-9}]
    lset phases 10 [lrange [lindex $phases 10] 0 0]
    melt::fit::delay $grid $phases
} -returnCodes error -match glob -result {at 110000000.0 Hz: 1 eigenvalue logarithms, not 2}

# far-end figures of made-up runs: a ramp from 0 to 1 V over 1 ns that
# starts 4.5 ns after the source's middle, and falls back the same way; the
# tail moves the far end by its height over the last ns before each level

proc ramp_run {job {tail 0.0}} {
    set edges [melt::lossy::source_edges]
    set start [dict get $edges fall_start]
    set times {}
    set values {}
    for {set k 0} {$k <= 7000} {incr k} {
        set t [expr {$k * 1e-11}]
        set up [expr {min(1.0, max(0.0, ($t - [dict get $edges rise] - 4.5e-9) / 1e-9))}]
        set down [expr {min(1.0, max(0.0, ($t - [dict get $edges fall] - 4.5e-9) / 1e-9))}]
        set bump [expr {$tail * (min(1.0, max(0.0, ($t - $start + 1e-9) / 1e-9)) - min(1.0, max(0.0, ($t - 69e-9) / 1e-9)))}]
        lappend times $t
        lappend values [expr {$up - $down + $bump}]
    }
    dict create job $job times $times values [dict create b1 $values]
}

test edges-hand {a 1 ns ramp 5 ns after the source's middle has its delay and a slew of 0.8 ns} -body {
    set run [ramp_run hand]
    set found [melt::lossy::edge_figures $run [melt::lossy::levels $run]]
    lmap edge {rise fall} { lmap figure {delay slew} { format %.4g [dict get $found $edge $figure] } }
} -result {{5e-09 8e-10} {5e-09 8e-10}}

test edges-never {a far end that never reaches its level fails, naming the job} -body {
    set run [ramp_run flat]
    set levels [dict create low 0.0 high 3.0 node b1]
    melt::lossy::edge_figures $run $levels
} -returnCodes error -match glob -result {v(b1) of job flat never rises to 1.5 V after *}

test edges-missing {a run without the far end fails} -body {
    set run [ramp_run missing]
    dict set run values [dict create b2 [dict get $run values b1]]
    melt::lossy::levels $run
} -returnCodes error -match glob -result {*key "b1" not known*}

test levels-settle {a reference that moves 0.99 % of its swing in the last ns before a level is taken and 1.03 % fails} -body {
    set inside [melt::lossy::levels [ramp_run inside 0.0099]]
    list [format %.4f [dict get $inside high]] [format %.4f [dict get $inside low]] \
        [catch {melt::lossy::levels [ramp_run outside 0.0103]} message] \
        [string match {*moves 0.0103 V in the last 1 ns before its high level at 31.25 ns, more than 0.01 of its 1.01* V swing} $message]
} -result {1.0099 0.0000 1 1}

# the limit of time points

test limit-read {a transient stopped at its limit fails with its job and the limit} -body {
    melt::ngspice::parse crawl "MELTBEGIN 0\n1 : condition met: stop  after 70000\ndoAnalyses: pause requested\n\ntran simulation interrupted\nMELTEND\n" crawl.log
} -returnCodes error -result {job crawl, point 0: the transient stopped at its limit of 70000 time points, short of its end (log crawl.log)}

test limit-met-at-end {a limit met at the run's last point ends nothing} -body {
    melt::ngspice::parse whole "MELTBEGIN 0\n1 : condition met: stop  after 253\nNo. of Data Rows : 253\nMELTPOINT 0 simulated 2e-8\nMELTEND\n" whole.log
} -result {0 {simulated 2e-8}}

test limit-run {an RC of 253 time points ends with a limit of 253 and stops at 252, naming its job} -body {
    set deck [melt::read_text [file join $cases limit_rc.sp]]
    set jobs [dict create test_limit_253 [string map {@MOST_POINTS@ 253} $deck] \
        test_limit_252 [string map {@MOST_POINTS@ 252} $deck]]
    catch {melt::ngspice::run $jobs}
    list [dict get [melt::ngspice::read_log test_limit_253] 0 simulated] \
        [catch {melt::ngspice::read_log test_limit_252} message] \
        [string match {job test_limit_252, point 0: the transient stopped at its limit of 252 time points, short of its end*} $message]
} -result {2E-08 1 1}

test limit-count {the limit is ten points a step, and a step that is no number fails} -body {
    list [melt::playback::most_points 70e-9 10e-12] [melt::playback::most_points 1e-9 3e-12] \
        [catch {melt::playback::most_points 70e-9 0} message] $message
} -result {70000 3334 1 {a transient to '70e-9' s in steps of '0' s has no limit of time points}}

# the built case: Y data of the ladder, reference and macromodels; the runs
# of `melt lossy` are taken when they are done

set line [melt::lossy::read_line [melt::lossy::case_path]]
set built_failure {}
if {[catch {
    set analysis [melt::fit::analyse [melt::sweep::read_touchstone \
        [melt::lossy::sweep $line [file join [temporary lossy] lossy_line.y4p]]]]
    set fit [melt::fit::fit_remainder $analysis "the lossy line"]
    set reference [melt::lossy::reference $line]
    set levels [melt::lossy::levels $reference]
} message]} {
    set built_failure $message
}

test built-runs {the sweep, fit and reference of the case run} -body {
    set built_failure
} -result {}

test built-delays {each mode's delay from the data agrees with the hand calculation within 0.1 %} -body {
    set errors [melt::lossy::delay_errors $analysis [melt::lossy::hand_delays $line]]
    list [llength $errors] [lmap value $errors { expr {abs($value) < 0.001 ? "agrees" : $value} }]
} -result {2 {agrees agrees}}

test built-t-elements {the T elements of 2m half sections give each mode's delay of the data within 0.1 %} -body {
    set sections 3
    set text [melt::macro::subcircuit lossy_line_macro $fit $sections {a1 b1 a2 b2}]
    set found [lsort -real -unique [lmap item [regexp -all -inline -line {TD=\S+} $text] { string range $item 3 end }]]
    lmap delay $found expected [dict get $analysis delays] {
        set ratio [expr {2 * $sections * $delay / $expected}]
        expr {abs($ratio - 1) < 0.001 ? "agrees" : $ratio}
    }
} -result {agrees agrees}

test built-half-ladder {the ladder of half the sections agrees with the case's within a tenth of the bound} -body {
    # the ladder's own error falls as 1 / N^2, so the case's is a third of this
    set half [melt::lossy::reference $line [expr {[dict get $line sections] / 2}]]
    set worst [melt::playback::compare [melt::lossy::edge_figures $reference $levels] \
        [melt::lossy::edge_figures $half $levels]]
    set difference [melt::lossy::worst_difference_of $reference $half]
    list [expr {[dict get $worst ratio] < 0.1}] [expr {[dict get $difference share] < 0.01}]
} -result {1 1}

test built-least {the least m passes the passivity check and plays back within the bound} -body {
    set found [melt::lossy::search $fit [dict get $analysis frequencies] $reference $levels 2 test_lossy_model]
    set least [dict get $found sections]
    list [dict get $found check passive] [expr {[dict get $found worst ratio] <= 1.0}] \
        [expr {[dict get $found difference share] < 0.1}]
} -result {1 1 1}

test built-above {the next m above the least passes the passivity check and plays back within the bound} -body {
    set above [expr {$least + 1}]
    set check [melt::fit::passivity $fit $above [dict get $analysis frequencies]]
    set played [melt::lossy::playback $fit $above $reference $levels 2 test_lossy_model]
    list [dict get $check passive] [expr {[dict get $played worst ratio] <= 1.0}] \
        [expr {[dict get $played difference share] < 0.1}]
} -result {1 1 1}

# the realisation of the review: at m = 1 a quarter of the joined shunt
# term lumped beside the series resistance (the 5 fF that the data of a
# ladder of 4000 sections give), and no merging of close breakpoints
proc lumped_writer {fit sections name} {
    if {$sections == 1} {
        set joined [lmap row [dict get $fit joined] { lmap value $row { list [expr {[lindex $value 0] / 4.0}] 0.0 } }]
        dict set fit U_D [lmap row [dict get $fit U_D] more $joined {
            lmap a $row b $more { list [expr {[lindex $a 0] - [lindex $b 0]}] 0.0 }
        }]
        dict set fit E $joined
    }
    melt::macro::subcircuit $name $fit $sections {a1 b1 a2 b2}
}

test built-crawl {a model that crawls at m = 1 ends at its limit with its job named, and the search takes m = 2} -setup {
    set kept $melt::playback::minbreak_share
    set melt::playback::minbreak_share 1e-10
} -body {
    set found [melt::lossy::search $fit [dict get $analysis frequencies] $reference $levels 2 test_lossy_crawl lumped_writer]
    set first [lindex [dict get $found tried] 0]
    list [dict get $found sections] [dict get $first outcome] \
        [string match {*job test_lossy_crawl_m1, point *: the transient stopped at its limit of 70000 time points*} \
            [dict get $first message]]
} -cleanup {
    set melt::playback::minbreak_share $kept
} -result {2 failed 1}

test built-joined {the joined shunt term is some 20 fF, under 1e-3 of the line's capacitance, and E is zero} -body {
    set joined [dict get $fit joined]
    set share [expr {[lindex $joined 2 0 0] / [lindex [dict get $fit U_D] 2 0 0]}]
    list [expr {$share > 0 && $share < 1e-3}] [melt::fit::largest [dict get $fit E]]
} -result {1 0.0}

finish
