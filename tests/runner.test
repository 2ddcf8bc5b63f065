source [file join [file dirname [file normalize [info script]]] setup.tcl]

set ::melt::build [temporary runner]

proc case_deck {second} {
    set channel [open [file join $::cases runner_rc.sp]]
    set text [read $channel]
    close $channel
    return [melt::deck::fill $text [dict create SECOND $second]]
}

test fill-unfilled {a field left unfilled is an error} -body {
    melt::deck::fill "R1 a b @VALUE@\nC1 b 0 @LOAD@" {VALUE 1k}
} -returnCodes error -result {deck fields not filled: @LOAD@}

test fill-filled {every field is replaced} -body {
    melt::deck::fill "R1 a b @VALUE@" {VALUE 1k}
} -result {R1 a b 1k}

test vector-lines {a vector is written one element a line} -body {
    melt::deck::vector loads {1e-15 2e-15}
} -result "let loads = vector(2)\nlet loads\[0\] = 1.000000e-15\nlet loads\[1\] = 2.000000e-15"

test vector-single {a single value is padded, because ngspice cannot index a vector of one} -body {
    melt::deck::vector slews {1e-11}
} -result "let slews = vector(2)\nlet slews\[0\] = 1.000000e-11\nlet slews\[1\] = 1.000000e-11"

test vector-garbled {a value that is no number fails} -body {
    melt::deck::vector loads {1e-15 two}
} -returnCodes error -result {deck value is not a number: two}

test runner-good {three RC points, each rise 1.386 RC} -body {
    melt::ngspice::run [dict create rc_good [case_deck 2e-12]]
    set results [melt::ngspice::results rc_good 3 rise]
    set ratios {}
    foreach k {0 1 2} c {1e-12 2e-12 3e-12} {
        lappend ratios [format %.2f [expr {[dict get $results $k rise] / (1e3 * $c * log(4.0))}]]
    }
    set ratios
} -result {1.00 1.00 1.00}

test runner-rejected {a deck that ngspice rejects stops with the job named} -body {
    melt::ngspice::run [dict create rc_rejected [string map {"R1 in out 1k" "R1 in out"} [case_deck 2e-12]]]
    melt::ngspice::results rc_rejected 3 rise
} -returnCodes error -match regexp -result {^job rc_rejected, point (setup|0): .*\(log .*rc_rejected/ngspice.log\)$}

test runner-missing {a missing measurement names the job and point} -body {
    # the second load is so large that the output never reaches 80 % in the run
    melt::ngspice::run [dict create rc_missing [case_deck 1e-6]]
    melt::ngspice::results rc_missing 3 rise
} -returnCodes error -match regexp -result {^job rc_missing, point 1: .*\(log .*rc_missing/ngspice.log\)$}

test runner-garbled-log {a result line with no value fails} -body {
    melt::ngspice::parse demo "MELTBEGIN 0\nMELTPOINT 0 rise\nMELTEND\n" demo.log
} -returnCodes error -match glob -result {job demo, point 0: garbled result line*}

test runner-stopped {a log that stops before its end fails} -body {
    melt::ngspice::parse demo "MELTBEGIN 0\nMELTPOINT 0 rise 1e-9\n" demo.log
} -returnCodes error -result {job demo, point 0: the run stopped before its end (log demo.log)}

test runner-not-number {a value that is no number fails} -body {
    melt::ngspice::parse demo "MELTBEGIN 0\nMELTPOINT 0 rise rise\nMELTEND\n" demo.log
} -returnCodes error -match glob -result {job demo, point 0: measurement rise is missing or not a number*}

test runner-nan {a value of nan or inf, which Tcl takes for a number, fails} -body {
    list [catch {melt::ngspice::parse demo "MELTBEGIN 0\nMELTPOINT 0 rise nan\nMELTEND\n" demo.log}] \
        [catch {melt::ngspice::parse demo "MELTBEGIN 0\nMELTPOINT 0 rise -inf\nMELTEND\n" demo.log}]
} -result {1 1}

test runner-absent-point {a point with no result fails} -body {
    set dir [file join $::melt::build run demo_absent]
    file mkdir $dir
    set channel [open [file join $dir ngspice.log] w]
    puts $channel "MELTBEGIN 0\nMELTPOINT 0 rise 1e-9\nMELTEND"
    close $channel
    melt::ngspice::results demo_absent 2 rise
} -returnCodes error -match glob -result {job demo_absent, point 1: no result*}

test runner-jobs-env {MELT_JOBS must be a positive integer} -body {
    set ::env(MELT_JOBS) 0
    melt::ngspice::cores
} -cleanup {
    unset ::env(MELT_JOBS)
} -returnCodes error -result {MELT_JOBS must be a positive integer, not '0'}

test runner-listing {listing mode prints the commands and runs nothing} -body {
    set melt::ngspice::listing 1
    set code [catch {melt::ngspice::run [dict create rc_listed [case_deck 2e-12]]} message]
    set melt::ngspice::listing 0
    list $code $message [file exists [file join $::melt::build run rc_listed ngspice.log]]
} -result {1 MELT_LISTED 0}

finish
