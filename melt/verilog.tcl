namespace eval melt::verilog {}

proc melt::verilog::expression {function} {
    return [string map {! ~ * & + |} $function]
}

# the path delays are the cell_rise and cell_fall entries at the middle grid point
proc melt::verilog::middle {arc table} {
    set values [dict get $arc $table]
    set row [expr {[llength [dict get $arc slews]] / 2}]
    set column [expr {[llength [dict get $arc loads]] / 2}]
    return [lindex $values $row $column]
}

# a three-state path delay is (t01, t10, t0z, tz1, t1z, tz0); the pin that
# releases the output never drives it between the rails, so t01 and t10
# repeat the enabling delays
proc melt::verilog::text {cell} {
    set name [dict get $cell name]
    set output [dict get $cell output]
    set inputs [dict get $cell inputs]
    set three_state [dict get $cell three_state]
    set lines {}
    lappend lines "// $name: written by `melt lib` (make); each path delay is the entry at the middle grid point of its Liberty table"
    lappend lines "`timescale 1ns / 1ps"
    lappend lines ""
    lappend lines "module $name ([join [concat [list $output] $inputs] {, }]);"
    lappend lines "    output $output;"
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    lappend lines ""
    if {$three_state eq ""} {
        lappend lines "    assign $output = [expression [dict get $cell function]];"
    } else {
        lappend lines "    assign $output = ([expression $three_state]) ? 1'bz : ([expression [dict get $cell function]]);"
    }
    lappend lines ""
    lappend lines "    specify"
    set released {}
    foreach arc [dict get $cell arcs] {
        set type [dict get $arc type]
        set pin [dict get $arc pin]
        if {$type eq "combinational"} {
            set rise [format %.4f [middle $arc cell_rise]]
            set fall [format %.4f [middle $arc cell_fall]]
            set polarity [dict get {positive_unate + negative_unate - non_unate {}} [dict get $arc sense]]
            lappend lines "        ($pin ${polarity}=> $output) = ($rise, $fall);"
        } else {
            foreach table {cell_rise cell_fall} {
                dict set released $pin $type $table [format %.4f [middle $arc $table]]
            }
        }
    }
    dict for {pin delays} $released {
        if {![dict exists $delays three_state_enable]} {
            error "cell $name: $pin has no three_state_enable arc for its three-state path delay"
        }
        set enable_rise [dict get $delays three_state_enable cell_rise]
        set enable_fall [dict get $delays three_state_enable cell_fall]

        # a disable arc left out of the library leaves the enable delays alone
        if {![dict exists $delays three_state_disable]} {
            lappend lines "        ($pin => $output) = ($enable_rise, $enable_fall);"
            continue
        }
        set disable_rise [dict get $delays three_state_disable cell_rise]
        set disable_fall [dict get $delays three_state_disable cell_fall]
        lappend lines "        ($pin => $output) = ($enable_rise, $enable_fall, $disable_rise, $enable_rise, $disable_fall, $enable_fall);"
    }
    lappend lines "    endspecify"
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

proc melt::verilog::write {path text} {
    melt::write_text $path $text
}
