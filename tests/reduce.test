source [file join [file dirname [file normalize [info script]]] setup.tcl]

# a file of the cases folder with one line changed
proc altered {name from to} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "case $name holds no '$from'"
    }
    set path [file join [temporary altered] $name]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc near {value reference bound} {
    expr {abs($value - $reference) <= $bound * abs($reference)}
}

# a chain of resistors with capacitors to ground, as read_netlist gives it
proc chain {wire ohms farads} {
    set segments {}
    set ground {}
    set index 0
    foreach ohm $ohms farad $farads {
        lappend segments [dict create name R$wire[incr index] from $wire[expr {$index - 1}] to $wire$index ohm $ohm]
        dict set ground $wire$index $farad
    }
    return [dict create segments $segments ground $ground]
}

# the small ladder of reduce_small.spef
set small_net [dict create name reduce_small layer met1 length 25 width 0.14 neighbour_width 0.14]
set small_model [dict create resistance 892846.0 ground 4.6e-11 coupling 1.128e-10]
set small_totals [melt::reduce::wire_totals [melt::reduce::ladder $small_net $small_model 2]]

# the same totals with one figure of one wire scaled
proc scaled_totals {wire figure factor} {
    set totals $::small_totals
    dict set totals $wire $figure [expr {[dict get $totals $wire $figure] * $factor}]
    return $totals
}

# figures of met1_400 at 1 MHz, rounded
set case_net [dict create name met1_400 layer met1 length 400 width 0.14 neighbour_width 0.14]
set case_model [dict create resistance 892846.0 ground 4.607e-11 coupling 1.1282e-10]
set case_load 2.1417e-15

# SPEF reader and check

test spef-reads {the small SPEF reads back with every element in farads and ohms} -body {
    set nets [melt::reduce::read_spef [file join $cases reduce_small.spef]]
    set victim [dict get $nets victim]
    list [lsort [dict keys $nets]] [format %.6g [dict get $victim total]] [llength [dict get $victim ground]] \
        [llength [dict get $victim coupling]] [dict get $victim resistors] [dict get $victim pins]
} -result {{neighbour victim} 3.97e-15 3 3 {{drive:Y victim:1 11.1606} {victim:1 load:A 11.1606}} {drive:Y load:A}}

test spef-check-small {the small SPEF is all positive and matches its own ladder} -body {
    set found [melt::reduce::check_spef [file join $cases reduce_small.spef] reduce_small $small_totals]
    format %.6g [dict get $found neighbour coupling]
} -result 2.82e-15

test spef-negative {a negative capacitor fails even where the totals still match} -body {
    melt::reduce::check_spef [file join $cases reduce_negative.spef] reduce_negative $small_totals
} -returnCodes error -match glob -result {*victim holds victim:1 of -3.75e-16, which is not positive}

test spef-zero-resistor {a resistor of zero fails} -body {
    melt::reduce::check_spef [altered reduce_small.spef "2 neighbour:1 load_neighbour:A 11.1606" \
        "2 neighbour:1 load_neighbour:A 0"] reduce_small $small_totals
} -returnCodes error -match glob -result {*neighbour holds neighbour:1 load_neighbour:A of 0, which is not positive}

test spef-missing {a missing SPEF fails} -body {
    melt::reduce::check_spef [file join $cases reduce_absent.spef] reduce_absent $small_totals
} -returnCodes error -match glob -result {*cannot be read}

test spef-unparsed {a line that the reader does not know fails} -body {
    melt::reduce::read_spef [altered reduce_small.spef "*CAP\n1 drive:Y" "*CAP\n*P drive:Y O\n1 drive:Y"]
} -returnCodes error -match glob -result {*garbled capacitor line '\*P drive:Y O' in victim}

test spef-unparsed-header {an unknown header line fails} -body {
    melt::reduce::read_spef [altered reduce_small.spef "*L_UNIT 1 HENRY" "*L_UNIT 1 HENRY\n*NAME_MAP"]
} -returnCodes error -match glob -result {*unexpected line '\*NAME_MAP'}

test spef-garbled-number {a value that is no number fails} -body {
    melt::reduce::read_spef [altered reduce_small.spef "1 drive:Y victim:1 11.1606" "1 drive:Y victim:1 11.16x6"]
} -returnCodes error -match glob -result {*'11.16x6' is not a number*}

test spef-garbled-unit {a capacitance unit of ohms fails} -body {
    melt::reduce::read_spef [altered reduce_small.spef "*C_UNIT 1 FF" "*C_UNIT 1 OHM"]
} -returnCodes error -match glob -result {*garbled unit line*}

test spef-cut-short {a file that ends inside a net fails} -body {
    set path [altered reduce_small.spef "2 neighbour:1 load_neighbour:A 11.1606\n*END" \
        "2 neighbour:1 load_neighbour:A 11.1606"]
    melt::reduce::read_spef $path
} -returnCodes error -match glob -result {*ends inside net neighbour}

test spef-total {a net total that its capacitors do not add up to fails} -body {
    melt::reduce::check_spef [altered reduce_small.spef "*D_NET victim 3.97" "*D_NET victim 3.98"] \
        reduce_small $small_totals
} -returnCodes error -match glob -result {*victim totals 3.98e-15 F, but its capacitors add up to 3.97e-15 F}

test spef-total-edge {a net total 1.01e-5 off its capacitors fails above and below, 0.76e-5 passes} -body {
    lmap total {3.97004 3.96996 3.97003 3.96997} {
        catch {melt::reduce::check_spef [altered reduce_small.spef "*D_NET victim 3.97" "*D_NET victim $total"] \
            reduce_small $small_totals}
    }
} -result {1 1 0 0}

test spef-one-net {a SPEF without the neighbour fails} -body {
    set text [melt::read_text [file join $cases reduce_small.spef]]
    set path [file join [temporary one] one.spef]
    melt::write_text $path [string range $text 0 [string first "*D_NET neighbour" $text]-1]
    melt::reduce::check_spef $path reduce_small $small_totals
} -returnCodes error -match glob -result {*no net neighbour}

# totals against the extracted net

test totals-just-past {1.01 % off fails in every figure and wire, above and below} -body {
    set failures 0
    foreach wire {victim neighbour} {
        foreach figure {resistance ground coupling} {
            foreach factor {1.0101 0.9899} {
                if {[catch {melt::reduce::compare_totals reduce_small [scaled_totals $wire $figure $factor] \
                        $small_totals} message]
                        && [string match "net reduce_small: $wire $figure of the reduced net*outside 1 %" $message]} {
                    incr failures
                }
            }
        }
    }
    set failures
} -result 12

test totals-just-under {0.99 % off passes, above and below} -body {
    foreach wire {victim neighbour} {
        foreach figure {resistance ground coupling} {
            foreach factor {1.0099 0.9901} {
                melt::reduce::compare_totals reduce_small [scaled_totals $wire $figure $factor] $small_totals
            }
        }
    }
    set passed 1
} -result 1

test totals-swapped {the neighbour's totals are read from the neighbour's wire} -body {
    set netlist [melt::reduce::ladder $small_net $small_model 3]
    set segments [dict get $netlist segments]
    lset segments 3 [dict replace [lindex $segments 3] ohm 1.0]
    dict set netlist segments $segments
    dict set netlist ground n2 1e-15
    set totals [melt::reduce::wire_totals $netlist]
    list [format %.6g [dict get $totals victim resistance]] [format %.6g [dict get $totals neighbour resistance]] \
        [format %.6g [dict get $totals victim ground]] [format %.6g [dict get $totals neighbour ground]]
} -result {22.3211 15.8808 1.15e-15 1.76667e-15}

# moments

test moments-hand-chain {two sections to ground against a hand calculation} -body {
    # m1 = 100 x (1 + 2) fF + 200 x 2 fF = 0.7 ps; x2 at v1 = 100 x (1 fF x 0.3 ps
    # + 2 fF x 0.7 ps) = 0.17 ps^2, at v2 0.17 + 200 x 2 fF x 0.7 ps = 0.45 ps^2
    set netlist [dict merge [dict create name hand taps 3 coupling {}] [chain v {100 200} {1e-15 2e-15}]]
    dict set netlist ground v0 5e-15
    set found [melt::reduce::moments $netlist {v0 1.0} {} 2]
    list [near [dict get [lindex $found 0] v2] -0.7e-12 1e-12] [near [dict get [lindex $found 1] v1] 0.17e-24 1e-12] \
        [near [dict get [lindex $found 1] v2] 0.45e-24 1e-12]
} -result {1 1 1}

test moments-hand-coupled {two coupled sections with the neighbour grounded against a hand calculation} -body {
    # 100 ohm a section, 1 fF to ground at every node past the near ends and
    # 1 fF between facing nodes; x1 = -0.4, -0.6 ps on the victim and 0.2,
    # 0.3 ps on the neighbour, so m1 = 0.6 ps; x2 at the far end 0.25 + 100 x
    # (1 fF x 0.6 ps + 1 fF x 0.9 ps) = 0.4 ps^2
    set victim [chain v {100 100} {1e-15 1e-15}]
    set neighbour [chain n {100 100} {1e-15 1e-15}]
    set netlist [dict create name hand taps 3 segments [concat [dict get $victim segments] [dict get $neighbour segments]] \
        ground [dict merge [dict get $victim ground] [dict get $neighbour ground]] \
        coupling {{v1 n1 1e-15} {v2 n2 1e-15}}]
    set found [melt::reduce::far_moments $netlist 0.0]
    list [near [dict get $found m1] 0.6e-12 1e-12] [near [dict get $found m2] 0.4e-24 1e-12]
} -result {1 1}

test moments-load {a load at the far end adds R C_L to m1} -body {
    set netlist [dict merge [dict create name hand taps 2 coupling {}] [chain v 100 1e-15]]
    dict set netlist segments [concat [dict get $netlist segments] [dict get [chain n 100 1e-15] segments]]
    dict set netlist ground n1 1e-15
    set found [melt::reduce::far_moments $netlist 2e-15]
    list [near [dict get $found m1] 0.3e-12 1e-12] [near [dict get $found m2] 0.09e-24 1e-12]
} -result {1 1}

test moments-loop {resistors that form a loop fail} -body {
    set netlist [dict merge [dict create name hand taps 3 coupling {}] [chain v {100 200} {1e-15 2e-15}]]
    dict lappend netlist segments [dict create name Rv3 from v0 to v2 ohm 50]
    melt::reduce::moments $netlist {v0 1.0} {} 2
} -returnCodes error -match glob -result {net hand: the resistors at v2 form a loop*}

test moments-floating {a node without a resistive path to a fixed node fails} -body {
    set netlist [dict merge [dict create name hand taps 3 coupling {{v2 n5 1e-15}}] [chain v {100 200} {1e-15 2e-15}]]
    melt::reduce::moments $netlist {v0 1.0} {} 2
} -returnCodes error -match glob -result {net hand: node n5 has no resistive path*}

# the line's moments from fine ladders

test line-closed-form {an uncoupled line against m1 = RC/2 + R C_L and m2 = 5 (RC)^2 / 24 + 5 R^2 C C_L / 6 + (R C_L)^2} -body {
    set model [dict replace $case_model coupling 0.0]
    set line [melt::reduce::line_moments $case_net $model $case_load]
    set resistance [expr {[dict get $model resistance] * 400e-6}]
    set capacitance [expr {[dict get $model ground] * 400e-6}]
    set m1 [expr {$resistance * $capacitance / 2 + $resistance * $case_load}]
    set m2 [expr {5 * ($resistance * $capacitance) ** 2 / 24 + 5 * $resistance ** 2 * $capacitance * $case_load / 6 \
        + ($resistance * $case_load) ** 2}]
    list [near [dict get $line m1] $m1 1e-6] [near [dict get $line m2] $m2 1e-6]
} -result {1 1}

test line-extrapolated {the extrapolated m2 is a hundred times closer to the closed form than 1024 sections} -body {
    set model [dict replace $case_model coupling 0.0]
    set line [melt::reduce::line_moments $case_net $model $case_load]
    set fine [melt::reduce::ladder_moments $case_net $model $case_load 1024]
    set resistance [expr {[dict get $model resistance] * 400e-6}]
    set capacitance [expr {[dict get $model ground] * 400e-6}]
    set m2 [expr {5 * ($resistance * $capacitance) ** 2 / 24 + 5 * $resistance ** 2 * $capacitance * $case_load / 6 \
        + ($resistance * $case_load) ** 2}]
    expr {abs([dict get $line m2] - $m2) < abs([dict get $fine m2] - $m2) / 100}
} -result 1

test line-modal {a coupled line against the mean of its even and odd modes} -body {
    # with both near ends held by ideal sources the victim's response is half
    # the sum of a line of C_g and one of C_g + 2 C_c
    proc closed {resistance capacitance load} {
        list [expr {$resistance * $capacitance / 2 + $resistance * $load}] \
            [expr {5 * ($resistance * $capacitance) ** 2 / 24 + 5 * $resistance ** 2 * $capacitance * $load / 6 \
                + ($resistance * $load) ** 2}]
    }
    set line [melt::reduce::line_moments $case_net $case_model $case_load]
    set resistance [expr {[dict get $case_model resistance] * 400e-6}]
    lassign [closed $resistance [expr {[dict get $case_model ground] * 400e-6}] $case_load] even1 even2
    lassign [closed $resistance [expr {([dict get $case_model ground] + 2 * [dict get $case_model coupling]) * 400e-6}] \
        $case_load] odd1 odd2
    list [near [dict get $line m1] [expr {($even1 + $odd1) / 2}] 1e-6] [near [dict get $line m2] [expr {($even2 + $odd2) / 2}] 1e-6]
} -result {1 1}

# the section count

test sections-least {the least count within 1 % is taken and one fewer misses} -body {
    set line [melt::reduce::line_moments $case_net $case_model $case_load]
    set chosen [melt::reduce::least_sections met1_400 $line [list melt::reduce::ladder_moments $case_net $case_model $case_load]]
    set count [dict get $chosen sections]
    set fewer [melt::reduce::ladder_moments $case_net $case_model $case_load [expr {$count - 1}]]
    list $count [expr {abs([dict get $chosen m2_deviation]) <= 0.01}] \
        [expr {abs([melt::reduce::deviation [dict get $fewer m2] [dict get $line m2]]) > 0.01}]
} -result {5 1 1}

test sections-limit {a most count one below the least fails, naming the net} -body {
    set line [melt::reduce::line_moments $case_net $case_model $case_load]
    melt::reduce::least_sections met1_400 $line [list melt::reduce::ladder_moments $case_net $case_model $case_load] 4
} -returnCodes error -result {net met1_400: no ladder of up to 4 sections holds m1 and m2 within 1 % of the line's}

test sections-default-limit {a line that no ladder of up to 64 sections meets fails, naming the net} -body {
    set line [melt::reduce::line_moments $case_net $case_model $case_load]
    dict set line m1 [expr {[dict get $line m1] * 1.02}]
    melt::reduce::least_sections met1_400 $line [list melt::reduce::ladder_moments $case_net $case_model $case_load]
} -returnCodes error -result {net met1_400: no ladder of up to 64 sections holds m1 and m2 within 1 % of the line's}

# made-up moments a count, against a line of m1 = m2 = 1
proc table {rows sections} {
    lassign [lindex $rows [expr {$sections - 1}]] m1 m2
    dict create m1 $m1 m2 $m2
}

test sections-either-figure {the count waits for whichever figure misses, in both orders} -body {
    set line {m1 1.0 m2 1.0}
    set first {{1.02 1.005} {1.011 1.0} {1.0 1.0}}
    set second {{1.005 1.02} {1.0 1.011} {1.0 1.0}}
    list [dict get [melt::reduce::least_sections case $line [list table $first]] sections] \
        [dict get [melt::reduce::least_sections case $line [list table $second]] sections]
} -result {3 3}

test sections-edge {1.01 % misses and 0.99 % passes, above and below} -body {
    set line {m1 1.0 m2 1.0}
    list [dict get [melt::reduce::least_sections case $line [list table {{1.0101 1.0} {0.9901 1.0}}]] sections] \
        [dict get [melt::reduce::least_sections case $line [list table {{1.0 0.9899} {1.0 1.0099}}]] sections]
} -result {2 2}

test sections-first {the first count within the bound is kept though a later one misses} -body {
    set line {m1 1.0 m2 1.0}
    dict get [melt::reduce::least_sections case $line [list table {{1.02 1.02} {1.0 1.009} {1.0 1.012} {1.0 1.0}}]] sections
} -result 2

# the ladder and its model

test ladder-shape {each wire a chain of equal sections, the end nodes with half} -body {
    set netlist [melt::reduce::ladder $small_net $small_model 4]
    set first [lindex [dict get $netlist segments] 0]
    list [dict get $netlist taps] [llength [dict get $netlist segments]] [dict get $first name] \
        [dict get $first from] [dict get $first to] [format %.6g [dict get $first l_um]] \
        [format %.6g [expr {[dict get $netlist ground v0] / [dict get $netlist ground v1]}]] \
        [format %.6g [expr {[lindex [dict get $netlist coupling] end 2] / [lindex [dict get $netlist coupling] 1 2]}]]
} -result {5 8 Rv1 v0 v1 6.25 0.5 0.5}

test ladder-negative {a negative coupling of the fit fails, naming the net} -body {
    melt::reduce::ladder $small_net [dict replace $small_model coupling -1e-12] 2
} -returnCodes error -match glob -result {net reduce_small: per-unit-length coupling -1e-12 is negative}

test ladder-zero {a ground capacitance of zero fails} -body {
    melt::reduce::ladder $small_net [dict replace $small_model ground 0.0] 2
} -returnCodes error -match glob -result {net reduce_small: per-unit-length ground 0.0 is not positive}

test symmetric-edge {a neighbour 0.11 % off fails above and below, 0.09 % passes} -body {
    set results {}
    foreach figure {resistance ground coupling} {
        foreach factor {1.0011 0.9989} {
            set neighbour [dict replace $small_model $figure [expr {[dict get $small_model $figure] * $factor}]]
            lappend results [catch {melt::reduce::symmetric case $small_model $neighbour}]
            lappend results [catch {melt::reduce::symmetric case $neighbour $small_model}]
        }
        foreach factor {1.0009 0.9991} {
            set neighbour [dict replace $small_model $figure [expr {[dict get $small_model $figure] * $factor}]]
            lappend results [catch {melt::reduce::symmetric case $small_model $neighbour}]
        }
    }
    set results
} -result {1 1 1 1 0 0 1 1 1 1 0 0 1 1 1 1 0 0}

proc real_rows {rows} { lmap row $rows { lmap value $row { list $value 0.0 } } }

test wire-figures {victim and neighbour figures come from their own rows of the fitted R and C} -body {
    # U_F = -d [[0, R], [s C, 0]] with d = 2 m
    set fit [dict create poles {} residues {} \
        D [real_rows {{0 0 -4 0} {0 0 0 -6} {0 0 0 0} {0 0 0 0}}] \
        E [real_rows {{0 0 0 0} {0 0 0 0} {-10 2 0 0} {2 -14 0 0}}]]
    set fitted [melt::fit::fitted_per_unit_length $fit 2.0]
    set victim [melt::reduce::wire_figures $fitted 0]
    set neighbour [melt::reduce::wire_figures $fitted 1]
    lmap figure {resistance ground coupling} {
        list [format %.6g [dict get $victim $figure]] [format %.6g [dict get $neighbour $figure]]
    }
} -result {{2 3} {4 6} {1 1}}

test fitted-poles {real poles add -r / p to R and -r / p^2 to C} -body {
    set zero {{0 0 0 0} {0 0 0 0} {0 0 0 0} {0 0 0 0}}
    set fit [dict create poles {{-2.0 0.0} {-4.0 0.0}} \
        residues [list [real_rows {{0 0 -4 0} {0 0 0 -4} {0 0 0 0} {0 0 0 0}}] \
            [real_rows {{0 0 0 0} {0 0 0 0} {-32 0 0 0} {0 -32 0 0}}]] \
        D [real_rows {{0 0 -1 0} {0 0 0 -1} {0 0 0 0} {0 0 0 0}}] \
        E [real_rows {{0 0 0 0} {0 0 0 0} {-5 1 0 0} {1 -7 0 0}}]]
    set fitted [melt::fit::fitted_per_unit_length $fit 1.0]
    lmap key {resistance capacitance} {
        lmap row [dict get $fitted $key] { lmap value $row { format %.6g [expr {$value + 0.0}] } }
    }
} -result {{{3 0} {0 3}} {{3 -1} {-1 5}}}

test fitted-complex {a complex pole is refused} -body {
    set fit [dict create poles {{-2.0 1.0}} \
        residues [list [real_rows {{0 0 -4 0} {0 0 0 -4} {0 0 0 0} {0 0 0 0}}]] \
        D [real_rows {{0 0 -1 0} {0 0 0 -1} {0 0 0 0} {0 0 0 0}}] \
        E [real_rows {{0 0 0 0} {0 0 0 0} {-5 1 0 0} {1 -7 0 0}}]]
    melt::fit::fitted_per_unit_length $fit 1.0
} -returnCodes error -result {the fit holds a complex pole (-2.0, 1.0)}

# the built reduced nets

set kept [melt::nets::kept]
set load [melt::direct::receiver_capacitance]
set library [file join $::melt::build lib melt_tt_025C_1v80.lib]

foreach name $kept {
    test built-$name "the reduced SPEF of $name is all positive, the least ladder and within 1 % of the extracted net" -body {
        set path [melt::reduce::spef_path $name]
        set extracted [melt::reduce::wire_totals [melt::nets::read_netlist [melt::nets::netlist_path $name]]]
        melt::reduce::check_spef $path $name $extracted
        set net [melt::nets::entry $name]
        set model [melt::reduce::line_model $name]
        set line [melt::reduce::line_moments $net $model $load]
        set chosen [melt::reduce::least_sections $name $line [list melt::reduce::ladder_moments $net $model $load]]
        set written [llength [dict get [melt::reduce::read_spef $path] victim resistors]]
        expr {$written == [dict get $chosen sections] ? "least" : "$written sections written, [dict get $chosen sections] least"}
    } -result least

    test sta-$name "OpenSTA reads the reduced SPEF of $name without a warning and sees its capacitance" -body {
        set path [melt::reduce::spef_path $name]
        set environment [list MELT_LIBERTY=$library MELT_VERILOG=[melt::nets::verilog_path $name] \
            MELT_DESIGN=$name MELT_SPEF=$path]
        set output [exec env {*}$environment sta -no_init -no_splash -exit \
            [file join $::melt::root sta spef.tcl] 2>@1]
        set victim [dict get [melt::reduce::read_spef $path] victim]
        set expected 0.0
        foreach element [concat [dict get $victim ground] [dict get $victim coupling]] {
            set expected [expr {$expected + [lindex $element end] * 1e12}]
        }
        set problems {}
        if {[regexp -nocase -line {^.*(warning|error).*$} $output line]} {
            lappend problems "said '$line'"
        }
        if {[regexp -line {^ (victim|neighbour)$} $output]} {
            lappend problems "a wire is unannotated"
        }
        if {![regexp {Net victim\n Pin capacitance: \S+\n Wire capacitance: ([0-9.]+(?:e[+-]?[0-9]+)?)} $output -> wire]} {
            lappend problems "no wire capacitance of victim"
        } elseif {abs($wire / $expected - 1.0) > 1e-4} {
            lappend problems "wire capacitance $wire pF against $expected pF"
        }
        join $problems {; }
    } -result {}
}

test built-every-net {a reduced SPEF for every kept net} -body {
    set missing {}
    foreach name $kept {
        if {![file exists [melt::reduce::spef_path $name]]} {
            lappend missing $name
        }
    }
    list [llength $kept] $missing
} -result [list [llength [dict keys [melt::nets::config]]] {}]

finish
