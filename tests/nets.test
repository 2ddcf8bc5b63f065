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

set ext_case [file join $cases nets_met1_25.ext]
set res_case [file join $cases nets_met1_25.res.ext]
set tech_case [file join $cases nets_extract.tech]
set net_case [dict create name met1_25 layer met1 length 25 width 0.14 spacing 0.14 \
    neighbour_width 0.14 use fit]

# readers

test ext-reads {capacitances of the .ext file in farads} -body {
    set ext [melt::nets::read_ext $ext_case]
    list [dict get $ext style] [format %.6g [dict get $ext nodes v0]] \
        [format %.6g [lindex [dict get $ext couplings] 0 2]] [lrange [lindex [dict get $ext couplings] 0] 0 1]
} -result {ngspice() 1.16237e-15 2.82051e-15 {v0 n0}}

test ext-missing {a missing .ext file fails} -body {
    melt::nets::read_ext [file join $cases nets_absent.ext]
} -returnCodes error -match glob -result {*cannot be read}

test ext-garbled-node {a node line cut short fails} -body {
    melt::nets::read_ext [altered nets_met1_25.ext {140000 10056 0 0 0 0 0 0 0 0 0 0
equiv "v0" "v5"} {140000 10056 0 0 0 0 0 0 0 0 0
equiv "v0" "v5"}]
} -returnCodes error -match glob -result {*garbled node line*}

test ext-garbled-number {a capacitance that is no number fails} -body {
    melt::nets::read_ext [altered nets_met1_25.ext {cap "v0" "n0" 2820.51} {cap "v0" "n0" 28x0.51}]
} -returnCodes error -match glob -result {*is not a number*}

test ext-unexpected {a line that a drawn wire does not give fails} -body {
    melt::nets::read_ext [altered nets_met1_25.ext {cap "v0" "n0" 2820.51} {fet nfet 0 0 0 0}]
} -returnCodes error -match glob -result {*unexpected line*}

test res-reads {rnodes and resistors of the .res.ext file in ohms} -body {
    set res [melt::nets::read_res_ext $res_case]
    list [dict size [dict get $res rnodes]] [llength [dict get $res resistors]] \
        [format %.6g [lindex [dict get $res resistors] 0 2]]
} -result {12 10 4.45982}

test res-missing {a missing .res.ext file fails} -body {
    melt::nets::read_res_ext [file join $cases nets_absent.res.ext]
} -returnCodes error -match glob -result {*cannot be read}

test res-garbled {a resist line without its value fails} -body {
    melt::nets::read_res_ext [altered nets_met1_25.res.ext {resist "v1" "v2" 4.46429} {resist "v1" "v2"}]
} -returnCodes error -match glob -result {*garbled resist line*}

test res-garbled-quote {a line that Tcl cannot split fails} -body {
    melt::nets::read_res_ext [altered nets_met1_25.res.ext {resist "v1" "v2" 4.46429} {resist "v1 "v2" 4.46429}]
} -returnCodes error -match glob -result {*garbled line*}

test res-no-scale {resistances without a scale line fail} -body {
    melt::nets::read_res_ext [altered nets_met1_25.res.ext {scale 1000 1 500000} {}]
} -returnCodes error -match glob -result {*garbled resist line*}

# sheet resistance from the technology file

test sheet-styles {each style and variant gives its own sheet resistance} -body {
    list [melt::nets::sheet_resistance $tech_case "ngspice()" metal1] \
        [melt::nets::sheet_resistance $tech_case "ngspice(hrhc)" metal2] \
        [melt::nets::sheet_resistance $tech_case "other()" metal1]
} -result {0.125 0.15 0.999}

test sheet-absent-variant {a variant that the file does not have fails} -body {
    melt::nets::sheet_resistance $tech_case "ngspice(si)" metal1
} -returnCodes error -match glob -result {*gives 0 sheet resistances*}

test sheet-twice {two sheet resistances for one plane fail} -body {
    melt::nets::sheet_resistance [altered nets_extract.tech " resist (allm2)/metal2 125" \
        " resist (allm2)/metal1 125"] "ngspice()" metal1
} -returnCodes error -match glob -result {*gives 2 sheet resistances*}

test sheet-no-section {a file without an extract section fails} -body {
    melt::nets::sheet_resistance [altered nets_extract.tech "\nextract\n" "\nnoextract\n"] "ngspice()" metal1
} -returnCodes error -match glob -result {*no extract section}

test sheet-kit {the kit's own file gives 125 mohm per square for met1 and met2} -body {
    list [melt::nets::sheet_resistance [melt::nets::tech_path] "ngspice()" metal1] \
        [melt::nets::sheet_resistance [melt::nets::tech_path] "ngspice()" metal2]
} -result {0.125 0.125}

# the extracted netlist

test netlist-build {one resistor a segment and the capacitances kept whole} -body {
    set netlist [melt::nets::build_netlist $net_case [melt::nets::read_ext $ext_case] \
        [melt::nets::read_res_ext $res_case]]
    set totals [melt::nets::totals $netlist]
    list [llength [dict get $netlist segments]] [dict get $netlist taps] \
        [format %.6g [dict get $totals ground]] [format %.6g [dict get $totals coupling]]
} -result {10 6 1.16237e-15 2.82051e-15}

test netlist-missing-rnode {a tap without an rnode fails} -body {
    melt::nets::build_netlist $net_case [melt::nets::read_ext $ext_case] \
        [melt::nets::read_res_ext [altered nets_met1_25.res.ext {rnode "v3" 0 564.102 3000 14 0} {}]]
} -returnCodes error -match glob -result {*no rnode for tap v3*}

test netlist-extra-resistor {a resistor off the tap chain fails} -body {
    melt::nets::build_netlist $net_case [melt::nets::read_ext $ext_case] \
        [melt::nets::read_res_ext [altered nets_met1_25.res.ext {resist "v3" "v4" 4.46429} \
            "resist \"v3\" \"v4\" 4.46429\nresist \"v1\" \"v3\" 8.9"]]
} -returnCodes error -match glob -result {*resistors off the tap chain*}

test netlist-round-trip {the written netlist reads back with every segment} -body {
    set netlist [melt::nets::build_netlist $net_case [melt::nets::read_ext $ext_case] \
        [melt::nets::read_res_ext $res_case]]
    set path [file join [temporary netlist] met1_25.spice]
    melt::write_text $path [melt::nets::spice_text $netlist $net_case]
    set back [melt::nets::read_netlist $path]
    set first [lindex [dict get $back segments] 0]
    list [dict get $back name] [dict get $back ports] [llength [dict get $back segments]] \
        [dict get $first name] [format %.6g [dict get $first l_um]] [format %.6g [dict get $first w_um]]
} -result {met1_25 {v0 v5 n0 n5} 10 Rv1 5 0.14}

test netlist-garbled {a resistor line without its width fails} -body {
    melt::nets::read_netlist [altered net_small.spice {Rv2 v1 v2 5.35714 met1 l=6u w=0.14u} \
        {Rv2 v1 v2 5.35714 met1 l=6u}]
} -returnCodes error -match glob -result {*garbled resistor line*}

test netlist-missing {a missing netlist fails} -body {
    melt::nets::read_netlist [file join $cases nets_absent.spice]
} -returnCodes error -match glob -result {*cannot be read}

# the resistance check

# a two-segment netlist whose resistances deviate by the given shares
proc deviating {first second} {
    set sheet 0.125
    set segments {}
    foreach {name share} [list Rv1 $first Rv2 $second] {
        lappend segments [dict create name $name ohm [expr {$sheet * 5.0 / 0.14 * (1.0 + $share)}] \
            l_um 5.0 w_um 0.14]
    }
    return [dict create name case segments $segments]
}

proc check_of {name first second} {
    return [dict merge [melt::nets::deviation [deviating $first $second] 0.125] [dict create name $name]]
}

test check-worst-segment {the worse segment is picked in both orders} -body {
    list [dict get [melt::nets::deviation [deviating 0.005 -0.015] 0.125] segment] \
        [dict get [melt::nets::deviation [deviating -0.015 0.005] 0.125] segment]
} -result {Rv2 Rv1}

test check-just-past {a deviation just past 2 % leaves the net out} -body {
    dict keys [melt::nets::misses [list [check_of met1_9 0.0201 0.0]]]
} -result {melt:spec:resistance_deviation_met1_9}

test check-just-past-low {a deviation just past -2 % leaves the net out} -body {
    dict keys [melt::nets::misses [list [check_of met1_9 0.0 -0.0201]]]
} -result {melt:spec:resistance_deviation_met1_9}

test check-just-under {a deviation just under 2 % keeps the net} -body {
    dict size [melt::nets::misses [list [check_of met1_9 0.0199 -0.0199]]]
} -result 0

test check-worst-net {the worse net is picked in both orders} -body {
    set low [check_of low 0.003 0.0]
    set high [check_of high 0.0 -0.012]
    list [dict get [melt::nets::worst [list $low $high]] name] \
        [dict get [melt::nets::worst [list $high $low]] name]
} -result {high high}

test check-halved-width {a halved width shows as a deviation of -50 %} -body {
    set netlist [deviating 0.0 0.0]
    set segments [dict get $netlist segments]
    lset segments 1 [dict replace [lindex $segments 1] w_um 0.07]
    dict set netlist segments $segments
    format %.1f [expr {[dict get [melt::nets::deviation $netlist 0.125] relative] * 100}]
} -result -50.0

test kept-summary {a net over the bound is not kept} -body {
    melt::nets::kept [file join $cases nets_summary.csv]
} -result {met1_25 met2_25}

test kept-garbled {a summary line short of a field fails} -body {
    melt::nets::kept [file join $cases nets_summary_garbled.csv]
} -returnCodes error -match glob -result {*garbled line*}

test kept-missing {a missing summary fails} -body {
    melt::nets::kept [file join $cases nets_absent.csv]
} -returnCodes error -match glob -result {*cannot be read}

# the built nets

set built_nets [dict keys [melt::nets::config]]

test built-every-net {every net of nets.csv was extracted and passed the check} -body {
    lsort [melt::nets::kept]
} -result [lsort $built_nets]

test built-capacitance-hand {met1_3200 against a hand calculation from the technology file's coefficients} -body {
    # coupling 44 aF/um / (0.14 um + 0.25 um) of sidewall; ground between area
    # (25.78 aF/um2 x 0.14 um) plus the outer fringe (40.57 aF/um) and plus both fringes
    set totals [melt::nets::totals [melt::nets::read_netlist [melt::nets::netlist_path met1_3200]]]
    set coupling [expr {[dict get $totals coupling] / 3200e-18}]
    set ground [expr {[dict get $totals ground] / 3200e-18}]
    set hand_coupling [expr {44.0 / (0.14 + 0.25)}]
    list [expr {abs($coupling / $hand_coupling - 1.0) < 0.005}] \
        [expr {$ground > 25.78 * 0.14 + 40.57 && $ground < 25.78 * 0.14 + 2 * 40.57}]
} -result {1 1}

test built-resistance-hand {met2_3200 totals 0.125 ohm x 3200 um / 0.14 um} -body {
    set totals [melt::nets::totals [melt::nets::read_netlist [melt::nets::netlist_path met2_3200]]]
    expr {abs([dict get $totals resistance] / (0.125 * 3200 / 0.14) - 1.0) < 0.001}
} -result 1

test built-spec-rows {signoff/melt.toml bounds every net at 2 %, one row each} -body {
    set channel [open [file join $::melt::root signoff melt.toml]]
    set text [read $channel]
    close $channel
    set rows [regexp -all -inline {name = "resistance_deviation_(\w+)"\nfigure = "nets.resistance_deviation_pct_(\w+)"\nmax = 2\n} $text]
    set names {}
    foreach {all name figure} $rows {
        if {$name eq $figure} {
            lappend names $name
        }
    }
    lsort $names
} -result [lsort $built_nets]

# every SPEF through OpenSTA, which must warn of nothing and see the whole net
set library [file join $::melt::build lib melt_tt_025C_1v80.lib]
foreach name $built_nets {
    test spef-$name "OpenSTA reads the SPEF of $name without a warning" -body {
        set environment [list MELT_LIBERTY=$library MELT_VERILOG=[melt::nets::verilog_path $name] \
            MELT_DESIGN=$name MELT_SPEF=[melt::nets::spef_path $name]]
        set output [exec env {*}$environment sta -no_init -no_splash -exit \
            [file join $::melt::root sta spef.tcl] 2>@1]
        set totals [melt::nets::totals [melt::nets::read_netlist [melt::nets::netlist_path $name]]]
        set expected [expr {([dict get $totals ground] + [dict get $totals coupling]) * 1e12}]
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

finish
