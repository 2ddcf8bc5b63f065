source [file join [file dirname [file normalize [info script]]] setup.tcl]

set levels [melt::cells::levels [melt::flow::header]]
set built $::melt::build

proc cycle_names {name} {
    lmap cycle [melt::direct::cycles [melt::cells::describe $name]] { dict get $cycle name }
}

proc point {slew_ns toggle_mhz} {
    dict create cell melt_inv_1 net net_small slew_ns $slew_ns toggle_mhz $toggle_mhz \
        slew [expr {$slew_ns * 1e-9}] toggle [expr {$toggle_mhz * 1e6}]
}

proc em_point {cell slew_ns neighbour {load_ff {}}} {
    dict merge [point $slew_ns 100] [dict create cell $cell neighbour $neighbour load_ff $load_ff]
}

# levels of the holder's input source of bench index at opposite=0 or 1
proc holder_levels {deck index opposite} {
    if {![regexp -line "^VHOLDIN${index}_A holdin${index}_a 0 PWL\\((.*)\\)\$" $deck -> pwl]} {
        return none
    }
    set levels {}
    foreach {time value} $pwl {
        lappend levels [format %g [expr [string map [list opposite $opposite] $value]]]
    }
    return $levels
}

proc em_deck {cell points {far {}}} {
    set net [melt::direct::read_net net_small [file join $::cases net_small.spice]]
    dict get [melt::direct::session $cell $net $points $::levels 2e-15 {} $far] deck
}

# a finished job of melt_inv_1 on one segment, with its log written here
proc fake_session {job log} {
    set dir [file join $::melt::build run $job]
    file mkdir $dir
    set channel [open [file join $dir ngspice.log] w]
    puts $channel $log
    close $channel
    set timed [dict merge [point 0.1 100] [melt::direct::timing $::levels [point 0.1 100]]]
    dict create job $job cell melt_inv_1 net net_small segments {1 rv1} vdd 1.8 \
        cycles [melt::direct::cycles [melt::cells::describe melt_inv_1]] points [list $timed]
}

proc fake_log {simulated half end figures} {
    return "MELTBEGIN 0\nMELTPOINT 0 simulated $simulated\nMELTPOINT 0 0_half $half 0_end $end\nMELTPOINT 0 $figures\nMELTEND"
}

set figures "0_1_max 1e-4 0_1_min -3e-4 0_1_rms 5e-5 0_1_forward 8e-14 0_1_backward 9e-14"

# cycles
test cycles-inverter {an inverter has one cycle, A rising first} -body {
    set cycle [lindex [melt::direct::cycles [melt::cells::describe melt_inv_1]] 0]
    list [cycle_names melt_inv_1] [dict get $cycle from] [dict get $cycle to] \
        [dict get $cycle first] [dict get $cycle second]
} -result {{{A rise}} {A 0} {A 1} fall rise}

test cycles-nand {melt_nand2_1 has three cycles, one with both inputs together} -body {
    cycle_names melt_nand2_1
} -result {{A+B rise} {B rise with A=1} {A rise with B=1}}

test cycles-three-state {melt_ebufn_1 has its drive cycle and one cycle for each enable} -body {
    lmap cycle [melt::direct::cycles [melt::cells::describe melt_ebufn_1]] {
        list [dict get $cycle name] [dict get $cycle kind] [dict get $cycle first] [dict get $cycle second]
    }
} -result {{{A rise with TE_B=0} drive rise fall} {{TE_B fall with A=0} enable fall fall} {{A rise+TE_B fall} enable rise rise} {{A+TE_B fall} enable fall fall} {{TE_B fall with A=1} enable rise rise}}

# the shipped list
test config-shipped {the shipped list holds every cell on a verification net of each layer, and verification nets alone} -body {
    set nets [melt::nets::config]
    set problems {}
    set layers {}
    foreach point [melt::direct::config] {
        set net [dict get $nets [dict get $point net]]
        if {[dict get $net use] ne "verify"} {
            lappend problems "[dict get $point net] is a net of the fit"
        }
        dict lappend layers [dict get $point cell] [dict get $net layer]
    }
    foreach cell [melt::flow::cell_names] {
        foreach layer {met1 met2} {
            if {![dict exists $layers $cell] || $layer ni [dict get $layers $cell]} {
                lappend problems "$cell has no point on $layer"
            }
        }
    }
    join $problems {; }
} -result {}

test config-small {a list is read into slews in seconds and toggle rates in hertz} -body {
    lmap point [melt::direct::config [file join $cases direct_small.csv]] {
        list [dict get $point cell] [dict get $point net] [format %.6g [dict get $point slew]] \
            [format %.6g [dict get $point toggle]]
    }
} -result {{melt_inv_1 net_small 1e-10 1e+08} {melt_nand2_1 net_small 5e-11 2e+08} {melt_inv_1 net_small 2e-10 1e+08}}

test config-missing {a missing list fails} -body {
    melt::direct::config [file join $cases direct_absent.csv]
} -returnCodes error -match glob -result {direct reference list *direct_absent.csv cannot be read}

test config-header {a list with another first line fails} -body {
    melt::direct::config [file join $cases direct_header.csv]
} -returnCodes error -match glob -result {*direct_header.csv: the first line must be 'cell,net,slew_ns,toggle_mhz'}

test config-garbled {a line short of a field fails} -body {
    melt::direct::config [file join $cases direct_garbled.csv]
} -returnCodes error -match glob -result {*direct_garbled.csv: garbled line 'melt_inv_1,net_small,0.1'}

test config-number {a slew that is no number fails} -body {
    melt::direct::config [file join $cases direct_number.csv]
} -returnCodes error -match glob -result {*direct_number.csv: melt_inv_1 on net_small has slew_ns 'fast', which is not a positive number}

test config-cell {an unknown cell fails} -body {
    melt::direct::config [file join $cases direct_cell.csv]
} -returnCodes error -match glob -result {*direct_cell.csv: cell melt_xor_9 is not listed in *}

test config-twice {a point listed twice fails, however its slew is written} -body {
    melt::direct::config [file join $cases direct_twice.csv]
} -returnCodes error -match glob -result {*direct_twice.csv: melt_inv_1 on net_small at 0.10 ns and 100 MHz is listed twice}

test config-empty {a list without points fails} -body {
    melt::direct::config [file join $cases direct_empty.csv]
} -returnCodes error -match glob -result {*direct_empty.csv: no points}

# the em bench's list
test em-config-small {an em list is read with its neighbours and loads} -body {
    lmap point [melt::direct::em_config [file join $cases em_small.csv]] {
        list [dict get $point cell] [dict get $point net] [format %.6g [dict get $point slew]] \
            [dict get $point neighbour] [dict get $point load_ff]
    }
} -result {{melt_inv_1 met1_300 7e-11 quiet {}} {melt_inv_1 met1_300 7e-11 opposite {}} {melt_nand2_1 met2_25 3.5e-10 opposite 150} {melt_nand2_1 met2_25 3.5e-10 opposite 20}}

test em-config-column {an em list without its load_ff column fails} -body {
    melt::direct::em_config [file join $cases em_column.csv]
} -returnCodes error -match glob -result {*em_column.csv: the first line must be 'cell,net,slew_ns,toggle_mhz,neighbour,load_ff'}

test em-config-neighbour {an unknown neighbour stimulus fails} -body {
    melt::direct::em_config [file join $cases em_neighbour.csv]
} -returnCodes error -match glob -result {*em_neighbour.csv: melt_inv_1 on met1_300 has neighbour 'aggressor', not quiet or opposite}

test em-config-distributed-load {a load on a net other than the shortest of its layer fails} -body {
    melt::direct::em_config [file join $cases em_distributed_load.csv]
} -returnCodes error -match glob -result {*em_distributed_load.csv: melt_inv_1 on met1_300 has a load of 20 fF, but only the shortest net of met1 (met1_25) takes a lumped load}

test em-config-negative {a negative load fails} -body {
    melt::direct::em_config [file join $cases em_negative.csv]
} -returnCodes error -match glob -result {*em_negative.csv: melt_inv_1 on met1_25 has load_ff '-20', which is not a positive number}

test em-config-net {a net that the net list does not hold fails} -body {
    melt::direct::em_config [file join $cases em_net.csv]
} -returnCodes error -match glob -result {*em_net.csv: net net_small is not listed in *nets.csv}

test em-config-twice {an em point listed twice fails, however its numbers are written} -body {
    melt::direct::em_config [file join $cases em_twice.csv]
} -returnCodes error -match glob -result {*em_twice.csv: melt_inv_1 on met1_25 at 0.070 ns and 100 MHz with 20.0 fF in all, neighbour quiet is listed twice}

test em-config-shipped {the shipped em list holds each neighbour, both lumped layers, held-out lengths and table entries on the shortest nets} -body {
    set nets [melt::nets::config]
    set short [dict values [melt::direct::short_nets $nets]]
    set table [lindex [melt::em::slews [melt::cells::levels [melt::flow::header]] 100e6] 0]
    set problems {}
    set seen {}
    foreach point [melt::direct::em_config] {
        set net [dict get $nets [dict get $point net]]
        if {[dict get $point load_ff] eq ""} {
            set slew [expr {[dict get $point slew_ns] * 1e-9}]
            set entry [llength [lmap value $table { expr {abs($value / $slew - 1) < 1e-3 ? 1 : [continue]} }]]
            if {[dict get $net use] ne "verify" && !([dict get $point net] in $short && $entry)} {
                lappend problems "[dict get $point net] at [dict get $point slew_ns] ns is a net of the fit off the table's entries"
            }
            if {[dict get $net use] ne "verify"} {
                dict set seen entries 1
            }
        } else {
            dict set seen lumped [dict get $net layer] 1
        }
        dict set seen neighbour [dict get $point neighbour] 1
    }
    list [join $problems {; }] [lsort [dict keys [dict get $seen neighbour]]] [lsort [dict keys [dict get $seen lumped]]] \
        [dict exists $seen entries]
} -result {{} {opposite quiet} {met1 met2} 1}

# the full ramp of 1.5 ns slew is 2.5 ns, a quarter of 100 MHz
test ramp-past {a slew whose full ramp just exceeds a quarter of the period is refused} -body {
    melt::direct::timing $levels [point 1.5001 100]
} -returnCodes error -result {melt_inv_1 on net_small at 1.5001 ns and 100 MHz: the full input ramp of 2.5 ns exceeds a quarter of the period (2.5 ns)}

test ramp-under {a slew whose full ramp is just under a quarter of the period is taken} -body {
    set timing [melt::direct::timing $levels [point 1.4999 100]]
    list [format %.5g [dict get $timing rise]] [format %.5g [dict get $timing period]]
} -result {2.4998e-09 1e-08}

# worst of two
test peak-orders {the peak is the larger magnitude, whichever sign carries it} -body {
    list [melt::direct::peak 3e-4 -1e-4] [melt::direct::peak 1e-4 -3e-4]
} -result {0.0003 0.0003}

test average-orders {the average takes the larger charge, whichever direction carries it} -body {
    list [format %.6g [melt::direct::average 2e-15 1e-15 1e-8]] [format %.6g [melt::direct::average 1e-15 2e-15 1e-8]]
} -result {2e-07 2e-07}

# settling, 1 % of 1.8 V is 18 mV
test settled-inside {a far end just within 1 % of either rail passes} -body {
    melt::direct::check_settled demo 1.7821 1.8 1.8
    melt::direct::check_settled demo 0.0179 0.0 1.8
} -result {}

test settled-past-high {a far end just past 1 % below the high rail fails} -body {
    melt::direct::check_settled demo 1.7819 1.8 1.8
} -returnCodes error -result {demo: the victim far end is at 1.782 V, not within 1 % of the 1.8 V rail}

test settled-past-low {a far end just past 1 % above the low rail fails} -body {
    melt::direct::check_settled demo 0.0181 0.0 1.8
} -returnCodes error -result {demo: the victim far end is at 0.0181 V, not within 1 % of the 0.0 V rail}

test rest-inside {a released victim whose ends are just within 1 % of the supply is at rest} -body {
    melt::direct::check_rest demo 1.8300 1.8121 1.8
} -result {}

test rest-past {a released victim whose ends are just past 1 % of the supply apart fails} -body {
    melt::direct::check_rest demo 1.8300 1.8119 1.8
} -returnCodes error -result {demo: the released victim is not at rest, with its far end at 1.83 V and its near end at 1.812 V}

# netlists
test net-small {the victim segments of a net, in order} -body {
    dict get [melt::direct::read_net net_small [file join $cases net_small.spice]] segments
} -result {1 rv1 2 rv2 3 rv3}

test net-reversed {a victim segment written from its far tap fails} -body {
    melt::direct::read_net net_small [file join $cases direct_reversed.spice]
} -returnCodes error -match glob -result {*direct_reversed.spice: segment Rv2 runs from v2 to v1, not from v1 to v2}

test net-ports {a subcircuit with its ports out of order fails} -body {
    melt::direct::read_net net_small [file join $cases direct_ports.spice]
} -returnCodes error -match glob -result {*direct_ports.spice: the subcircuit line must be '.subckt net_small v0 v3 n0 n3'}

test deck-nand {a session of melt_nand2_1 holds a testbench for each cycle and saves every victim segment} -body {
    set net [melt::direct::read_net net_small [file join $cases net_small.spice]]
    set session [melt::direct::session melt_nand2_1 $net [list [point 0.1 100]] $levels 2e-15]
    set deck [dict get $session deck]
    list [regexp -all -line {^XNET[0-9]+ } $deck] [regexp -all -line {^XHOLD[0-9]+ vdd vss vss vdd vdd side[0-9]+ melt_inv_1$} $deck] \
        [regexp -all {@r\.xnet[0-9]+\.rv[0-9]+\[i\]} [join [regexp -all -inline -line {^  save .*$} $deck]]] \
        [regexp -line {^\.include \S+/models/tt\.spice$} $deck] [regexp -line {^set num_threads=1$} $deck]
} -result {3 3 9 1 1}

# the neighbour's stimulus; the holder inverts, so its input follows the
# victim's output and the neighbour goes the other way
test opposite-buffer {a victim rise gives a rising holder input, so a neighbour fall, and back} -body {
    set deck [em_deck melt_buf_1 [list [em_point melt_buf_1 0.1 opposite]]]
    list [holder_levels $deck 0 1] [holder_levels $deck 0 0] \
        [regexp -line {^XHOLD0 holdin0_a vss vss vdd vdd side0 melt_inv_1$} $deck]
} -result {{0 0 1.8 1.8 0} {1.8 1.8 1.8 1.8 1.8} 1}

test opposite-inverter {a victim fall gives a falling holder input, so a neighbour rise, and back} -body {
    set deck [em_deck melt_inv_1 [list [em_point melt_inv_1 0.1 opposite]]]
    list [holder_levels $deck 0 1] [holder_levels $deck 0 0]
} -result {{1.8 1.8 0 0 1.8} {1.8 1.8 1.8 1.8 1.8}}

test opposite-enable {the enable cycles of melt_ebufn_1 keep the neighbour quiet} -body {
    set deck [em_deck melt_ebufn_1 [list [em_point melt_ebufn_1 0.1 opposite]]]
    list [holder_levels $deck 0 1] [lmap index {1 2 3 4} { holder_levels $deck $index 1 }] \
        [regexp -all -line {^XHOLD[1-4] vdd vss vss vdd vdd side[1-4] melt_inv_1$} $deck] \
        [regexp -all -line {^  meas tran side_half_[0-9]+ } $deck]
} -result {{0 0 1.8 1.8 0} {none none none none} 4 1}

test opposite-points {each point of a session sets its own stimulus} -body {
    set deck [em_deck melt_inv_1 [list [em_point melt_inv_1 0.1 quiet] [em_point melt_inv_1 0.2 opposite]]]
    list [regexp -line {^let opposites\[0\] = 0\.000000e\+00$} $deck] \
        [regexp -line {^let opposites\[1\] = 1\.000000e\+00$} $deck] \
        [regexp -line {^  alterparam opposite = \$&opposite_now$} $deck] \
        [regexp -line {^\.param .* opposite=0$} $deck]
} -result {1 1 1 1}

test quiet-deck {a session of quiet points writes the deck of the direct reference} -body {
    set plain [em_deck melt_nand2_1 [list [point 0.1 100] [point 0.2 100]]]
    set quiet [em_deck melt_nand2_1 [list [em_point melt_nand2_1 0.1 quiet] [em_point melt_nand2_1 0.2 quiet]]]
    list [string equal $plain $quiet] [regexp {opposite|holdin|CLOAD} $quiet]
} -result {1 0}

test lumped-deck {a lumped load stands at the victim's far end of every bench} -body {
    set deck [em_deck melt_nand2_1 [list [em_point melt_nand2_1 0.1 quiet 20]] 1e-14]
    regexp -all -line {^CLOAD[0-9]+ far[0-9]+ 0 1\.000000e-14$} $deck
} -result 3

# net_small holds 0.83388 fF to ground and 2.03076 fF to its neighbour
test lumped-under {a total load just under the victim wire's own fails} -body {
    melt::direct::far_load [melt::direct::read_net net_small [file join $cases net_small.spice]] 2.864
} -returnCodes error -result {net net_small: a total load of 2.864 fF is below the victim wire's own 2.865 fF}

test lumped-over {a total load just over the victim wire's own leaves the rest at the far end} -body {
    set far [melt::direct::far_load [melt::direct::read_net net_small [file join $cases net_small.spice]] 2.865]
    format %.3g [expr {$far * 1e15}]
} -result 0.00036

# a finished session, read from its log
set ::melt::build [temporary direct]

test rows-good {the figures of a segment, in microamperes and femtocoulombs} -body {
    set row [lindex [melt::direct::rows [fake_session good [fake_log 1.02e-8 1e-6 1.8 $figures]]] 0]
    set values [lmap column {peak_ua rms_ua average_ua charge_positive_fc charge_negative_fc} {
        format %.6g [dict get $row $column]
    }]
    list [dict get $row vector] [dict get $row segment] {*}$values
} -result {{A rise} 1 300 50 9 80 90}

test rows-short {a run that ends before the cycle fails} -body {
    melt::direct::rows [fake_session short [fake_log 1.0e-8 1e-6 1.8 $figures]]
} -returnCodes error -match glob -result {job short, point 0 (melt_inv_1 on net_small at 0.1 ns and 100 MHz): the run ends at 1.0e-8 s, before the cycle ends at 1.01e-8 s (log *short/ngspice.log)}

test rows-unsettled {a far end short of the rail at the end of the cycle fails} -body {
    melt::direct::rows [fake_session unsettled [fake_log 1.02e-8 1e-6 1.78 $figures]]
} -returnCodes error -result {job unsettled, point 0 (melt_inv_1 on net_small at 0.1 ns and 100 MHz), A rise, at t0 + T: the victim far end is at 1.78 V, not within 1 % of the 1.8 V rail}

test rows-nan {a measurement that is not a number fails} -body {
    melt::direct::rows [fake_session nan [fake_log 1.02e-8 1e-6 1.8 [string map {5e-5 nan} $figures]]]
} -returnCodes error -match glob -result {job nan, point 0: measurement 0_1_rms is missing or not a number ('nan')*}

test rows-missing {a missing measurement fails} -body {
    melt::direct::rows [fake_session missing [fake_log 1.02e-8 1e-6 1.8 [string map {"0_1_rms 5e-5 " ""} $figures]]]
} -returnCodes error -match glob -result {job missing, point 0: measurement 0_1_rms is missing *}

test rows-negative {a negative charge of one direction fails} -body {
    melt::direct::rows [fake_session negative [fake_log 1.02e-8 1e-6 1.8 [string map {8e-14 -8e-14} $figures]]]
} -returnCodes error -match glob -result {*, A rise, segment 1: a charge of one direction is negative *}

test write-atomic {the table is written whole, with no partial file left} -body {
    set path [file join $::melt::build direct direct.csv]
    set row [lindex [melt::direct::rows [fake_session written [fake_log 1.02e-8 1e-6 1.8 $figures]]] 0]
    melt::direct::write_rows $path [list $row]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [file exists $path.partial] $text
} -result {0 {cell,net,slew_ns,toggle_mhz,vector,segment,peak_ua,rms_ua,average_ua,charge_positive_fc,charge_negative_fc
melt_inv_1,net_small,0.1,100,A rise,1,300,50,9,80,90
}}

proc fake_opposite {job side_half side_end} {
    set session [fake_session $job [string map [list MELTEND "MELTPOINT 0 0_side_half $side_half 0_side_end $side_end\nMELTEND"] \
        [fake_log 1.02e-8 1e-6 1.8 $::figures]]]
    dict set session switching 1
    dict set session points [list [dict merge [lindex [dict get $session points] 0] \
        [dict create neighbour opposite load_ff {}]]]
}

test rows-opposite {an opposite neighbour just within 1 % of its rails passes, and its rows say so} -body {
    set row [lindex [melt::direct::rows [fake_opposite opposite_inside 1.7821 0.0179]] 0]
    list [dict get $row neighbour] [dict get $row load_ff] [format %.6g [dict get $row average_ua]]
} -result {opposite {} 9}

test rows-opposite-half {an opposite neighbour just past 1 % below its high rail at T/2 fails} -body {
    melt::direct::rows [fake_opposite opposite_half 1.7819 0.0179]
} -returnCodes error -result {job opposite_half, point 0 (melt_inv_1 on net_small at 0.1 ns and 100 MHz, neighbour opposite), A rise, at t0 + T/2: the neighbour far end is at 1.782 V, not within 1 % of the 1.8 V rail}

test rows-opposite-end {an opposite neighbour just past 1 % above its low rail at T fails} -body {
    melt::direct::rows [fake_opposite opposite_end 1.7821 0.0181]
} -returnCodes error -result {job opposite_end, point 0 (melt_inv_1 on net_small at 0.1 ns and 100 MHz, neighbour opposite), A rise, at t0 + T: the neighbour far end is at 0.0181 V, not within 1 % of the 0.0 V rail}

test rows-opposite-missing {an opposite neighbour whose far end was not measured fails} -body {
    set session [fake_session opposite_missing [fake_log 1.02e-8 1e-6 1.8 $figures]]
    dict set session switching 1
    melt::direct::rows $session
} -returnCodes error -match glob -result {job opposite_missing, point 0: measurement 0_side_half is missing *}

set ::melt::build $built

test run-unextracted {a net that has not been extracted stops the step before any run} -body {
    melt::direct::run [file join $cases direct_small.csv]
} -returnCodes error -match glob -result {net net_small has not been extracted (*net_small.spice is missing)}

# results as the report reads them
test read-rows {the rows of a results file come back with their figures} -body {
    lmap row [melt::direct::read_rows [file join $cases direct_rows.csv]] { dict get $row peak_ua }
} -result {323.1 170.2}

test read-rows-nan {a figure of nan fails} -body {
    melt::direct::read_rows [file join $cases direct_rows_nan.csv]
} -returnCodes error -match glob -result {*peak_ua is 'nan'*}

test read-rows-missing {a missing results file fails} -body {
    melt::direct::read_rows [file join $cases direct_absent.csv]
} -returnCodes error -match glob -result {*cannot be read}

test em-read-rows {the rows of the em results come back with their stimulus and load} -body {
    lmap row [melt::direct::em_read_rows [file join $cases em_rows.csv]] {
        list [dict get $row neighbour] [dict get $row load_ff] [dict get $row peak_ua]
    }
} -result {{opposite {} 301.2} {quiet 20 150.3}}

test em-read-rows-neighbour {an em results row with an unknown neighbour fails} -body {
    melt::direct::em_read_rows [file join $cases em_rows_neighbour.csv]
} -returnCodes error -match glob -result {*em_rows_neighbour.csv: the row of melt_inv_1 on met1_300, A rise, segment 1 has neighbour 'aggressor' and load_ff ''}

test worst-row {the worst way is picked in both orders, each figure on its own} -body {
    set rows [melt::direct::read_rows [file join $cases direct_rows.csv]]
    set reversed [lreverse $rows]
    list [dict get [melt::direct::worst_row $rows peak_ua] vector] \
        [dict get [melt::direct::worst_row $reversed peak_ua] vector] \
        [dict get [melt::direct::worst_row $rows rms_ua] vector] \
        [dict get [melt::direct::worst_row $reversed rms_ua] vector]
} -result {{A+B rise} {A+B rise} {B rise with A=1} {B rise with A=1}}

# The charge through the first victim segment over one edge is C V, where
# C holds every capacitance past tap 0 and the receiver, once the neighbour
# has returned to ground. The settling check lets it fall short by 1 %. Each
# input edge also pushes charge through the driver's gate-drain capacitance
# into the net and back, which adds to the charge of one direction. The
# driver's pin capacitance counts that capacitance twice (Miller), so the two
# edges add at most the pin capacitance times V. The driver is melt_inv_1,
# whose pin is also the receiver.
# the elapsed times of a session run with its usage

proc usage_log {values} {
    join [lmap value $values { format "Total elapsed time (seconds) = %s " $value }] "\nMELTPOINT 0 simulated 1e-8\n"
}

test elapsed-two {the time at loading and at the end are read in their order} -body {
    melt::direct::elapsed_in [usage_log {0.25 3.5}] test.log
} -result {loaded 0.25 total 3.5}

test elapsed-count {one or three elapsed times fail} -body {
    list [catch {melt::direct::elapsed_in [usage_log {0.25}] one.log} one] $one \
        [catch {melt::direct::elapsed_in [usage_log {0.25 1 2}] three.log} three] $three
} -result {1 {one.log: 1 total elapsed times, not two (loaded and at the end)} 1 {three.log: 3 total elapsed times, not two (loaded and at the end)}}

test elapsed-garbled {a time that is no number, or a loading past the end, fails} -body {
    list [catch {melt::direct::elapsed_in [usage_log {nan 3.5}] nan.log} one] $one \
        [catch {melt::direct::elapsed_in [usage_log {3.6 3.5}] late.log} two] $two \
        [catch {melt::direct::elapsed_in [usage_log {3.5 3.5}] equal.log} three] $three
} -result {1 {nan.log: the elapsed time 'nan' is not a number} 1 {late.log: the elapsed time at loading (3.6 s) is not within the total (3.5 s)} 0 {loaded 3.5 total 3.5}}

test hand-average {the average current of the first segment of melt_inv_1 on met1_300 is C V f} -body {
    set path [melt::nets::netlist_path met1_300]
    set netlist [melt::nets::read_netlist $path]
    set pin [melt::direct::receiver_capacitance]
    set row {}
    foreach candidate [melt::direct::read_rows] {
        if {[dict get $candidate cell] eq "melt_inv_1" && [dict get $candidate net] eq "met1_300"
                && [dict get $candidate segment] == 1 && [dict get $candidate slew_ns] == 0.1
                && [dict get $candidate toggle_mhz] == 100} {
            set row $candidate
        }
    }

    set capacitance $pin
    dict for {node farad} [dict get $netlist ground] {
        if {[regexp {^v([0-9]+)$} $node -> tap] && $tap > 0} {
            set capacitance [expr {$capacitance + $farad}]
        }
    }
    foreach pair [dict get $netlist coupling] {
        if {[regexp {^v([0-9]+)$} [lindex $pair 0] -> tap] && $tap > 0} {
            set capacitance [expr {$capacitance + [lindex $pair 2]}]
        }
    }
    set hand [expr {$capacitance * [dict get $levels vdd] * 100e6 * 1e6}]
    set ratio [expr {[dict get $row average_ua] / $hand}]
    set low [expr {1.0 - $melt::direct::settle}]
    set high [expr {1.0 + $pin / $capacitance}]
    expr {[dict get $row segment] == 1 && $ratio >= $low && $ratio <= $high ? "agrees" : "ratio $ratio, bounds $low to $high"}
} -result agrees

# With the neighbour swinging the other way, the charge through the first
# victim segment over one edge is (Cg + 2 Cc) V plus the receiver's pin,
# short of the share of tap 0, which lies before the segment. The settling
# checks let it fall short by 1 % more. The input edges of the driver and of
# the holder push charge through their gate-drain capacitances, at most their
# pin capacitances times V. A quiet neighbour comes to about 0.6 of this.
test opposite-average {the average current of the first segment of melt_inv_4 on met1_400, neighbour opposite, is (Cg + 2 Cc) V f} -body {
    set name met1_400
    set net [melt::direct::extracted_net $name]
    set netlist [melt::nets::read_netlist [melt::nets::netlist_path $name]]
    set pin [melt::direct::receiver_capacitance]
    set driver 0.0
    foreach arc [dict get [melt::flow::load_cell melt_inv_4] arcs] {
        if {[dict exists $arc capacitance]} {
            set driver [expr {max($driver, [dict get $arc capacitance rise], [dict get $arc capacitance fall])}]
        }
    }
    set point [dict create cell melt_inv_4 net $name slew_ns 0.1 toggle_mhz 100 slew 1e-10 toggle 1e8 \
        neighbour opposite load_ff {}]
    set session [melt::direct::session melt_inv_4 $net [list $point] $levels $pin opposite_average]
    set ::melt::build [temporary opposite]
    melt::ngspice::run [dict create opposite_average [dict get $session deck]]
    set row [lindex [melt::direct::rows $session] 0]

    set totals [dict get $net totals]
    set capacitance [expr {[dict get $totals ground] + 2.0 * [dict get $totals coupling] + $pin}]
    set tap [dict get $netlist ground v0]
    foreach pair [dict get $netlist coupling] {
        if {[lindex $pair 0] eq "v0"} {
            set tap [expr {$tap + 2.0 * [lindex $pair 2]}]
        }
    }
    set hand [expr {$capacitance * [dict get $levels vdd] * 100e6 * 1e6}]
    set ratio [expr {[dict get $row average_ua] / $hand}]
    set low [expr {1.0 - $melt::direct::settle - $tap / $capacitance}]
    set high [expr {1.0 + ($driver + $pin) / $capacitance}]
    expr {[dict get $row segment] == 1 && $ratio >= $low && $ratio <= $high ? "agrees" : "ratio $ratio, bounds $low to $high"}
} -cleanup {
    set ::melt::build $built
} -result agrees

finish
