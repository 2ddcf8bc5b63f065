source [file join [file dirname [file normalize [info script]]] setup.tcl]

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
proc cexp {a} { lassign $a p q; list [expr {exp($p) * cos($q)}] [expr {exp($p) * sin($q)}] }
proc csqrt {a} {
    lassign $a p q
    set r [expr {sqrt(hypot($p, $q))}]
    set t [expr {atan2($q, $p) / 2.0}]
    list [expr {$r * cos($t)}] [expr {$r * sin($t)}]
}
proc ccosh {a} { cmul [cadd [cexp $a] [cexp [cmul {-1.0 0.0} $a]]] {0.5 0.0} }
proc csinh {a} { cmul [csub [cexp $a] [cexp [cmul {-1.0 0.0} $a]]] {0.5 0.0} }

# 2n x 2n matrix from four n x n blocks
proc blocks {b11 b12 b21 b22} {
    set rows {}
    foreach r1 $b11 r2 $b12 { lappend rows [concat $r1 $r2] }
    foreach r1 $b21 r2 $b22 { lappend rows [concat $r1 $r2] }
    return $rows
}

proc block {m row column} {
    set n [expr {[llength $m] / 2}]
    set result {}
    foreach r [lrange $m [expr {$row * $n}] [expr {$row * $n + $n - 1}]] {
        lappend result [lrange $r [expr {$column * $n}] [expr {$column * $n + $n - 1}]]
    }
    return $result
}

proc mscale {m k} { lmap row $m { lmap x $row { cmul $x $k } } }

# modal values of the even and odd mode of two equal coupled wires, as a 2x2 block
proc modal {even odd} {
    set sum [cmul [cadd $even $odd] {0.5 0.0}]
    set difference [cmul [csub $even $odd] {0.5 0.0}]
    list [list $sum $difference] [list $difference $sum]
}

# worst entry error of each n x n block over the largest entry of that block
proc block_error {m exact} {
    set worst 0.0
    foreach row {0 1} {
        foreach column {0 1} {
            set a [block $m $row $column]
            set b [block $exact $row $column]
            set largest 0.0
            set error 0.0
            foreach ra $a rb $b {
                foreach x $ra y $rb {
                    set largest [expr {max($largest, [cabs $y])}]
                    set error [expr {max($error, [cabs [csub $x $y]])}]
                }
            }
            if {$largest > 0} {
                set worst [expr {max($worst, $error / $largest)}]
            }
        }
    }
    return $worst
}

# uniform RC line, one conductor or two coupled ones (modal closed form)

proc rc_mode {r c length f} {
    set s [list 0.0 [expr {2 * acos(-1) * $f}]]
    set gamma [csqrt [cmul [list $r 0.0] [cmul $s [list $c 0.0]]]]
    set impedance [cdiv [list $r 0.0] $gamma]
    set x [cmul $gamma [list $length 0.0]]
    dict create cosh [ccosh $x] sinh [csinh $x] z $impedance
}

proc rc_chain {mode} {
    dict with mode {}
    set minus [list [expr {-1.0 * [lindex $sinh 0]}] [expr {-1.0 * [lindex $sinh 1]}]]
    list $cosh [cmul $minus $z] [cdiv $minus $z] $cosh
}

proc rc_admittance {mode} {
    dict with mode {}
    set self [cdiv $cosh [cmul $sinh $z]]
    set transfer [cdiv {-1.0 0.0} [cmul $sinh $z]]
    list $self $transfer $transfer $self
}

proc two_port {entries} {
    lassign $entries a b c d
    list [list $a $b] [list $c $d]
}

proc coupled {entries_even entries_odd} {
    set parts {}
    foreach e $entries_even o $entries_odd {
        lappend parts [modal $e $o]
    }
    blocks {*}$parts
}

# met1 at minimum width and spacing, per metre, from the extracted met1_25 net
set channel [open [file join $cases nets_summary.csv]]
foreach line [split [read $channel] \n] {
    if {[string match met1_25,* $line]} {
        lassign [split $line ,] net segments resistance ground coupling
    }
}
close $channel
set r_met1 [expr {$resistance / 25e-6}]
set cg_met1 [expr {$ground * 1e-15 / 25e-6}]
set cc_met1 [expr {$coupling * 1e-15 / 25e-6}]

proc rc_exact_u {r cg cc length f} {
    set w [expr {2 * acos(-1) * $f}]
    set zero {0.0 0.0}
    set rd [list [expr {-$length * $r}] 0.0]
    set self [list 0.0 [expr {-$length * $w * ($cg + $cc)}]]
    set mutual [list 0.0 [expr {$length * $w * $cc}]]
    blocks [list [list $zero $zero] [list $zero $zero]] [list [list $rd $zero] [list $zero $rd]] \
        [list [list $self $mutual] [list $mutual $self]] [list [list $zero $zero] [list $zero $zero]]
}

# lossless three-conductor example line, homogeneous dielectric
set v0 299792458.0
set line_length 4.67
set l11 0.9179e-6
set l12 0.1609e-6
set tau [expr {$line_length / $v0}]
set determinant [expr {$l11 * $l11 - $l12 * $l12}]
set c11 [expr {$l11 / $determinant / ($v0 * $v0)}]
set c12 [expr {-$l12 / $determinant / ($v0 * $v0)}]

proc symmetric {a b} {
    list [list $a $b] [list $b $a]
}

proc lossless_chain {f} {
    global line_length tau l11 l12 c11 c12
    set w [expr {2 * acos(-1) * $f}]
    set x [expr {$w * $tau}]
    set k [expr {sin($x) / $x}]
    set diagonal [list [expr {cos($x)}] 0.0]
    set zero {0.0 0.0}
    set z [expr {-$line_length * $k * $w}]
    blocks [symmetric $diagonal $zero] \
        [symmetric [list 0.0 [expr {$z * $l11}]] [list 0.0 [expr {$z * $l12}]]] \
        [symmetric [list 0.0 [expr {$z * $c11}]] [list 0.0 [expr {$z * $c12}]]] \
        [symmetric $diagonal $zero]
}

proc lossless_admittance {f} {
    global tau v0 c11 c12
    set x [expr {2 * acos(-1) * $f * $tau}]
    set self [expr {-$v0 * cos($x) / sin($x)}]
    set transfer [expr {$v0 / sin($x)}]
    blocks [symmetric [list 0.0 [expr {$self * $c11}]] [list 0.0 [expr {$self * $c12}]]] \
        [symmetric [list 0.0 [expr {$transfer * $c11}]] [list 0.0 [expr {$transfer * $c12}]]] \
        [symmetric [list 0.0 [expr {$transfer * $c11}]] [list 0.0 [expr {$transfer * $c12}]]] \
        [symmetric [list 0.0 [expr {$self * $c11}]] [list 0.0 [expr {$self * $c12}]]]
}

proc lossless_u {f} {
    global line_length l11 l12 c11 c12
    set w [expr {-$line_length * 2 * acos(-1) * $f}]
    set zero {0.0 0.0}
    blocks [symmetric $zero $zero] \
        [symmetric [list 0.0 [expr {$w * $l11}]] [list 0.0 [expr {$w * $l12}]]] \
        [symmetric [list 0.0 [expr {$w * $c11}]] [list 0.0 [expr {$w * $c12}]]] \
        [symmetric $zero $zero]
}

proc linear_grid {step low high} {
    set grid {}
    for {set k [expr {round($low / $step)}]} {$k * $step <= $high * (1 + 1e-12)} {incr k} {
        lappend grid [expr {$k * $step}]
    }
    return $grid
}

# the 4 MHz grid, and the same grid with every point where H = +-I added
set grid_4 [linear_grid 4e6 4e6 1e9]
set identities {}
for {set k 1} {$k / (2 * $tau) <= 1e9} {incr k} {
    lappend identities [expr {$k / (2 * $tau)}]
}
set grid_identities [lsort -real [concat $grid_4 $identities]]

# worst U error over a sweep, and the worst phase error against -+ w tau
proc lossless_errors {frequencies result} {
    global tau
    set worst_u 0.0
    set worst_phase 0.0
    foreach f $frequencies u [dict get $result U] logs [dict get $result phases] {
        set worst_u [expr {max($worst_u, [block_error $u [lossless_u $f]])}]
        set x [expr {2 * acos(-1) * $f * $tau}]
        set phases [lsort -real [lmap log $logs { lindex $log 1 }]]
        foreach phase $phases exact [list -$x -$x $x $x] {
            set worst_phase [expr {max($worst_phase, abs($phase - $exact) / $x)}]
        }
        foreach log $logs {
            set worst_phase [expr {max($worst_phase, abs([lindex $log 0]) / $x)}]
        }
    }
    list $worst_u $worst_phase
}

proc diagonal {a b} {
    list [list $a {0.0 0.0}] [list {0.0 0.0} $b]
}

proc unit {magnitude phase} {
    list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]
}

# loading

test core-missing {a missing library names the make target} -body {
    set saved $::melt::root
    set ::melt::root [temporary core]
    catch {melt::fit::core} message
    set ::melt::root $saved
    set message
} -match glob -result {*meltcore.so is missing; build it with `make meltcore`}

test core-loads {the library loads once into ::meltcore} -body {
    melt::fit::core
    melt::fit::core
    lsort [info commands ::meltcore::*]
} -result {::meltcore::admittance ::meltcore::chain ::meltcore::clipped ::meltcore::current ::meltcore::driver_currents ::meltcore::driver_drawn ::meltcore::figures ::meltcore::forget ::meltcore::keep ::meltcore::line ::meltcore::logm ::meltcore::modes ::meltcore::passivity ::meltcore::realised ::meltcore::surrogate ::meltcore::vectfit ::meltcore::version}

test core-sweeps {the library sets meltcore::sweeps to 200 in an interpreter that has none, and keeps a value set before} -body {
    set result {}
    foreach before {{} {variable sweeps 7}} {
        set child [interp create]
        $child eval [list namespace eval meltcore $before]
        $child eval [list load [file join $::melt::root build meltcore.so] Meltcore]
        lappend result [$child eval {set meltcore::sweeps}]
        interp delete $child
    }
    set result
} -result {200 7}

test version-digest {the version names the package and the digest of the sources in the tree, as the Makefile takes it} -body {
    melt::fit::core
    set here [pwd]
    cd $::melt::root
    set files [concat [lsort [glob meltcore/*.cpp]] [lsort [glob meltcore/*.h]] meltcore/Makefile.inc]
    set digest [string range [exec sha256sum {*}$files | sha256sum] 0 15]
    cd $here
    set version [meltcore::version]
    list [dict keys $version] [dict get $version package] [package present meltcore] \
        [regexp {^[0-9a-f]{16}$} [dict get $version sources]] [expr {[dict get $version sources] eq $digest}]
} -result {{package sources} 0.2 0.2 1 1}

# chain form

test chain-rc-line {chain of one RC line against its closed form} -body {
    set worst 0.0
    foreach f {1e6 1e8 1e10 2e11} {
        set mode [rc_mode $r_met1 [expr {$cg_met1 + $cc_met1}] 400e-6 $f]
        set h [meltcore::chain [two_port [rc_admittance $mode]]]
        set worst [expr {max($worst, [block_error $h [two_port [rc_chain $mode]]])}]
    }
    expr {$worst < 1e-9 ? "ok" : $worst}
} -result ok

test chain-coupled-rc {chain of two coupled RC lines against their modal closed form} -body {
    set worst 0.0
    foreach f {1e6 1e8 1e10 2e11} {
        set even [rc_mode $r_met1 $cg_met1 400e-6 $f]
        set odd [rc_mode $r_met1 [expr {$cg_met1 + 2 * $cc_met1}] 400e-6 $f]
        set y [coupled [rc_admittance $even] [rc_admittance $odd]]
        set h [meltcore::chain $y]
        set worst [expr {max($worst, [block_error $h [coupled [rc_chain $even] [rc_chain $odd]]])}]
    }
    expr {$worst < 1e-9 ? "ok" : $worst}
} -result ok

test chain-coupled-rc-u {the modal closed form is exp(-d [[0, R], [sC, 0]]) through logm} -body {
    set f 1e9
    set even [rc_mode $r_met1 $cg_met1 400e-6 $f]
    set odd [rc_mode $r_met1 [expr {$cg_met1 + 2 * $cc_met1}] 400e-6 $f]
    set u [lindex [dict get [meltcore::logm $f [list [coupled [rc_chain $even] [rc_chain $odd]]]] U] 0]
    set error [block_error $u [rc_exact_u $r_met1 $cg_met1 $cc_met1 400e-6 $f]]
    expr {$error < 1e-9 ? "ok" : $error}
} -result ok

test chain-lossless {chain of the lossless example line against its closed form} -body {
    set worst 0.0
    foreach f {4e6 30e6 33e6 100e6 555e6 1e9} {
        set h [meltcore::chain [lossless_admittance $f]]
        set worst [expr {max($worst, [block_error $h [lossless_chain $f]])}]
    }
    expr {$worst < 1e-9 ? "ok" : $worst}
} -result ok

test admittance-inverse {admittance undoes chain on the lossless line} -body {
    set worst 0.0
    foreach f {4e6 100e6 1e9} {
        set y [meltcore::admittance [lossless_chain $f]]
        set worst [expr {max($worst, [block_error $y [lossless_admittance $f]])}]
    }
    expr {$worst < 1e-9 ? "ok" : $worst}
} -result ok

test chain-singular {a zero transfer block fails} -body {
    meltcore::chain [blocks [diagonal {1 0} {1 0}] [diagonal {0 0} {0 0}] [diagonal {0 0} {0 0}] [diagonal {1 0} {1 0}]]
} -returnCodes error -match glob -result {meltcore::chain: Y12, the transfer block from far to near end, is singular*}

test chain-just-singular {a transfer block with condition just past 1/eps fails} -body {
    meltcore::chain [blocks [diagonal {1 0} {1 0}] [diagonal {-1 0} {-1e-16 0}] [diagonal {-1 0} {-1e-16 0}] [diagonal {1 0} {1 0}]]
} -returnCodes error -match glob -result {*is singular (reciprocal condition 1e-16)}

test chain-just-regular {a transfer block with condition just under 1/eps is converted} -body {
    set h [meltcore::chain [blocks [diagonal {1 0} {1 0}] [diagonal {-1 0} {-1e-15 0}] [diagonal {-1 0} {-1e-15 0}] [diagonal {1 0} {1 0}]]]
    format %.6g [lindex $h 1 3 0]
} -result -1e+15

test admittance-singular {a chain matrix with no transfer fails} -body {
    meltcore::admittance [blocks [diagonal {1 0} {1 0}] [diagonal {0 0} {0 0}] [diagonal {0 0} {0 0}] [diagonal {1 0} {1 0}]]
} -returnCodes error -match glob -result {meltcore::admittance: H12*is singular*}

test chain-infinite {an infinite entry fails} -body {
    meltcore::chain {{{Inf 0} {-1 0}} {{-1 0} {2 0}}}
} -returnCodes error -result {meltcore::chain: Y row 1 column 1 (real part) is not finite: 'Inf'}

test chain-not-a-number {a NaN entry fails} -body {
    meltcore::chain {{{2 0} {-1 NaN}} {{-1 0} {2 0}}}
} -returnCodes error -result {meltcore::chain: Y row 1 column 2 (imaginary part) is not a number: 'NaN'}

test chain-garbled-number {a non-numeric entry fails} -body {
    meltcore::chain {{{2 0} {-1 0}} {{-1 0} {2 O}}}
} -returnCodes error -result {meltcore::chain: Y row 2 column 2 (imaginary part) is not a number: 'O'}

test chain-not-complex {an entry that is not a pair fails} -body {
    meltcore::chain {{{2 0} {-1 0 0}} {{-1 0} {2 0}}}
} -returnCodes error -result {meltcore::chain: Y row 1 column 2 is not a complex number {re im}: '-1 0 0'}

test chain-not-square {a short row fails} -body {
    meltcore::chain {{{2 0} {-1 0}} {{-1 0}}}
} -returnCodes error -result {meltcore::chain: Y is not square: row 2 has 1 entries for 2 rows}

test chain-odd {a matrix of odd size fails} -body {
    meltcore::chain {{{2 0} {-1 0} {0 0}} {{-1 0} {2 0} {0 0}} {{0 0} {0 0} {1 0}}}
} -returnCodes error -match glob -result {meltcore::chain: Y has odd size 3*}

test chain-empty {an empty matrix fails} -body {
    meltcore::chain {}
} -returnCodes error -result {meltcore::chain: Y is empty}

# branch-tracked logarithm

test logm-lossless {phases grow linearly and U is exact on the 4 MHz grid} -body {
    set hs [lmap f $grid_4 { lossless_chain $f }]
    set result [meltcore::logm $grid_4 $hs]
    lassign [lossless_errors $grid_4 $result] worst_u worst_phase
    set pairs [lsort -unique [lmap clusters [dict get $result clusters] { lmap c $clusters { llength $c } }]]
    list [expr {$worst_u < 1e-6 ? "ok" : $worst_u}] [expr {$worst_phase < 1e-6 ? "ok" : $worst_phase}] $pairs
} -result {ok ok {{2 2}}}

test logm-lossless-identity {U is exact at every point, the points where H = +-I included} -body {
    set hs [lmap f $grid_identities { lossless_chain $f }]
    set result [meltcore::logm $grid_identities $hs]
    lassign [lossless_errors $grid_identities $result] worst_u worst_phase
    list [llength $identities] [expr {$worst_u < 1e-6 ? "ok" : $worst_u}] [expr {$worst_phase < 1e-6 ? "ok" : $worst_phase}]
} -result {31 ok ok}

test logm-lossless-integers {the integers follow the phase, one for each pair} -body {
    set hs [lmap f $grid_4 { lossless_chain $f }]
    set result [meltcore::logm $grid_4 $hs]
    set last [lindex [dict get $result integers] end]
    set clusters [lindex [dict get $result clusters] end]
    list [lsort -integer $last] [lmap c $clusters { lsort -unique [lmap k $c { lindex $last $k }] }]
} -result {{-16 -16 16 16} {-16 16}}

test logm-branch-zero {the principal branch at every point gives a U unlike the exact one above 1/(2 tau)} -body {
    set below 0.0
    set above inf
    foreach f $grid_4 {
        set u [lindex [dict get [meltcore::logm $f [list [lossless_chain $f]]] U] 0]
        set error [block_error $u [lossless_u $f]]
        if {$f < 1 / (2 * $tau)} {
            set below [expr {max($below, $error)}]
        } else {
            set above [expr {min($above, $error)}]
        }
    }
    list [expr {$below < 1e-6}] [expr {$above > 0.1}]
} -result {1 1}

test logm-coarse {the lossless line on a 16.5 MHz grid is refused at its second point} -body {
    set grid [linear_grid 16.5e6 16.5e6 1e9]
    meltcore::logm $grid [lmap f $grid { lossless_chain $f }]
} -returnCodes error -match glob -result {meltcore::logm: the phase of eigenvalue * (magnitude 1 of the largest) moves by * rad from 1.65e+07 to 3.3e+07 Hz, more than pi/2; refine the sweep below 3.3e+07 Hz}

test logm-step-under {a grid step just under 1/(4 tau) passes} -body {
    set grid [linear_grid 16.04e6 16.04e6 1e9]
    set result [meltcore::logm $grid [lmap f $grid { lossless_chain $f }]]
    lassign [lossless_errors $grid $result] worst_u worst_phase
    list [expr {1 / (4 * $tau) > 16.04e6}] [expr {$worst_u < 1e-6}] [expr {$worst_phase < 1e-6}]
} -result {1 1 1}

test logm-step-over {a grid step just over 1/(4 tau) is refused} -body {
    set grid [linear_grid 16.06e6 16.06e6 1e9]
    list [expr {1 / (4 * $tau) < 16.06e6}] [catch {meltcore::logm $grid [lmap f $grid { lossless_chain $f }]} message] \
        [string match {*from 1.606e+07 to 3.212e+07 Hz*} $message]
} -result {1 1 1}

test logm-step-limit {a phase step just under pi/2 passes and one just over fails} -body {
    set h0 [diagonal [unit 1 -0.3] [unit 1 0.3]]
    set under [expr {0.3 + acos(-1) / 2 - 1e-6}]
    set over [expr {0.3 + acos(-1) / 2 + 1e-6}]
    set result [meltcore::logm {1 2} [list $h0 [diagonal [unit 1 -$under] [unit 1 $under]]]]
    set phase [lindex [dict get $result phases] 1 1 1]
    list [expr {abs($phase - $under) < 1e-12}] \
        [catch {meltcore::logm {1 2} [list $h0 [diagonal [unit 1 -$over] [unit 1 $over]]]} message] $message
} -result {1 1 {meltcore::logm: the phase of eigenvalue 1 (magnitude 1 of the largest) moves by -1.5708 rad from 1 to 2 Hz, more than pi/2; refine the sweep below 2 Hz}}

test logm-equation-18 {equation 18 moves one cluster up and the other down from a wrong prediction} -body {
    # the prediction from 1 and 2 Hz overshoots at 6 Hz by more than pi in both directions
    set hs [lmap phase {0.3 1.5 2.7} { diagonal [unit 1 -$phase] [unit 1 $phase] }]
    set result [meltcore::logm {1 2 6} $hs]
    list [lmap log [lindex [dict get $result phases] 2] { format %.6f [lindex $log 1] }] [lindex [dict get $result integers] 2]
} -result {{-2.700000 2.700000} {0 0}}

test logm-branch-cut {a phase past pi takes the next integer} -body {
    set phases {2.5 3.0 3.5 4.0}
    set hs [lmap phase $phases { diagonal [unit 2 -$phase] [unit 0.5 $phase] }]
    set result [meltcore::logm {1 2 3 4} $hs]
    list [lmap logs [dict get $result phases] { lmap log $logs { format %.4f [lindex $log 1] } }] \
        [dict get $result integers]
} -result {{{-2.5000 2.5000} {-3.0000 3.0000} {-3.5000 3.5000} {-4.0000 4.0000}} {{0 0} {0 0} {-1 1} {-1 1}}}

test logm-cluster-inside {eigenvalues 0.9e-6 apart form one cluster} -body {
    set h [diagonal [unit 1 0.5] [unit [expr {1 + 0.9e-6}] 0.5]]
    dict get [meltcore::logm {1} [list $h]] clusters
} -result {{{0 1}}}

test logm-cluster-outside {eigenvalues 1.1e-6 apart form two clusters} -body {
    set h [diagonal [unit 1 0.5] [unit [expr {1 + 1.1e-6}] 0.5]]
    dict get [meltcore::logm {1} [list $h]] clusters
} -result {{0 1}}

test logm-cluster-at-cut {a cluster that straddles the branch cut takes one logarithm, whatever its eigenvectors} -body {
    set a [unit 1 [expr {acos(-1) - 1e-9}]]
    set b [unit 1 [expr {acos(-1) + 1e-9}]]
    set h [list [list $a [csub $b $a]] [list {0.0 0.0} $b]]
    set u [lindex [dict get [meltcore::logm {1} [list $h]] U] 0]
    set expected [expr {[lindex $u 0 0 1] > 0 ? acos(-1) : -acos(-1)}]
    list [expr {abs([lindex $u 0 0 1] - $expected) < 1e-8}] [expr {abs([lindex $u 1 1 1] - $expected) < 1e-8}] \
        [expr {[cabs [lindex $u 0 1]] < 1e-8}]
} -result {1 1 1}

# diagonal chain matrix with the given phases on the unit circle
proc diagonal_phases {phases} {
    set size [llength $phases]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lrepeat $size {0.0 0.0}]
        lset row $i [unit 1 [lindex $phases $i]]
        lappend rows $row
    }
    return $rows
}

test logm-clusters-most {eight clusters are searched} -body {
    set phases {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    set result [meltcore::logm {1 2} [list [diagonal_phases $phases] [diagonal_phases [lmap p $phases { expr {$p + 0.1} }]]]]
    llength [lindex [dict get $result clusters] 1]
} -result 8

test logm-clusters-over {nine clusters are refused} -body {
    set phases {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.9}
    meltcore::logm {1 2} [list [diagonal_phases $phases] [diagonal_phases [lmap p $phases { expr {$p + 0.1} }]]]
} -returnCodes error -result {meltcore::logm: H at 2 Hz has 9 clusters, more than the 8 that the search over 3^clusters integers allows}

test logm-rc-sweep {U of the coupled 400 um met1 line is exact from 1 MHz to 200 GHz} -body {
    set frequencies [melt::table::geometric 1e6 200e9 214]
    set hs {}
    foreach f $frequencies {
        set even [rc_mode $r_met1 $cg_met1 400e-6 $f]
        set odd [rc_mode $r_met1 [expr {$cg_met1 + 2 * $cc_met1}] 400e-6 $f]
        lappend hs [coupled [rc_chain $even] [rc_chain $odd]]
    }
    set result [meltcore::logm $frequencies $hs]
    set worst 0.0
    foreach f $frequencies u [dict get $result U] {
        set worst [expr {max($worst, [block_error $u [rc_exact_u $r_met1 $cg_met1 $cc_met1 400e-6 $f]])}]
    }
    set top [lsort -real [lmap log [lindex [dict get $result phases] end] { lindex $log 1 }]]
    list [expr {$worst < 1e-6 ? "ok" : $worst}] [expr {[lindex $top end] > acos(-1)}]
} -result {ok 1}

test logm-zero-eigenvalue {a singular chain matrix fails} -body {
    meltcore::logm {1e6} [list [diagonal {1 0} {0 0}]]
} -returnCodes error -match glob -result {meltcore::logm: H at 1e+06 Hz has a zero eigenvalue*}

test logm-descending {frequencies out of order fail} -body {
    set h [diagonal [unit 1 -0.3] [unit 1 0.3]]
    meltcore::logm {1e6 3e6 2e6} [list $h $h $h]
} -returnCodes error -result {meltcore::logm: frequencies are not ascending: 2e+06 Hz follows 3e+06 Hz}

test logm-repeated-frequency {a repeated frequency fails} -body {
    set h [diagonal [unit 1 -0.3] [unit 1 0.3]]
    meltcore::logm {1e6 1e6} [list $h $h]
} -returnCodes error -result {meltcore::logm: frequencies are not ascending: 1e+06 Hz follows 1e+06 Hz}

test logm-lengths {frequency and matrix lists of different lengths fail} -body {
    set h [diagonal [unit 1 -0.3] [unit 1 0.3]]
    meltcore::logm {1e6 2e6 3e6} [list $h $h]
} -returnCodes error -result {meltcore::logm: 3 frequencies for 2 matrices}

test logm-sizes {matrices of different sizes in one sweep fail} -body {
    set h [diagonal [unit 1 -0.3] [unit 1 0.3]]
    meltcore::logm {1e6 2e6} [list $h [lossless_chain 2e6]]
} -returnCodes error -result {meltcore::logm: H at 2e+06 Hz has size 4 after matrices of size 2}

test logm-garbled-frequency {a frequency that is no number fails} -body {
    set h [diagonal [unit 1 -0.3] [unit 1 0.3]]
    meltcore::logm {1e6 2e6x} [list $h $h]
} -returnCodes error -result {meltcore::logm: frequency 2 is not a number: '2e6x'}

test logm-garbled-matrix {a garbled matrix names its frequency} -body {
    set h [diagonal [unit 1 -0.3] [unit 1 0.3]]
    meltcore::logm {1e6 2e6} [list $h {{{1 0} {0 0}} {{0 0} {1 zero}}}]
} -returnCodes error -result {meltcore::logm: H at 2e+06 Hz row 2 column 2 (imaginary part) is not a number: 'zero'}

test logm-odd {a chain matrix of odd size fails} -body {
    meltcore::logm {1e6} [list {{{1 0}}}]
} -returnCodes error -match glob -result {meltcore::logm: H at 1e+06 Hz has odd size 1*}

test logm-empty {an empty sweep fails} -body {
    meltcore::logm {} {}
} -returnCodes error -result {meltcore::logm: the frequency list is empty}

test logm-arguments {a missing argument fails} -body {
    meltcore::logm {1e6}
} -returnCodes error -result {wrong # args: should be "meltcore::logm frequencies matrices"}

# usage messages

melt::fit::core

# each command with its exact message and the least and most argument counts
# it takes; every call passes words that are never valid arguments
set usages {
    chain {wrong # args: should be "meltcore::chain Y"} 1 1
    admittance {wrong # args: should be "meltcore::admittance H"} 1 1
    logm {wrong # args: should be "meltcore::logm frequencies matrices"} 2 2
    vectfit {wrong # args: should be "meltcore::vectfit frequencies matrices order relocations ?references?"} 4 5
    passivity {wrong # args: should be "meltcore::passivity model sections frequencies"} 3 3
    realised {wrong # args: should be "meltcore::realised model sections frequencies"} 3 3
    modes {wrong # args: should be "meltcore::modes L C"} 2 2
    clipped {wrong # args: should be "meltcore::clipped matrix"} 1 1
    line {wrong # args: should be "meltcore::line R C loads length positions frequencies"} 6 6
    surrogate {wrong # args: should be "meltcore::surrogate network drivers times from to ?keep? ?breaks?"} 5 7
    figures {wrong # args: should be "meltcore::figures times currents from to"} 4 4
    current {wrong # args: should be "meltcore::current driver gate output"} 3 3
    driver_currents {wrong # args: should be "meltcore::driver_currents driver samples ?slopes?"} 2 3
    driver_drawn {wrong # args: should be "meltcore::driver_drawn driver samples rates"} 3 3
    keep {wrong # args: should be "meltcore::keep kind name value"} 3 3
    version {wrong # args: should be "meltcore::version"} 0 0
}

foreach {command message least most} $usages {
    if {$least > 0} {
        test usage-$command-fewer "meltcore::$command with one argument too few" \
            -body [list meltcore::$command {*}[lrepeat [expr {$least - 1}] x]] -returnCodes error -result $message
    }
    if {$least > 1} {
        test usage-$command-none "meltcore::$command with no argument" \
            -body [list meltcore::$command] -returnCodes error -result $message
    }
    test usage-$command-more "meltcore::$command with one argument too many" \
        -body [list meltcore::$command {*}[lrepeat [expr {$most + 1}] x]] -returnCodes error -result $message
    for {set count $least} {$count <= $most} {incr count} {
        test usage-$command-$count "meltcore::$command with $count arguments gives no usage message" -body {
            catch [list meltcore::$command {*}[lrepeat $count x]] result
            list [llength [info commands meltcore::$command]] [string match "wrong # args*" $result]
        } -result {1 0}
    }
}

test usage-forget {meltcore::forget takes any count of names and gives no usage message} -body {
    lmap names {{} x {x y}} {
        list [catch {meltcore::forget {*}$names} result] [string match "wrong # args*" $result]
    }
} -result {{0 0} {1 0} {1 0}}

# wrappers

test fit-sweep {Y data of the lossless line give the exact U through the wrapper} -body {
    set grid [linear_grid 8e6 8e6 1e9]
    set result [melt::fit::sweep $grid [lmap f $grid { lossless_admittance $f }]]
    lassign [lossless_errors $grid $result] worst_u worst_phase
    list [expr {$worst_u < 1e-6 ? "ok" : $worst_u}] [expr {$worst_phase < 1e-6 ? "ok" : $worst_phase}]
} -result {ok ok}

test fit-wrappers {the wrappers give what the commands give} -body {
    set y [lossless_admittance 1e8]
    set h [meltcore::chain $y]
    list [expr {[melt::fit::chain $y] eq $h}] [expr {[melt::fit::admittance $h] eq [meltcore::admittance $h]}] \
        [expr {[melt::fit::logm {1e8} [list $h]] eq [meltcore::logm {1e8} [list $h]]}]
} -result {1 1 1}

test fit-sweep-singular {a singular Y in a sweep names its frequency} -body {
    set y [blocks [diagonal {1 0} {1 0}] [diagonal {0 0} {0 0}] [diagonal {0 0} {0 0}] [diagonal {1 0} {1 0}]]
    melt::fit::sweep {1e6 2e6} [list [lossless_admittance 1e6] $y]
} -returnCodes error -match glob -result {at 2e6 Hz: meltcore::chain: Y12*singular*}

test fit-sweep-lengths {Y and frequency lists of different lengths fail} -body {
    melt::fit::sweep {1e6 2e6} [list [lossless_admittance 1e6]]
} -returnCodes error -result {2 frequencies for 1 Y matrices}

finish
