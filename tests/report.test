source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc errors_of {entries} {
    lmap entry $entries { format %.3f [dict get $entry error] }
}

test reference-errors {each entry's error is its difference over the kit's value, by delay and slew} -body {
    set entries [melt::report::read_reference [file join $cases reference_small.csv]]
    list [errors_of $entries] [lmap entry $entries { dict get $entry kind }]
} -result {{0.100 0.100 0.020 0.500 0.030} {delay delay slew slew delay}}

test reference-medians {medians of all entries, of the delays and of the slews} -body {
    set entries [melt::report::read_reference [file join $cases reference_small.csv]]
    set lines [melt::report::reference_lines $entries]
    lindex $lines 2
} -result {| 5 | 10.00 % | 3 | 10.00 % | 2 | 26.00 % |}

test median-orders {a median of an odd and an even count, in any order} -body {
    list [melt::report::median {3 1 2}] [melt::report::median {1 2 3}] \
         [melt::report::median {4 1 3 2}] [melt::report::median {1 2 3 4}]
} -result {2 2 2.5 2.5}

test median-empty {a median of nothing fails} -body {
    melt::report::median {}
} -returnCodes error -result {no values for a median}

test worst-both-orders {the largest error is found in either order, relative and absolute apart} -body {
    set small [dict create cell a table cell_rise own_ps 2.0 kit_ps 1.0 error 1.0]
    set large [dict create cell b table cell_rise own_ps 300.0 kit_ps 200.0 error 0.5]
    list [dict get [melt::report::worst_entry [list $small $large] relative] cell] \
         [dict get [melt::report::worst_entry [list $large $small] relative] cell] \
         [dict get [melt::report::worst_entry [list $small $large] absolute] cell] \
         [dict get [melt::report::worst_entry [list $large $small] absolute] cell]
} -result {a a b b}

test histogram-edges {a value on a bin edge goes up, one past the last bin goes in the last} -body {
    list [melt::report::histogram {0 2.4999 2.5 4.9 5.0 100} 2.5 3] [melt::report::histogram {} 2.5 2]
} -result {{2 2 2} {0 0}}

test histogram-garbled {a negative or garbled value fails} -body {
    list [catch {melt::report::histogram {1 -0.1} 2.5 3} message] $message \
         [catch {melt::report::histogram {1 x} 2.5 3}]
} -result {1 {histogram value is not a non-negative number: -0.1} 1}

test reference-missing {a missing comparison fails} -body {
    melt::report::read_reference [file join $cases no_such_reference.csv]
} -returnCodes error -match glob -result {kit comparison * cannot be read; run signoff on signoff/kit.toml first}

test reference-header {another header fails} -body {
    melt::report::read_reference [file join $cases reference_header.csv]
} -returnCodes error -match glob -result {*: the first line is not 'cell,arc,timing_type,table,index,own_ps,kit_ps'}

test reference-garbled {a value that is no number fails} -body {
    melt::report::read_reference [file join $cases reference_garbled.csv]
} -returnCodes error -match glob -result {*: own_ps is not a number in 'melt_a,A-Y,combinational,cell_fall,0 1,forty,50'}

finish
