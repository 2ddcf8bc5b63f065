source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Touchstone

test touchstone-round-trip {written data read back unchanged} -body {
    set data [dict create frequencies {1e6 2e6} matrices [list \
        [lrepeat 4 [lrepeat 4 {0.5 -0.25}]] [lrepeat 4 [lrepeat 4 {1e-17 3.5}]]]]
    set path [file join [temporary touchstone] case.y4p]
    melt::write_text $path [melt::sweep::touchstone_text $data "case"]
    set back [melt::sweep::read_touchstone $path]
    set value [lindex [dict get $back matrices] 1 3 2]
    list [dict get $back frequencies] [expr {[lindex $value 0] == 1e-17 && [lindex $value 1] == 3.5}] \
        [dict get $back ports]
} -result {{1000000 2000000} 1 4}

test touchstone-short-row {a frequency short of its last number fails} -body {
    melt::sweep::read_touchstone [file join $cases fit_short_row.y4p]
} -returnCodes error -match glob -result {*do not make whole frequencies of 4 ports*}

test touchstone-port-count {two-port data in a four-port file fails} -body {
    melt::sweep::read_touchstone [file join $cases fit_two_port.y4p]
} -returnCodes error -match glob -result {*do not make whole frequencies of 4 ports*}

test touchstone-no-option {a file without its option line fails} -body {
    melt::sweep::read_touchstone [file join $cases fit_no_option.y4p]
} -returnCodes error -match glob -result {*data before the option line}

test touchstone-other-option {S data in place of Y fails} -body {
    melt::sweep::read_touchstone [file join $cases fit_s_option.y4p]
} -returnCodes error -match glob -result {*not '# HZ Y RI R 1'}

test touchstone-missing {a missing file fails} -body {
    melt::sweep::read_touchstone [file join $cases fit_absent.y4p]
} -returnCodes error -match glob -result {*cannot be read}

test sweep-columns-garbled {a sweep column with a line short of a vector fails} -body {
    set dir [temporary columns]
    foreach column {1 2 3 4} {
        set channel [open [file join $dir column$column.txt] w]
        puts $channel " 1e6 1 0 1e6 0 0 1e6 0 0 1e6 0 0"
        puts $channel " 2e6 1 0 2e6 0 0 2e6 0 0 2e6 0"
        close $channel
    }
    melt::sweep::read_columns $dir
} -returnCodes error -match glob -result {*garbled line*}

test sweep-grid {a grid that stops before it starts fails} -body {
    melt::sweep::analysis {lin 10 2e9 1e9}
} -returnCodes error -match glob -result {*stops before it starts}

# the delay rule on made-up phases: two eigenvalues, each Im = -+ w tau
proc phases_of {frequencies taus} {
    set result {}
    foreach frequency $frequencies {
        set logs {}
        foreach tau $taus {
            lappend logs [list 0.0 [expr {-2.0 * acos(-1) * $frequency * $tau}]]
        }
        lappend result $logs
    }
    return $result
}
set grid {}
for {set f 1} {$f <= 100} {incr f} { lappend grid [expr {$f * 1e7}] }

test delay-constant {a phase linear in frequency gives its delay} -body {
    format %.4g [dict get [melt::fit::delay $grid [phases_of $grid {15.58e-9 -15.58e-9}]] tau]
} -result 1.558e-08

test delay-least {a delay of 1.01 ps counts and one of 0.99 ps does not} -body {
    list [expr {[dict get [melt::fit::delay $grid [phases_of $grid {1.01e-12}]] tau] > 0}] \
        [dict get [melt::fit::delay $grid [phases_of $grid {0.99e-12}]] tau]
} -result {1 0.0}

# a phase whose slope over the top decade spreads by the given share of its largest
proc spreading {frequencies tau share} {
    set top [lindex $frequencies end]
    set result {}
    foreach frequency $frequencies {
        set slope [expr {$tau * (1.0 - $share * ($top - $frequency) / (0.9 * $top))}]
        lappend result [list [list 0.0 [expr {-2.0 * acos(-1) * $frequency * $slope}]]]
    }
    return $result
}

test delay-spread {a slope that spreads 4.9 % over the top decade is a delay, 5.1 % is not} -body {
    list [expr {[dict get [melt::fit::delay $grid [spreading $grid 1e-9 0.049]] tau] > 0}] \
        [dict get [melt::fit::delay $grid [spreading $grid 1e-9 0.051]] tau]
} -result {1 0.0}

test delay-unequal {eigenvalues of unequal delays each keep their own, in both orders, and tau is the greater} -body {
    lmap taus {{10e-9 12e-9} {12e-9 10e-9}} {
        set result [melt::fit::delay $grid [phases_of $grid $taus]]
        list [lmap value [dict get $result delays] { format %.4g $value }] [format %.4g [dict get $result tau]]
    }
} -result {{{1e-08 1.2e-08} 1.2e-08} {{1e-08 1.2e-08} 1.2e-08}}

test delay-root {a phase that grows as the square root of frequency is no delay} -body {
    set phases {}
    foreach frequency $grid {
        lappend phases [list [list 1.0 [expr {-1e-4 * sqrt($frequency)}]]]
    }
    dict get [melt::fit::delay $grid $phases] tau
} -result 0.0

# agreement between lengths, on made-up analyses
proc made_up {name length entry} {
    set matrix [lrepeat 2 [lrepeat 2 [list [expr {$entry * $length}] 0.0]]]
    dict create name $name length $length top 2e6 \
        analysis [dict create frequencies {1e6 2e6} U [list $matrix $matrix]]
}

test length-worst-pair {the worst pair is found in either order of the nets} -body {
    set nets [list [made_up a 1e-4 1.0] [made_up b 2e-4 1.003] [made_up c 4e-4 0.99]]
    set one [melt::fit::length_agreement $nets]
    set other [melt::fit::length_agreement [lreverse $nets]]
    list [lsort [dict get $one pair]] [format %.4f [dict get $one share]] \
        [lsort [dict get $other pair]] [format %.4f [dict get $other share]]
} -result {{b c} 0.0130 {b c} 0.0130}

test length-one-net {a layer of one length has nothing to compare and fails} -body {
    melt::fit::length_agreement [list [made_up a 1e-4 1.0]]
} -returnCodes error -match glob -result {*is not two}

test length-grids {nets on different grids fail} -body {
    set other [made_up b 2e-4 1.0]
    dict set other analysis frequencies {1e6 1.5e6}
    melt::fit::length_agreement [list [made_up a 1e-4 1.0] $other]
} -returnCodes error -match glob -result {*different grids}

# groups of one width, on made-up analyses
proc made_up_at {name length entry width {spacing 0.14} {neighbour {}}} {
    if {$neighbour eq ""} {
        set neighbour $width
    }
    dict merge [made_up $name $length $entry] [dict create width $width spacing $spacing neighbour_width $neighbour]
}

test width-apart {two widths of one layer are never compared with each other, in either order} -body {
    # the two widths differ by a factor of 2 in U / d, and each agrees within itself
    set nets [list [made_up_at a 1e-4 1.0 0.14] [made_up_at b 2e-4 1.002 0.14] \
        [made_up_at c 1e-4 0.5 0.28] [made_up_at d 4e-4 0.5015 0.28]]
    list [melt::fit::agreement_lines met1 $nets] [melt::fit::agreement_lines met1 [lreverse $nets]]
} -result {{{per_unit_length_disagreement_pct_met1 = 0.1996} {per_unit_length_disagreement_pct_met1_w028 = 0.2991}} {{per_unit_length_disagreement_pct_met1 = 0.1996} {per_unit_length_disagreement_pct_met1_w028 = 0.2991}}}

test width-one-net {a width of one net gives a note and no figure, and the other widths keep theirs} -body {
    set nets [list [made_up_at a 1e-4 1.0 0.14] [made_up_at b 2e-4 1.003 0.14] [made_up_at c 4e-4 0.5 0.56]]
    set lines [melt::fit::agreement_lines met2 $nets]
    list [lindex $lines 0] [string match "no per_unit_length_disagreement_pct_met2_w056: c is the only net of met2 at 0.56 um width*" [lindex $lines 1]] \
        [regexp {^\s*[A-Za-z_]\w*\s*=} [lindex $lines 1]] [llength $lines]
} -result {{per_unit_length_disagreement_pct_met2 = 0.2991} 1 0 2}

test width-only-one {a layer whose every width has one net gives notes alone} -body {
    set lines [melt::fit::agreement_lines met1 [list [made_up_at a 1e-4 1.0 0.28] [made_up_at b 1e-4 1.0 0.56]]]
    list [llength $lines] [llength [lsearch -all -glob $lines "no per_unit_length_disagreement_pct_*"]]
} -result {2 2}

test width-names {the least width keeps the layer's name, and a spacing or neighbour off the group's gets its own} -body {
    set nets [list [made_up_at a 1e-4 1.0 0.28] [made_up_at b 1e-4 1.0 0.14] [made_up_at c 1e-4 1.0 0.28 0.28] \
        [made_up_at d 1e-4 1.0 0.28 0.14 0.14]]
    lsort [dict keys [melt::fit::width_groups met1 $nets]]
} -result {met1 met1_w028 met1_w028_n014 met1_w028_s028}

test width-spacing-apart {two spacings of one width are not compared} -body {
    set nets [list [made_up_at a 1e-4 1.0 0.14] [made_up_at b 2e-4 1.0 0.14] \
        [made_up_at c 1e-4 0.9 0.14 0.28] [made_up_at d 2e-4 0.9 0.14 0.28]]
    melt::fit::agreement_lines met1 $nets
} -result {{per_unit_length_disagreement_pct_met1 = 0.0000} {per_unit_length_disagreement_pct_met1_s028 = 0.0000}}

test width-missing {a net without its width fails} -body {
    set net [made_up_at a 1e-4 1.0 0.14]
    dict unset net width
    melt::fit::agreement_lines met1 [list [made_up_at b 1e-4 1.0 0.14] $net]
} -returnCodes error -result {a net of met1 has no width}

test width-garbled {a width that is no number fails} -body {
    melt::fit::agreement_lines met1 [list [made_up_at a 1e-4 1.0 0.14] [made_up_at b 1e-4 1.0 0.1x4]]
} -returnCodes error -result {net b: width '0.1x4' is not a positive number}

test width-off-hundredths {a width between hundredths of a micron has no figure name and fails} -body {
    melt::fit::width_groups met1 [list [made_up_at a 1e-4 1.0 0.14] [made_up_at b 1e-4 1.0 0.285]]
} -returnCodes error -result {0.285 um is not a whole number of hundredths of a micron}

test width-garbled-group {a garbled net within a group of two still fails} -body {
    set other [made_up_at b 2e-4 1.0 0.28]
    dict set other analysis frequencies {1e6 1.5e6}
    melt::fit::agreement_lines met1 [list [made_up_at a 1e-4 1.0 0.28] $other]
} -returnCodes error -match glob -result {*different grids}

# the built sweeps

test built-rc-no-delay {U_D = 0 on the 25 um and 3200 um nets of met1 and met2} -body {
    set found {}
    foreach name {met1_25 met1_3200 met2_25 met2_3200} {
        set analysis [melt::fit::analyse [melt::sweep::read_touchstone [melt::sweep::touchstone_path $name]]]
        lappend found $name [dict get $analysis tau]
    }
    set found
} -result {met1_25 0.0 met1_3200 0.0 met2_25 0.0 met2_3200 0.0}

test built-lossless {the peer's tabulated data give 15.58 ns within 0.1 %} -body {
    set tau [dict get [melt::fit::peer_analysis] tau]
    expr {abs($tau / 15.58e-9 - 1.0) < 0.001 ? "agrees" : "tau $tau"}
} -result agrees

test built-coarse-grid {the same peer on a 16.5 MHz grid is refused, naming a frequency} -body {
    set path [file join [temporary coarse] coarse.y4p]
    melt::sweep::run_peer {lin 61 16.5e6 1006.5e6} $path test_sweep_coarse
    melt::fit::analyse [melt::sweep::read_touchstone $path]
} -returnCodes error -match regexp -result {more than pi/2; refine the sweep below [0-9.e+]+ Hz}

test built-long-net-cut {the trusted band of met1_3200 ends where H's eigenvalues spread past 1e10} -body {
    set analysis [melt::fit::analyse [melt::sweep::read_touchstone [melt::sweep::touchstone_path met1_3200]]]
    set cut [dict get $analysis cut]
    expr {$cut > 5e9 && $cut < 2e11 ? "cut" : "cut at '$cut'"}
} -result cut

test built-per-unit-length {U / d of met1_400 at 1 MHz against sheet resistance over width and the extracted capacitance} -body {
    # U = -d [[0, R], [sC, 0]] per unit length, so R is -U(1,3) / d and C the
    # sum of a row of -U(3,1..2) / (s d)
    set analysis [melt::fit::analyse [melt::sweep::read_touchstone [melt::sweep::touchstone_path met1_400]]]
    set u [lindex [dict get $analysis U] 0]
    set frequency [lindex [dict get $analysis frequencies] 0]
    set length 400e-6
    set resistance [expr {-[lindex $u 0 2 0] / $length}]
    set capacitance [expr {-([lindex $u 2 0 1] + [lindex $u 2 1 1]) / (2 * acos(-1) * $frequency * $length)}]
    set totals [melt::nets::totals [melt::nets::read_netlist [melt::nets::netlist_path met1_400]]]
    set hand_resistance [expr {0.125 / 0.14e-6}]
    set hand_capacitance [expr {[dict get $totals ground] / $length}]
    list [expr {abs($resistance / $hand_resistance - 1) < 0.001}] [expr {abs($capacitance / $hand_capacitance - 1) < 0.001}]
} -result {1 1}

finish
