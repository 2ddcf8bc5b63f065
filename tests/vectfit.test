source [file join [file dirname [file normalize [info script]]] setup.tcl]

melt::fit::core

# complex numbers as {re im}, matrices as lists of rows
proc cadd {a b} { lassign $a p q; lassign $b r s; list [expr {$p + $r}] [expr {$q + $s}] }
proc csub {a b} { lassign $a p q; lassign $b r s; list [expr {$p - $r}] [expr {$q - $s}] }
proc cmul {a b} { lassign $a p q; lassign $b r s; list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}] }
proc cdiv {a b} {
    lassign $a p q
    lassign $b r s
    set m [expr {$r * $r + $s * $s}]
    list [expr {($p * $r + $q * $s) / $m}] [expr {($q * $r - $p * $s) / $m}]
}
proc cabs {a} { lassign $a p q; expr {hypot($p, $q)} }
proc conj {a} { list [lindex $a 0] [expr {-[lindex $a 1]}] }
proc real_matrix {rows} { lmap row $rows { lmap value $row { list $value 0.0 } } }
proc mconj {m} { lmap row $m { lmap value $row { conj $value } } }

# D + s E + sum R_k / (s - p_k) at f
proc rational {model f} {
    set s [list 0.0 [expr {2 * acos(-1) * $f}]]
    set size [llength [dict get $model D]]
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        set values {}
        for {set column 0} {$column < $size} {incr column} {
            set value [cadd [lindex [dict get $model D] $row $column] [cmul $s [lindex [dict get $model E] $row $column]]]
            foreach pole [dict get $model poles] residue [dict get $model residues] {
                set value [cadd $value [cdiv [lindex $residue $row $column] [csub $s $pole]]]
            }
            lappend values $value
        }
        lappend result $values
    }
    return $result
}

proc geometric {low high count} {
    set grid {}
    for {set k 0} {$k < $count} {incr k} {
        lappend grid [expr {$low * ($high / $low) ** (double($k) / ($count - 1))}]
    }
    return $grid
}

proc zeros {size} { lrepeat $size [lrepeat $size {0.0 0.0}] }

# largest relative difference of two lists of complex numbers
proc list_error {found exact} {
    set worst 0.0
    foreach a $found b $exact {
        set worst [expr {max($worst, [cabs [csub $a $b]] / [cabs $b])}]
    }
    return $worst
}

proc matrix_error {found exact} {
    set worst 0.0
    set largest 0.0
    foreach row_a $found row_b $exact {
        foreach a $row_a b $row_b {
            set worst [expr {max($worst, [cabs [csub $a $b]])}]
            set largest [expr {max($largest, [cabs $b])}]
        }
    }
    return [expr {$worst / $largest}]
}

# two real poles, one complex pair, a constant and a proportional term, 2 x 2
set pair_residue {{{3e9 1e9} {5e8 -2e9}} {{5e8 -2e9} {1e9 4e9}}}
set known [dict create \
    poles [list {-2e8 0.0} {-5e9 0.0} {-1e9 6e9} {-1e9 -6e9}] \
    residues [list [real_matrix {{1e9 2e8} {2e8 3e9}}] [real_matrix {{4e10 -1e10} {-1e10 2e10}}] \
        $pair_residue [mconj $pair_residue]] \
    D [real_matrix {{2 -0.5} {-0.5 1}}] \
    E [real_matrix {{1e-10 2e-11} {2e-11 3e-10}}]]
set grid [geometric 1e6 1e11 201]
set known_values [lmap f $grid { rational $known $f }]

# poles sorted by imaginary, then real part, with the residues they carry
proc by_pole {model} {
    set pairs {}
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        lappend pairs [list $pole $residue]
    }
    lsort -command {apply {{a b} {
        lassign [lindex $a 0] ar ai
        lassign [lindex $b 0] br bi
        expr {$ai != $bi ? ($ai < $bi ? -1 : 1) : ($ar < $br ? -1 : $ar > $br)}
    }}} $pairs
}

# the lossless three-conductor example line, homogeneous dielectric
set v0 299792458.0
set line_length 4.67
set l11 0.9179e-6
set l12 0.1609e-6
set determinant [expr {$l11 * $l11 - $l12 * $l12}]
set c11 [expr {$l11 / $determinant / ($v0 * $v0)}]
set c12 [expr {-$l12 / $determinant / ($v0 * $v0)}]

# U = s U_D with U_D = -d [[0, L], [C, 0]]
proc lossless_delay {} {
    global line_length l11 l12 c11 c12
    set d $line_length
    real_matrix [list \
        [list 0.0 0.0 [expr {-$d * $l11}] [expr {-$d * $l12}]] \
        [list 0.0 0.0 [expr {-$d * $l12}] [expr {-$d * $l11}]] \
        [list [expr {-$d * $c11}] [expr {-$d * $c12}] 0.0 0.0] \
        [list [expr {-$d * $c12}] [expr {-$d * $c11}] 0.0 0.0]]
}

proc lossless_u {f} {
    set omega [expr {2 * acos(-1) * $f}]
    lmap row [lossless_delay] { lmap value $row { list 0.0 [expr {$omega * [lindex $value 0]}] } }
}

set lossless_grid {}
for {set k 1} {$k <= 250} {incr k} {
    lappend lossless_grid [expr {$k * 4e6}]
}

# one RC line of 2 ports, U_F = [[0, -Z], [-Y, 0]]: Z = R0 + r / (s + a)
# with R0 = 10 ohm, and Y = G + s C; the residue is given with its sign
proc rc_line {residue pole {conductance 0.0}} {
    dict create poles [list [list $pole 0.0]] \
        residues [list [list [list {0.0 0.0} [list [expr {-$residue}] 0.0]] {{0.0 0.0} {0.0 0.0}}]] \
        D [list {{0.0 0.0} {-10.0 0.0}} [list [list [expr {-$conductance}] 0.0] {0.0 0.0}]] \
        E [list {{0.0 0.0} {0.0 0.0}} {{-1e-12 0.0} {0.0 0.0}}] \
        U_D [zeros 2]
}

# vector fitting

test vectfit-known {the poles, residues, D and E of a known function are recovered to 1e-6} -body {
    set fit [meltcore::vectfit $grid $known_values 4 20]
    set found [by_pole $fit]
    set exact [by_pole $known]
    set worst [list_error [lmap item $found { lindex $item 0 }] [lmap item $exact { lindex $item 0 }]]
    foreach a $found b $exact {
        set worst [expr {max($worst, [matrix_error [lindex $a 1] [lindex $b 1]])}]
    }
    set worst [expr {max($worst, [matrix_error [dict get $fit D] [dict get $known D]])}]
    set worst [expr {max($worst, [matrix_error [dict get $fit E] [dict get $known E]])}]
    list [expr {$worst < 1e-6 ? "recovered" : $worst}] [dict get $fit converged] \
        [expr {[tcl::mathfunc::max {*}[dict get $fit errors]] < 1e-9}]
} -result {recovered 1 1}

test vectfit-conjugate {the residues of a complex pair are conjugate and D and E are real} -body {
    set fit [meltcore::vectfit $grid $known_values 4 20]
    set pairs [by_pole $fit]
    set first [lindex $pairs 0 1]
    set last [lindex $pairs end 1]
    set imaginary 0.0
    foreach row [concat [dict get $fit D] [dict get $fit E]] {
        foreach value $row {
            set imaginary [expr {max($imaginary, abs([lindex $value 1]))}]
        }
    }
    list [expr {[lindex $pairs 0 0] eq [conj [lindex $pairs end 0]]}] [expr {$first eq [mconj $last]}] $imaginary
} -result {1 1 0.0}

test vectfit-order-zero {order 0 gives D + s E alone, with no relocation} -body {
    set model [dict create poles {} residues {} D [dict get $known D] E [dict get $known E]]
    set values [lmap f $grid { rational $model $f }]
    set fit [meltcore::vectfit $grid $values 0 20]
    list [dict get $fit poles] [dict get $fit iterations] [dict get $fit converged] \
        [expr {[matrix_error [dict get $fit D] [dict get $known D]] < 1e-12}] \
        [expr {[matrix_error [dict get $fit E] [dict get $known E]] < 1e-12}]
} -result {{} 0 1 1 1}

test vectfit-errors {the error at each frequency is the worst entry over the largest entry of F there} -body {
    # an order 0 fit of the known function leaves errors that differ from entry to entry
    set fit [meltcore::vectfit $grid $known_values 0 20]
    set worst 0.0
    foreach f $grid values $known_values error [dict get $fit errors] {
        set model [rational $fit $f]
        set largest 0.0
        set most 0.0
        foreach row_a $model row_b $values {
            foreach a $row_a b $row_b {
                set most [expr {max($most, [cabs [csub $a $b]])}]
                set largest [expr {max($largest, [cabs $b])}]
            }
        }
        set worst [expr {max($worst, abs($error - $most / $largest) / ($most / $largest))}]
    }
    list [llength [dict get $fit errors]] [expr {$worst < 1e-9}]
} -result {201 1}

test vectfit-references {given reference magnitudes take the place of the largest entry} -body {
    set fit [meltcore::vectfit $grid $known_values 0 20]
    set references [lmap values $known_values { expr {2.0 * [melt::fit::largest $values]} }]
    set halved [meltcore::vectfit $grid $known_values 0 20 $references]
    set worst 0.0
    foreach a [dict get $fit errors] b [dict get $halved errors] {
        set worst [expr {max($worst, abs($b / $a - 0.5))}]
    }
    expr {$worst < 1e-9}
} -result 1

test vectfit-unstable-flipped {poles of a function with a right half plane pole come out stable} -body {
    set model [dict create poles {{3e8 0.0}} residues [list [real_matrix {{1e9}}]] \
        D [real_matrix {{1.0}}] E [real_matrix {{0.0}}]]
    set fit [meltcore::vectfit $grid [lmap f $grid { rational $model $f }] 1 20]
    expr {[lindex [dict get $fit poles] 0 0] < 0}
} -result 1

test vectfit-converged-count {a fit that needs two relocations is not converged after one} -body {
    set one [meltcore::vectfit $grid $known_values 4 1]
    set two [meltcore::vectfit $grid $known_values 4 2]
    list [dict get $one iterations] [dict get $one converged] [dict get $two iterations] [dict get $two converged]
} -result {1 0 2 1}

test vectfit-negative-order {a negative order fails} -body {
    meltcore::vectfit $grid $known_values -1 20
} -returnCodes error -result {meltcore::vectfit: the order is -1, less than 0}

test vectfit-garbled-order {an order that is no integer fails} -body {
    meltcore::vectfit $grid $known_values four 20
} -returnCodes error -result {meltcore::vectfit: the order is not an integer: 'four'}

test vectfit-negative-count {a negative relocation count fails} -body {
    meltcore::vectfit $grid $known_values 2 -3
} -returnCodes error -result {meltcore::vectfit: the relocation count is -3, less than 0}

test vectfit-lengths {frequency and matrix lists of different lengths fail} -body {
    meltcore::vectfit [lrange $grid 0 end-1] $known_values 2 20
} -returnCodes error -result {meltcore::vectfit: 200 frequencies for 201 matrices}

test vectfit-reference-lengths {a reference list of another length fails} -body {
    meltcore::vectfit $grid $known_values 2 20 {1 2 3}
} -returnCodes error -result {meltcore::vectfit: 201 frequencies for 3 references}

test vectfit-reference-zero {a reference magnitude of zero fails} -body {
    meltcore::vectfit {1e6 2e6 3e6} [lrepeat 3 {{{0 0}}}] 0 20
} -returnCodes error -result {meltcore::vectfit: the reference magnitude at 1e+06 Hz is 0, not above zero}

test vectfit-garbled-frequency {a frequency that is no number fails} -body {
    meltcore::vectfit {1e6 2e6x 3e6} [lrange $known_values 0 2] 0 20
} -returnCodes error -result {meltcore::vectfit: frequency 2 is not a number: '2e6x'}

test vectfit-descending {frequencies out of order fail} -body {
    meltcore::vectfit {1e6 3e6 2e6} [lrange $known_values 0 2] 0 20
} -returnCodes error -result {meltcore::vectfit: frequencies are not ascending: 2e+06 Hz follows 3e+06 Hz}

test vectfit-zero-frequency {a frequency of zero fails} -body {
    meltcore::vectfit {0 1e6 2e6} [lrange $known_values 0 2] 0 20
} -returnCodes error -result {meltcore::vectfit: frequency 1 is 0 Hz, not above zero}

test vectfit-garbled-entry {a matrix entry that is no number names its frequency} -body {
    meltcore::vectfit {1e6 2e6 3e6} [list {{{1 0}}} {{{1 O}}} {{{1 0}}}] 0 20
} -returnCodes error -result {meltcore::vectfit: F at 2e+06 Hz row 1 column 1 (imaginary part) is not a number: 'O'}

test vectfit-shapes {matrices of different shapes fail} -body {
    meltcore::vectfit {1e6 2e6 3e6} [list {{{1 0}}} {{{1 0} {2 0}}} {{{1 0}}}] 0 20
} -returnCodes error -result {meltcore::vectfit: F at 2e+06 Hz is 1 x 2 after matrices of 1 x 1}

test vectfit-too-few {fewer frequencies than the order needs fail} -body {
    meltcore::vectfit {1e6 2e6 3e6} [lrepeat 3 {{{1 0}}}] 2 20
} -returnCodes error -result {meltcore::vectfit: 3 frequencies are too few for order 2, which needs 4}

# the order rule

proc made_up {frequencies values {tau 0.0}} {
    dict create frequencies $frequencies U $values tau $tau
}

# a two-conductor U = [[0, upper], [lower, 0]] from two lists of 2 x 2 blocks
proc line_values {uppers lowers} {
    set zero {{{0.0 0.0} {0.0 0.0}} {{0.0 0.0} {0.0 0.0}}}
    lmap upper $uppers lower $lowers {
        set rows {}
        foreach line $upper { lappend rows [concat [lindex $zero 0] $line] }
        foreach line $lower { lappend rows [concat $line [lindex $zero 0]] }
        set rows
    }
}

# a positive real series impedance of four real poles, given as U12 = -Z
set real_known [dict create \
    poles [list {-3e7 0.0} {-2e8 0.0} {-5e9 0.0} {-6e10 0.0}] \
    residues [list [real_matrix {{3e8 1e8} {1e8 2e8}}] [real_matrix {{1e9 2e8} {2e8 3e9}}] \
        [real_matrix {{4e10 -1e10} {-1e10 2e10}}] [real_matrix {{5e11 1e11} {1e11 3e11}}]] \
    D [real_matrix {{2 -0.5} {-0.5 1}}] \
    E [real_matrix {{1e-10 2e-11} {2e-11 3e-10}}]]
set real_known_values [lmap f $grid {
    lmap row [rational $real_known $f] { lmap value $row { list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}] } }
}]

# a shunt block G + s C of order 0, 1e-12 of the series block's size
proc shunt_values {frequencies} {
    lmap f $frequencies {
        set w [expr {2 * acos(-1) * $f}]
        list [list [list -1e-15 [expr {-$w * 3e-22}]] [list 0.0 [expr {$w * 1e-22}]]] \
            [list [list 0.0 [expr {$w * 1e-22}]] [list -1e-15 [expr {-$w * 3e-22}]]]
    }
}

test order-lowest {a series block of exactly four poles is fitted at four, the shunt block at none} -body {
    set fit [melt::fit::fit_remainder [made_up $grid [line_values $real_known_values [shunt_values $grid]]] known]
    list [dict get $fit orders] [dict get $fit order] [expr {[dict get $fit error] < 1e-9}] \
        [lmap tried [dict get $fit tried] { llength $tried }] \
        [lmap item [lrange [lindex [dict get $fit tried] 0] 0 3] { expr {[dict get $item error] > 0.005} }]
} -result {{4 0} 4 1 {5 1} {1 1 1 1}}

test order-complex {a block that takes a complex pair is refused, since only real poles are made positive real} -body {
    melt::fit::fit_remainder [made_up $grid [line_values $known_values [shunt_values $grid]]] known
} -returnCodes error -match glob -result {known (series block): the pole (* *) is complex, and only real poles are made positive real}

test order-shunt-scale {a shunt block 1e-12 the size of the series block is fitted to its own scale} -body {
    # a series R-L branch of 0.7 % of the shunt block at its corner needs a pole there
    set a [expr {2 * acos(-1) * 2e9}]
    set r [expr {0.01 * 3e-22 * $a * $a}]
    set lowers [lmap value [shunt_values $grid] f $grid {
        set term [cdiv [list [expr {-$r}] 0.0] [list $a [expr {2 * acos(-1) * $f}]]]
        list [list [cadd [lindex $value 0 0] $term] [lindex $value 0 1]] [list [lindex $value 1 0] [cadd [lindex $value 1 1] $term]]
    }]
    set uppers [lmap f $grid { list {{-10.0 0.0} {0.0 0.0}} {{0.0 0.0} {-10.0 0.0}} }]
    set fit [melt::fit::fit_remainder [made_up $grid [line_values $uppers $lowers]] scaled]
    list [dict get $fit orders] [expr {[dict get $fit error] < 1e-6}]
} -result {{0 1} 1}

# U12 = -(1 + b) I with b = e a / (s + a): order 0 misses by about e times a
# constant, and the pole's residue is positive
proc bump {frequencies share} {
    set result {}
    foreach f $frequencies {
        set b [cdiv [list [expr {$share * 2e9}] 0.0] [list 2e9 [expr {2 * acos(-1) * $f}]]]
        set value [list [expr {-1.0 - [lindex $b 0]}] [expr {-[lindex $b 1]}]]
        lappend result [list [list $value {0.0 0.0}] [list {0.0 0.0} $value]]
    }
    return $result
}

test order-bound-edge {order 0 just under the bound is taken and just over it is not} -body {
    set probe [meltcore::vectfit $grid [bump $grid 0.01] 0 20]
    set share [expr {0.01 * 0.005 / [tcl::mathfunc::max {*}[dict get $probe errors]]}]
    set shunt [shunt_values $grid]
    set under [melt::fit::fit_remainder [made_up $grid [line_values [bump $grid [expr {$share * 0.99}]] $shunt]] under]
    set over [melt::fit::fit_remainder [made_up $grid [line_values [bump $grid [expr {$share * 1.01}]] $shunt]] over]
    list [dict get $under orders] [format %.4f [expr {[dict get $under error] * 100}]] \
        [dict get $over orders] [expr {[dict get [lindex [dict get $over tried] 0 0] error] > 0.005}]
} -result {{0 0} 0.4950 {1 0} 1}

test order-diagonal {a diagonal block of U, which the model holds at zero, counts in the error} -body {
    # U11 at 1 % of the geometric mean of the two blocks' largest entries
    set values [line_values [lmap f $grid { list {{-10.0 0.0} {0.0 0.0}} {{0.0 0.0} {-10.0 0.0}} }] [shunt_values $grid]]
    set values [lmap value $values f $grid {
        set w [expr {2 * acos(-1) * $f}]
        set mean [expr {sqrt(10.0 * hypot(1e-15, $w * 3e-22))}]
        lset value 0 0 [list [expr {0.01 * $mean}] 0.0]
        set value
    }]
    melt::fit::fit_remainder [made_up $grid $values] diagonal
} -returnCodes error -result {diagonal: the positive-real fit misses U by 1 %, more than 0.50 %}

test order-symmetric {the residues, D and E of each block come out symmetric} -body {
    set fit [melt::fit::fit_remainder [made_up $grid [line_values $real_known_values [shunt_values $grid]]] known]
    set worst 0.0
    set count 0
    foreach matrix [concat [dict get $fit residues] [list [dict get $fit D] [dict get $fit E]]] {
        foreach which {12 21} {
            set part [melt::fit::block $matrix $which]
            set worst [expr {max($worst, [cabs [csub [lindex $part 0 1] [lindex $part 1 0]]])}]
            incr count
        }
    }
    list $count $worst
} -result {12 0.0}

test order-band {a fit up to a given frequency leaves out the data above it} -body {
    # the series block turns by 2 % from point to point above 1 GHz
    set zig 0
    set uppers [lmap f $grid {
        set value [expr {$f > 1e9 ? ([incr zig] % 2 ? -10.2 : -9.8) : -10.0}]
        list [list [list $value 0.0] {0.0 0.0}] [list {0.0 0.0} [list $value 0.0]]
    }]
    set data [made_up $grid [line_values $uppers [shunt_values $grid]]]
    set fit [melt::fit::fit_remainder $data banded 1e9]
    list [dict get $fit orders] [expr {[dict get $fit top] <= 1e9}] [catch {melt::fit::fit_remainder $data banded}]
} -result {{0 0} 1 1}

test order-band-short {a band that holds fewer than two frequencies fails} -body {
    melt::fit::fit_remainder [made_up $grid [line_values $real_known_values [shunt_values $grid]]] short 1.01e6
} -returnCodes error -result {short: the band up to 1.01e6 Hz holds 1 frequencies}

test negligible-edge {a term just under 1e-9 of the block is dropped and one just over is kept} -body {
    # references of 1 and frequencies up to 1 / (2 pi) Hz, so that s E and D weigh alike
    set frequencies [list 0.01 [expr {1.0 / (2 * acos(-1))}]]
    set found {}
    foreach value {0.99e-9 1.01e-9} {
        set fit [dict create poles {} residues {} \
            D [list [list [list $value 0.0]]] E [list [list [list $value 0.0]]]]
        set kept [melt::fit::negligible_dropped $fit $frequencies {1.0 1.0}]
        lappend found [dict get $kept dropped]
    }
    set found
} -result {{D E} {}}

test negligible-pole {a pole's term is weighed at its nearest frequency of the band} -body {
    # r / |j w - p| at w = 1 with p = -1 + j: r = 0.99e-9 and 1.01e-9
    set frequencies [list 0.01 [expr {1.0 / (2 * acos(-1))}]]
    set found {}
    foreach value {0.99e-9 1.01e-9} {
        set fit [dict create poles {{-1.0 1.0}} residues [list [list [list [list $value 0.0]]]] \
            D {{{1.0 0.0}}} E {{{0.0 0.0}}}]
        lappend found [llength [dict get [melt::fit::negligible_dropped $fit $frequencies {1.0 1.0}] poles]]
    }
    set found
} -result {0 1}

# every entry alternates by 2 % from one frequency to the next
proc zigzag {frequencies} {
    set result {}
    foreach f $frequencies {
        set value [expr {[llength $result] % 2 ? 1.02 : 0.98}]
        lappend result [list [list [list $value 0.0] {0.5 0.0}] [list {0.5 0.0} [list $value 0.0]]]
    }
    return $result
}

test order-unreachable {data that no order up to 12 fits within 0.5 % fail, naming the net, the block and the best error} -body {
    melt::fit::fit_remainder [made_up $grid [line_values [zigzag $grid] [shunt_values $grid]]] zigzag_net
} -returnCodes error -match regexp -result {^zigzag_net \(series block\): no fit of 0 to 12 poles is within 0.50 % of U; the best converged fit reached [0-9.]+ % at [0-9]+ poles}

test order-unconverged {fits that do not converge within their count are not taken, and are named} -body {
    set saved $melt::fit::relocations
    set melt::fit::relocations 1
    set code [catch {melt::fit::fit_remainder [made_up $grid [line_values $real_known_values [shunt_values $grid]]] known} message]
    set melt::fit::relocations $saved
    list $code $message
} -match glob -result {1 {known (series block): no fit of 0 to 12 poles is within 0.50 % of U; the best converged fit reached * % at 0 poles, and the fits of 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12 poles did not converge within 1 relocations}}

test order-delay-part {the remainder of the lossless line is zero once s U_D is taken out} -body {
    set fit [melt::fit::fit_remainder [made_up $lossless_grid [lmap f $lossless_grid { lossless_u $f }] 15.58e-9] lossless]
    list [dict get $fit orders] [expr {[dict get $fit error] < 1e-12}] \
        [expr {[matrix_error [dict get $fit U_D] [lossless_delay]] < 1e-12}]
} -result {{0 0} 1 1}

test order-delay-structure {U_D keeps only its off-diagonal blocks, each made symmetric} -body {
    # the slope of the lossless line with a skewed upper block and a diagonal entry
    set values [lmap f $lossless_grid {
        set u [lossless_u $f]
        set w [expr {2 * acos(-1) * $f}]
        lset u 0 3 [cadd [lindex $u 0 3] [list 0.0 [expr {$w * 1e-8}]]]
        lset u 1 1 [list 0.0 [expr {$w * 1e-9}]]
        set u
    }]
    set delay [melt::fit::delay_part [made_up $lossless_grid $values 15.58e-9]]
    list [lindex $delay 1 1] [format %.6g [expr {[lindex $delay 0 3 0] - [lindex $delay 1 2 0]}]] \
        [format %.6g [expr {[lindex $delay 0 3 0] - [lindex [lossless_delay] 0 3 0]}]]
} -result {{0.0 0.0} 0 5e-09}

test order-rc-no-delay {U_D is zero when tau is zero} -body {
    set fit [melt::fit::fit_remainder [made_up $grid [line_values $real_known_values [shunt_values $grid]]] known]
    expr {[dict get $fit U_D] eq [zeros 4]}
} -result 1

test order-missing-key {an analysis without U fails} -body {
    melt::fit::fit_remainder [dict create frequencies $grid tau 0.0] broken
} -returnCodes error -result {broken: the analysis has no U}

test order-lengths {an analysis whose lists differ in length fails} -body {
    melt::fit::fit_remainder [made_up [lrange $grid 0 end-1] $known_values] broken
} -returnCodes error -result {broken: 200 frequencies for 201 matrices of U}

test order-garbled-tau {a delay that is no number fails} -body {
    melt::fit::fit_remainder [made_up $grid $known_values 1.5ns] broken
} -returnCodes error -result {broken: the delay '1.5ns' is not a number}

test order-garbled-matrix {a garbled U names the net and the frequency} -body {
    set values [line_values $known_values [shunt_values $grid]]
    lset values 0 0 1 {0.5 x}
    melt::fit::fit_remainder [made_up $grid $values] broken
} -returnCodes error -result {broken: U at 1000000.0 Hz is not a matrix of complex numbers {re im} of even size}

test order-zero-block {a block of U that is zero fails, naming the frequency} -body {
    set values [line_values $known_values [lmap f $grid { list {{0.0 0.0} {0.0 0.0}} {{0.0 0.0} {0.0 0.0}} }]]
    melt::fit::fit_remainder [made_up $grid $values] broken
} -returnCodes error -result {broken: block 21 of U is zero at 1000000.0 Hz}

# the check sweep

test sweep-span {the check sweep runs from a tenth to ten times the data at ten times its density} -body {
    set sweep [melt::fit::check_frequencies {1000000 10000000 100000000}]
    list [llength $sweep] [format %.6g [lindex $sweep 0]] [format %.6g [lindex $sweep end]] [format %.6g [lindex $sweep 10]]
} -result {41 100000 1e+09 1e+06}

test sweep-densest {the greatest density of the data sets the step, at either end} -body {
    # half a point a decade and one a decade, so 10 a decade over 5 decades
    list [llength [melt::fit::check_frequencies {1e6 1e8 1e9}]] [llength [melt::fit::check_frequencies {1e6 1e7 1e9}]]
} -result {51 51}

test sweep-short {a single data frequency fails} -body {
    melt::fit::check_frequencies {1e6}
} -returnCodes error -result {a passivity sweep needs at least two data frequencies, not 1}

test sweep-descending {data frequencies out of order fail} -body {
    melt::fit::check_frequencies {1e6 3e6 2e6}
} -returnCodes error -result {data frequencies are not positive and ascending: 2e6 Hz follows 3e6 Hz}

# passivity

test passivity-lossless {the lossless example line, all delay and no remainder, passes} -body {
    set model [dict create poles {} residues {} D [zeros 4] E [zeros 4] U_D [lossless_delay]]
    set result [melt::fit::passivity $model 1 $lossless_grid]
    list [dict get $result passive] [expr {abs([dict get $result margin]) < 1e-11}] [dict get $result points] \
        [format %.4g [dict get $result low]] [format %.4g [dict get $result high]]
} -result {1 1 25267 4e+05 1e+10}

test passivity-rc {a passive RC line passes and the same with its residue flipped fails} -body {
    set passive [melt::fit::passivity [rc_line 1e10 -1e9] 1 {1e6 1e7 1e8 1e9}]
    set active [melt::fit::passivity [rc_line -1.01e10 -1e9] 1 {1e6 1e7 1e8 1e9}]
    list [dict get $passive passive] [dict get $active passive] [expr {[dict get $active margin] < -1e-6}]
} -result {1 0 1}

test passivity-worst-low {an active part at low frequency is found at the low end} -body {
    # Re Z = 10 - 10.1 a^2 / (a^2 + w^2) is negative below about 16 MHz
    set result [melt::fit::passivity [rc_line -1.01e10 -1e9] 1 {1e6 1e7 1e8 1e9}]
    expr {[dict get $result frequency] < 1e6 ? "low" : [dict get $result frequency]}
} -result low

test passivity-worst-high {an active part at high frequency is found at the high end} -body {
    # Re Z = -10 + 10.1 a^2 / (a^2 + w^2) is negative above about 16 MHz
    set model [rc_line 1.01e10 -1e9]
    dict set model D {{{0.0 0.0} {10.0 0.0}} {{0.0 0.0} {0.0 0.0}}}
    set result [melt::fit::passivity $model 1 {1e6 1e7 1e8 1e9}]
    expr {[dict get $result frequency] > 1e9 ? "high" : [dict get $result frequency]}
} -result high

test passivity-margin-edge {a margin just under -1e-9 fails and just over passes} -body {
    # a negative conductance g gives a margin linear in g, so the probe sets its scale
    set probe [dict get [melt::fit::passivity [rc_line 1e10 -1e9 -1e-6] 1 {1e6 1e7 1e8 1e9}] margin]
    set unit [expr {-1e-6 * 1e-9 / abs($probe)}]
    set under [melt::fit::passivity [rc_line 1e10 -1e9 [expr {1.01 * $unit}]] 1 {1e6 1e7 1e8 1e9}]
    set over [melt::fit::passivity [rc_line 1e10 -1e9 [expr {0.99 * $unit}]] 1 {1e6 1e7 1e8 1e9}]
    list [format %.3g [dict get $under margin]] [melt::fit::within [dict get $under margin]] \
        [format %.3g [dict get $over margin]] [melt::fit::within [dict get $over margin]]
} -result {-1.01e-09 0 -9.9e-10 1}

# a two-wire RC line whose shunt conductance has eigenvalues 1 and g
proc conductance_line {g} {
    set a [expr {(1.0 + $g) / 2.0}]
    set b [expr {(1.0 - $g) / 2.0}]
    set zero {{0.0 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.0}}
    dict create poles {} residues {} U_D [zeros 4] \
        D [list {{0.0 0.0} {0.0 0.0} {-10.0 0.0} {0.0 0.0}} {{0.0 0.0} {0.0 0.0} {0.0 0.0} {-10.0 0.0}} \
            [list [list [expr {-$a}] 0.0] [list [expr {-$b}] 0.0] {0.0 0.0} {0.0 0.0}] \
            [list [list [expr {-$b}] 0.0] [list [expr {-$a}] 0.0] {0.0 0.0} {0.0 0.0}]] \
        E [list $zero $zero {{-1e-12 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.0}} {{0.0 0.0} {-1e-12 0.0} {0.0 0.0} {0.0 0.0}}]
}

test passivity-block-edge {a block whose least eigenvalue is just under -1e-9 of its largest fails, just over passes} -body {
    set under [melt::fit::passivity [conductance_line -1.01e-9] 1 {1e6 1e7 1e8 1e9}]
    set over [melt::fit::passivity [conductance_line -0.99e-9] 1 {1e6 1e7 1e8 1e9}]
    list [format %.3g [dict get $under block_margin]] [dict get $under block_item] [dict get $under passive] \
        [format %.3g [dict get $over block_margin]] [dict get $over passive]
} -result {-1.01e-09 {D of block 21} 0 -9.9e-10 1}

test passivity-block-order {the worst of unequal block margins is found in either block} -body {
    # the series block with a negative proportional term, and the shunt block's conductance
    set model [conductance_line -1e-3]
    set series [dict get $model E]
    lset series 0 2 {1e-14 0.0}
    lset series 1 3 {-1e-12 0.0}
    dict set model E $series
    set first [dict get [melt::fit::passivity $model 1 {1e6 1e7}] block_item]
    set model [conductance_line -1e-1]
    dict set model E $series
    set second [dict get [melt::fit::passivity $model 1 {1e6 1e7}] block_item]
    list $first $second
} -result {{E of block 12} {D of block 21}}

test passivity-negative-inductance {a series block with a negative proportional term passes on the axis but fails as a block} -body {
    # Z = 10 - s 1e-12 has its zero, a pole of Y, at s = +1e13
    set model [conductance_line 1.0]
    set series [dict get $model E]
    lset series 0 2 {1e-12 0.0}
    lset series 1 3 {1e-12 0.0}
    dict set model E $series
    set result [melt::fit::passivity $model 1 {1e6 1e7 1e8 1e9}]
    list [melt::fit::within [dict get $result margin]] [format %.3g [dict get $result block_margin]] [dict get $result passive]
} -result {1 -1 0}

test passivity-descending {a check sweep out of order fails} -body {
    meltcore::passivity [rc_line 1.01e10 -1e9] 1 {1e6 1e9 1e7}
} -returnCodes error -result {meltcore::passivity: frequencies are not ascending: 1e+07 Hz follows 1e+09 Hz}

test passivity-worst-order {the worst of unequal margins is found whichever end it lies at} -body {
    set low [meltcore::passivity [rc_line -1.01e10 -1e9] 1 {1e6 1e8 1e10}]
    set model [rc_line 1.01e10 -1e9]
    dict set model D {{{0.0 0.0} {10.0 0.0}} {{0.0 0.0} {0.0 0.0}}}
    set high [meltcore::passivity $model 1 {1e6 1e8 1e10}]
    list [format %.0e [dict get $low frequency]] [expr {[dict get $low margin] == [tcl::mathfunc::min {*}[dict get $low margins]]}] \
        [format %.0e [dict get $high frequency]] [expr {[dict get $high margin] == [tcl::mathfunc::min {*}[dict get $high margins]]}]
} -result {1e+06 1 1e+10 1}

test passivity-no-sections {a section count of 0 fails} -body {
    meltcore::passivity [rc_line 1e10 -1e9] 0 {1e6 1e7}
} -returnCodes error -result {meltcore::passivity: the section count is 0, less than 1}

test passivity-missing-key {a model without U_D fails} -body {
    set model [rc_line 1e10 -1e9]
    dict unset model U_D
    meltcore::passivity $model 1 {1e6 1e7}
} -returnCodes error -result {meltcore::passivity: the model has no U_D}

test passivity-residue-count {a model with more poles than residues fails} -body {
    set model [rc_line 1e10 -1e9]
    dict lappend model poles {-2e9 0.0}
    meltcore::passivity $model 1 {1e6 1e7}
} -returnCodes error -result {meltcore::passivity: 2 poles for 1 residues}

test passivity-unstable {a model with a pole in the right half plane fails} -body {
    meltcore::passivity [rc_line 1e10 1e9] 1 {1e6 1e7}
} -returnCodes error -result {meltcore::passivity: pole 1 (1e+09, 0) is not in the left half plane}

test passivity-sizes {a residue of another size than D fails} -body {
    set model [rc_line 1e10 -1e9]
    dict set model residues [list [zeros 4]]
    meltcore::passivity $model 1 {1e6 1e7}
} -returnCodes error -result {meltcore::passivity: residue 1 has size 4 for a D of size 2}

test passivity-garbled {a garbled entry of the model fails} -body {
    set model [rc_line 1e10 -1e9]
    dict set model E {{{0.0 0.0} {0.0 0.0}} {{-1e-12 zero} {0.0 0.0}}}
    meltcore::passivity $model 1 {1e6 1e7}
} -returnCodes error -result {meltcore::passivity: E row 2 column 1 (imaginary part) is not a number: 'zero'}

test passivity-not-dictionary {a model that is no dictionary fails} -body {
    meltcore::passivity {poles} 1 {1e6 1e7}
} -returnCodes error -result {meltcore::passivity: the model is not a dictionary: 'poles'}

# the built sweeps

foreach name {met1_25 met1_3200} {
    test built-fit-$name "$name is fitted within 0.5 % at 12 poles or fewer and passes with m = 1" -body {
        set result [melt::fit::net_analysis $name]
        set fit [melt::fit::fit_remainder [dict get $result analysis] $name [dict get $result fit_top]]
        set frequencies [dict get $result analysis frequencies]
        set check [melt::fit::passivity $fit 1 $frequencies]
        puts [format "%s: order %d, worst error %.3g %%, margin %.3g at %.4g Hz" $name [dict get $fit order] \
            [expr {[dict get $fit error] * 100}] [dict get $check margin] [dict get $check frequency]]
        list [expr {[dict get $fit order] <= 12}] [expr {[dict get $fit error] < 0.005}] [dict get $check passive]
    } -result {1 1 1}
}

finish
