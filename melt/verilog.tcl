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

proc melt::verilog::text {cell} {
    set name [dict get $cell name]
    set output [dict get $cell output]
    set inputs [dict get $cell inputs]
    set lines {}
    lappend lines "// $name: written by `melt lib` (make); each path delay is the cell_rise and cell_fall entry at the middle grid point of its Liberty tables"
    lappend lines "`timescale 1ns / 1ps"
    lappend lines ""
    lappend lines "module $name ([join [concat [list $output] $inputs] {, }]);"
    lappend lines "    output $output;"
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    lappend lines ""
    lappend lines "    assign $output = [expression [dict get $cell function]];"
    lappend lines ""
    lappend lines "    specify"
    foreach arc [dict get $cell arcs] {
        set rise [format %.4f [middle $arc cell_rise]]
        set fall [format %.4f [middle $arc cell_fall]]
        set polarity [dict get {positive_unate + negative_unate - non_unate {}} [dict get $arc sense]]
        lappend lines "        ([dict get $arc pin] ${polarity}=> $output) = ($rise, $fall);"
    }
    lappend lines "    endspecify"
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

proc melt::verilog::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.partial $path
}
