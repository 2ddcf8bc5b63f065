source [file join [file dirname [file normalize [info script]]] setup.tcl]

# the product's own figures, as written by make
set built $::melt::build
set cell [melt::flow::load_cell melt_inv_1]
set arc [lindex [dict get $cell arcs] 0]
set channel [open [file join $built lib melt_tt_025C_1v80.lib]]
set library [read $channel]
close $channel
regexp {cell \("melt_inv_1"\).*?max_capacitance : ([0-9.eE+-]+);} $library -> max_capacitance

set channel [open [file join $cases hand_inv1.sp]]
set text [read $channel]
close $channel
set deck [melt::deck::fill $text [dict create MODELS [melt::ngspice::models] \
    NETLIST [melt::cells::netlist_path melt_inv_1] LOAD [expr {$max_capacitance * 1e-12}]]]
melt::ngspice::run [dict create test_hand_inv1 $deck]
set hand [dict get [melt::ngspice::results test_hand_inv1 1 {n_full n_half p_full p_half fall rise}] 0]

# C times half the swing over the mean of the currents at full and half drain voltage
proc hand_delay {load full half} {
    return [expr {$load * 0.9 / (($full + $half) / 2.0)}]
}

test hand-fall {cell_fall into the top load agrees with C V / I of the nfet} -body {
    set load [lindex [dict get $arc loads] end]
    set table [lindex [dict get $arc cell_fall] 0 end]
    set estimate [hand_delay $load [dict get $hand n_full] [dict get $hand n_half]]
    set ratio [expr {$table / $estimate}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "agrees" : "ratio $ratio"}
} -result agrees

test hand-rise {cell_rise into the top load agrees with C V / I of the pfet} -body {
    set load [lindex [dict get $arc loads] end]
    set table [lindex [dict get $arc cell_rise] 0 end]
    set estimate [hand_delay $load [dict get $hand p_full] [dict get $hand p_half]]
    set ratio [expr {$table / $estimate}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "agrees" : "ratio $ratio"}
} -result agrees

test hand-edges-differ {the two edges differ by more than the check's tolerance} -body {
    set n [expr {[dict get $hand n_full] + [dict get $hand n_half]}]
    set p [expr {[dict get $hand p_full] + [dict get $hand p_half]}]
    expr {$n / $p > 1.25}
} -result 1

test max-capacitance-second-run {at max_capacitance and the smallest slew the slower edge takes 1.5 ns} -body {
    set slower [expr {max([dict get $hand fall], [dict get $hand rise])}]
    expr {abs($slower - 1.5e-9) < 0.015e-9 ? "agrees" : "transition $slower"}
} -result agrees

# the input charge over a whole edge hardly depends on slew and load once the output has settled
test capacitance-second-run {pin capacitance agrees with the charge of a second run at another slew and load} -body {
    regexp {cell \("melt_inv_1"\).*?rise_capacitance : ([0-9.eE+-]+);\s*fall_capacitance : ([0-9.eE+-]+);} $library -> rise fall
    set second_rise [expr {-[dict get $hand charge_rise] / 1.8 * 1e12}]
    set second_fall [expr {[dict get $hand charge_fall] / 1.8 * 1e12}]
    list [expr {abs($rise / $second_rise - 1) < 0.03}] [expr {abs($fall / $second_fall - 1) < 0.03}]
} -result {1 1}

# the middle entry of one table of an arc, in ns
proc middle_entry {arc table} {
    set row [expr {[llength [dict get $arc slews]] / 2}]
    set column [expr {[llength [dict get $arc loads]] / 2}]
    return [expr {[lindex [dict get $arc $table] $row $column] * 1e9}]
}

proc close_to {verilog table} {
    expr {abs($verilog - $table) <= max(0.01 * abs($table), 0.0005)}
}

test verilog-delays {each Verilog path delay is the middle entry of its own table} -body {
    set results {}
    foreach name {melt_inv_1 melt_inv_2 melt_inv_4 melt_inv_8 melt_buf_1 melt_nand2_1 melt_ebufn_1} {
        set channel [open [file join [file dirname $tests] cells $name.v]]
        set verilog [read $channel]
        close $channel
        set cell [melt::flow::load_cell $name]
        foreach arc [dict get $cell arcs] {
            set pin [dict get $arc pin]
            set output [dict get $cell output]
            if {[dict get $arc type] ne "combinational"} {
                continue
            }
            if {![regexp "\\($pin \[+-\]=> $output\\) = \\((\[0-9.\]+), (\[0-9.\]+)\\);" $verilog -> rise fall]} {
                error "$name.v has no path delay from $pin to $output"
            }
            lappend results [expr {[close_to $rise [middle_entry $arc cell_rise]]
                                   && [close_to $fall [middle_entry $arc cell_fall]]}]
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# the six delays where the library holds the disable arc, the enable delays alone where it was left out
test verilog-three-state {the three-state path delay comes from the enable and disable tables that the library holds} -body {
    set channel [open [file join [file dirname $tests] cells melt_ebufn_1.v]]
    set verilog [read $channel]
    close $channel
    foreach arc [dict get [melt::flow::load_cell melt_ebufn_1] arcs] {
        dict set arcs [dict get $arc type] $arc
    }
    set enable [dict get $arcs three_state_enable]
    set disable [dict get $arcs three_state_disable]
    regexp {cell \("melt_ebufn_1"\).*?\n    \}} $library cell_text
    set results [regexp {assign Z = \(TE_B\) \? 1'bz : \(A\);} $verilog]
    if {[string match *three_state_disable* $cell_text]} {
        if {![regexp {\(TE_B => Z\) = \(([0-9.]+), ([0-9.]+), ([0-9.]+), ([0-9.]+), ([0-9.]+), ([0-9.]+)\);} $verilog \
                -> t01 t10 t0z tz1 t1z tz0]} {
            error "melt_ebufn_1.v has no six-delay path from TE_B"
        }
        lappend results [close_to $t0z [middle_entry $disable cell_rise]] [close_to $t1z [middle_entry $disable cell_fall]] \
            [expr {$t01 == $tz1 && $t10 == $tz0}]
    } else {
        if {![regexp {\(TE_B => Z\) = \(([0-9.]+), ([0-9.]+)\);} $verilog -> tz1 tz0]} {
            error "melt_ebufn_1.v has no two-delay path from TE_B"
        }
        lappend results [expr {[dict get $disable worst ratio] > 1.0}] 1 1
    }
    lappend results [close_to $tz1 [middle_entry $enable cell_rise]] [close_to $tz0 [middle_entry $enable cell_fall]]
} -result {1 1 1 1 1 1}

finish
