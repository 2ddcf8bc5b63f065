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

test verilog-delays {each Verilog path delay is the middle entry of its own table} -body {
    set results {}
    foreach name {melt_inv_1 melt_inv_2 melt_inv_4 melt_inv_8} {
        set channel [open [file join [file dirname $tests] cells $name.v]]
        set verilog [read $channel]
        close $channel
        if {![regexp {\(A -=> Y\) = \(([0-9.]+), ([0-9.]+)\);} $verilog -> rise fall]} {
            error "$name.v has no path delay from A to Y"
        }
        set arc [lindex [dict get [melt::flow::load_cell $name] arcs] 0]
        set row [expr {[llength [dict get $arc slews]] / 2}]
        set column [expr {[llength [dict get $arc loads]] / 2}]
        set table_rise [expr {[lindex [dict get $arc cell_rise] $row $column] * 1e9}]
        set table_fall [expr {[lindex [dict get $arc cell_fall] $row $column] * 1e9}]
        lappend results [expr {abs($rise - $table_rise) <= max(0.01 * $table_rise, 0.0005)
                               && abs($fall - $table_fall) <= max(0.01 * $table_fall, 0.0005)}]
    }
    set results
} -result {1 1 1 1}

finish
