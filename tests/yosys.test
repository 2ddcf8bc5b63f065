source [file join [file dirname [file normalize [info script]]] setup.tcl]
set root [file dirname $tests]
source [file join $root sta mapping.tcl]

# built library, mapped once
set library [file join $root build lib melt_tt_025C_1v80.lib]
set folder [file join $root build yosys]
file delete -force $folder
file mkdir $folder
set netlist [file join $folder mapped.v]
set mapped [catch {melt::mapping::map $library $netlist [file join $folder mapping.log]} mapping]
set models [glob -nocomplain -directory [file join $root cells] melt_*.v]

# mapping log
proc mapping {} {
    if {$::mapped} {
        error $::mapping
    }
    return $::mapping
}

test mapping-library {the library is built} -body {
    file readable $library
} -result 1

test mapping-runs {Yosys maps sta/mapping.v on the built library} -body {
    mapping
    return mapped
} -result mapped

test mapping-no-warning {the log of the mapping has no warning} -body {
    melt::mapping::check_log [mapping]
} -result {}

test mapping-cells {only MELT cells, a NAND2 and an inverter among them, as in the netlist} -body {
    set stats [melt::mapping::statistics [mapping]]
    melt::mapping::check_cells $stats
    set cells [dict get $stats cells]
    puts "mapped cells: $cells ([dict get $stats total] in all)"
    list [expr {[lsort -stride 2 $cells] eq [lsort -stride 2 [melt::mapping::instances $netlist]]}] \
        [expr {[dict get $stats total] > 0}]
} -result {1 1}

test mapping-models {the Verilog models of the cells are in cells/} -body {
    lmap cell {melt_inv_1 melt_nand2_1} {file readable [file join $root cells $cell.v]}
} -result {1 1}

test mapping-equivalent {the mapped netlist is proved equal to the design} -body {
    mapping
    melt::mapping::prove $netlist $models [file join $folder prove.log]
} -result {}

# failing cases

test mapping-missing-library {a missing library fails the mapping} -body {
    set scratch [temporary absent]
    melt::mapping::map [file join $cases mapping_absent.lib] [file join $scratch mapped.v] [file join $scratch mapping.log]
} -returnCodes error -match glob \
    -result "yosys mapping on *mapping_absent.lib failed: ERROR: File `*mapping_absent.lib' not found or is a directory*"

test mapping-inverter-only {a library of one inverter cannot map the design} -body {
    set scratch [temporary inverter]
    melt::mapping::run [file join $cases mapping_inv_only.lib] $scratch $models
} -returnCodes error -match glob -result "yosys mapping on *mapping_inv_only.lib failed: *"

test log-warning {a log with a warning fails the log check} -body {
    melt::mapping::check_log "4. Executing ABC pass.\nWarning: wire \\x is used but has no driver.\nEnd of script.\n"
} -returnCodes error -result {the Yosys log has 1 warning line(s): Warning: wire \x is used but has no driver.}

test log-warning-any-case {a warning in any case fails the log check} -body {
    melt::mapping::check_log "ABC: + scorr\nABC: WARNING: the network is combinational\n"
} -returnCodes error -result {the Yosys log has 1 warning line(s): ABC: WARNING: the network is combinational}

test log-clean {a log without a warning passes} -body {
    melt::mapping::check_log "4. Executing ABC pass.\nEnd of script.\n"
} -result {}

# stat -liberty output
set statistics {
6. Printing statistics.

=== melt_mapping ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
       22        - wires
        9        - ports
       17    5.875 cells
        8        2   melt_inv_1
        9    3.875   melt_nand2_1

   Chip area for module '\melt_mapping': 5.875000
}

test stats-liberty {the statistics of stat -liberty are read} -body {
    melt::mapping::statistics $statistics
} -result {total 17 cells {melt_inv_1 8 melt_nand2_1 9}}

test stats-plain {the statistics of stat are read} -body {
    melt::mapping::statistics "=== melt_mapping ===\n\n   5 wires\n   3 cells\n   2   \$_AND_\n   1   melt_inv_1\n"
} -result [list total 3 cells [list {$_AND_} 2 melt_inv_1 1]]

test stats-missing {a log without statistics fails} -body {
    melt::mapping::statistics "End of script.\n"
} -returnCodes error -result {the Yosys log has no statistics of module melt_mapping}

test stats-no-cells {statistics without a cells line fail} -body {
    melt::mapping::statistics "=== melt_mapping ===\n\n   5 wires\n   4 ports\n\nEnd of script.\n"
} -returnCodes error -result {statistics of melt_mapping: no cells line}

test stats-unparsed {a statistics line that is not understood fails} -body {
    melt::mapping::statistics [string map {"9        - ports" "9 ports and more"} $statistics]
} -returnCodes error -result {statistics of melt_mapping: line '9 ports and more' cannot be read}

test stats-unparsed-cell {a cell line that is not understood fails} -body {
    melt::mapping::statistics [string map {"8        2   melt_inv_1" "eight melt_inv_1"} $statistics]
} -returnCodes error -result {statistics of melt_mapping: line 'eight melt_inv_1' cannot be read}

test stats-sum {cell counts that do not add up to the cells line fail} -body {
    melt::mapping::statistics [string map {"17    5.875 cells" "18    5.875 cells"} $statistics]
} -returnCodes error -result {statistics of melt_mapping: the cell types add up to 17, not the 18 cells listed}

test cells-foreign {an internal cell left by the mapping fails} -body {
    melt::mapping::check_cells {total 3 cells {melt_nand2_1 1 melt_inv_1 1 $_AND_ 1}}
} -returnCodes error -result {the mapped design holds cells that are not MELT cells: $_AND_}

test cells-no-nand {a mapping without melt_nand2_1 fails} -body {
    melt::mapping::check_cells {total 1 cells {melt_inv_1 1}}
} -returnCodes error -result {the mapped design uses no melt_nand2_1}

test cells-no-inverter {a mapping without an inverter fails} -body {
    melt::mapping::check_cells {total 1 cells {melt_nand2_1 1}}
} -returnCodes error -result {the mapped design uses no inverter}

test check-warning {the log check fails on a warning beside good statistics} -body {
    melt::mapping::check "Warning: made up.\n$statistics"
} -returnCodes error -result {the Yosys log has 1 warning line(s): Warning: made up.}

test check-good {the log check passes good statistics} -body {
    melt::mapping::check $statistics
} -result {melt_inv_1 8 melt_nand2_1 9}

test netlist-logic {logic outside the cells in the netlist fails} -body {
    set path [file join [temporary logic] mapped.v]
    set channel [open $path w]
    puts $channel "module melt_mapping(a, y);\n  input a;\n  output y;\n  assign y = ~a;\nendmodule"
    close $channel
    melt::mapping::instances $path
} -returnCodes error -match glob -result {netlist */mapped.v computes logic outside the cells:   assign y = ~a;}

test netlist-case {the instances of the netlist of MELT cells in tests/cases} -body {
    melt::mapping::instances [file join $cases mapping_gates.v]
} -result {melt_inv_1 8 melt_nand2_1 9}

test prove-case {the netlist of MELT cells in tests/cases is proved equal to the design} -body {
    melt::mapping::prove [file join $cases mapping_gates.v] $models [file join [temporary case] prove.log]
} -result {}

# the design with ~b turned into b in one product
test prove-wrong {the proof fails against a design of another function} -body {
    set channel [open [file join $::melt::root sta mapping.v]]
    set text [read $channel]
    close $channel
    set wrong [string map {"(~b & d & e)" "(b & d & e)"} $text]
    if {$wrong eq $text} {
        error "the product (~b & d & e) is not in sta/mapping.v"
    }
    set path [file join [temporary wrong] mapping_wrong.v]
    set channel [open $path w]
    puts -nonewline $channel $wrong
    close $channel
    melt::mapping::prove [file join $cases mapping_gates.v] $models [file join [temporary wrong_proof] prove.log] $path
} -returnCodes error -match glob -result {the mapped netlist *mapping_gates.v is not proved equal to *mapping_wrong.v: *proof did fail*}

finish
