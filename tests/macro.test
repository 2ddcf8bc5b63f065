source [file join [file dirname [file normalize [info script]]] setup.tcl]

melt::fit::core

proc real_matrix {rows} { lmap row $rows { lmap value $row { list $value 0.0 } } }
proc zeros {size} { lrepeat $size [lrepeat $size {0.0 0.0}] }

# a two-conductor RC line of 1000 ohm a conductor, ground 40 fF and coupling 100 fF
proc rc_model {} {
    dict create poles {} residues {} \
        D [real_matrix {{0 0 -1000 0} {0 0 0 -1000} {0 0 0 0} {0 0 0 0}}] \
        E [real_matrix {{0 0 0 0} {0 0 0 0} {-140e-15 100e-15 0 0} {100e-15 -140e-15 0 0}}] \
        U_D [zeros 4]
}

# series block with a real pole and a proportional term, shunt block with a
# real pole, a complex pair, a constant and a proportional term
proc pole_model {} {
    set pair {{0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0} {{-2e-3 1e-3} {1e-3 -5e-4} 0.0 0.0} {{1e-3 -5e-4} {-3e-3 2e-3} 0.0 0.0}}
    set pair [lmap row $pair { lmap value $row { expr {[llength $value] == 2 ? $value : [list $value 0.0]} } }]
    set conjugate [lmap row $pair { lmap value $row { list [lindex $value 0] [expr {-[lindex $value 1]}] } }]
    dict create \
        poles [list {-3e10 0.0} {-8e9 0.0} {-2e9 9e9} {-2e9 -9e9}] \
        residues [list \
            [real_matrix {{0 0 -4e12 1e12} {0 0 1e12 -5e12} {0 0 0 0} {0 0 0 0}}] \
            [real_matrix {{0 0 0 0} {0 0 0 0} {-1e7 2e6 0 0} {2e6 -8e6 0 0}}] \
            $pair $conjugate] \
        D [real_matrix {{0 0 -500 -20} {0 0 -20 -600} {-1e-6 2e-7 0 0} {2e-7 -2e-6 0 0}}] \
        E [real_matrix {{0 0 3e-10 -1e-10} {0 0 -1e-10 2e-10} {-140e-15 100e-15 0 0} {100e-15 -140e-15 0 0}}] \
        U_D [zeros 4]
}

# the lossless three-conductor example line, homogeneous dielectric
proc lossless_model {} {
    set v0 299792458.0
    set d 4.67
    set l11 0.9179e-6
    set l12 0.1609e-6
    set determinant [expr {$l11 * $l11 - $l12 * $l12}]
    set c11 [expr {$l11 / $determinant / ($v0 * $v0)}]
    set c12 [expr {-$l12 / $determinant / ($v0 * $v0)}]
    dict create poles {} residues {} D [zeros 4] E [zeros 4] U_D [real_matrix [list \
        [list 0.0 0.0 [expr {-$d * $l11}] [expr {-$d * $l12}]] \
        [list 0.0 0.0 [expr {-$d * $l12}] [expr {-$d * $l11}]] \
        [list [expr {-$d * $c11}] [expr {-$d * $c12}] 0.0 0.0] \
        [list [expr {-$d * $c12}] [expr {-$d * $c11}] 0.0 0.0]]]
}

proc ac_check {tag model sections} {
    set text [melt::macro::subcircuit test_$tag $model $sections {a1 b1 a2 b2}]
    lindex [melt::macro::ac_checks [list [list test_macro_$tag $text test_$tag $model $sections]]] 0
}

# the written subcircuit against the model's own Y

test macro-rc {an RC section realises the model's Y, with C / 4m negative across each conductor} -body {
    set text [melt::macro::subcircuit rc [rc_model] 3 {a1 b1 a2 b2}]
    set across [regexp -inline -line {^Cs1yb0_2 a1 j1_0 (\S+)$} $text]
    set ground [regexp -inline -line {^Cs1yg0 a1 0 (\S+)$} $text]
    set check [ac_check rc [rc_model] 3]
    list [format %.4g [lindex $across 1]] [format %.4g [lindex $ground 1]] [expr {[dict get $check share] < 1e-9}]
} -result {-1.167e-14 6.667e-15 1}

test macro-poles {real and complex poles in both blocks realise the model's Y} -body {
    set check [ac_check poles [pole_model] 2]
    expr {[dict get $check share] < 1e-6}
} -result 1

test macro-delay {the lossless line realises the model's Y with one T element a mode and half section} -body {
    set text [melt::macro::subcircuit lossless [lossless_model] 2 {a1 b1 a2 b2}]
    set delays [lsort -unique [regexp -all -inline -line {TD=\S+} $text]]
    set count [llength [regexp -all -inline -line {^T\S+ } $text]]
    set check [ac_check lossless [lossless_model] 2]
    # 4.67 m at the speed of light over 2m = 4 half sections
    list $count [llength $delays] [format %.6g [string range [lindex $delays 0] 3 end]] \
        [format %.6g [expr {4.67 / 299792458.0 / 4}]] [expr {[dict get $check share] < 1e-9}]
} -result {8 1 3.89436e-09 3.89436e-09 1}

test macro-minbreak {a model with a delay part tells a deck to set minbreak, and one without does not} -body {
    list [regexp -line {^\* a deck that runs this model must set \.options minbreak} \
            [melt::macro::subcircuit lossless [lossless_model] 2 {a1 b1 a2 b2}]] \
        [regexp {minbreak} [melt::macro::subcircuit rc [rc_model] 3 {a1 b1 a2 b2}]]
} -result {1 0}

test macro-wrong-element {a subcircuit with one element 1 % off fails the AC check} -body {
    set text [melt::macro::subcircuit rc [rc_model] 1 {a1 b1 a2 b2}]
    regsub -line {^(Rs1zc0t1 \S+ \S+) 1000$} $text {\1 1010} text
    melt::macro::ac_checks [list [list test_macro_wrong $text rc [rc_model] 1]]
} -returnCodes error -match glob -result {rc: the written subcircuit's Y differs from the model's by * of its largest entry at *}

# refused models

test macro-unstable {a pole in the right half plane fails} -body {
    set model [pole_model]
    dict set model poles [lreplace [dict get $model poles] 0 0 {3e10 0.0}]
    melt::macro::subcircuit bad $model 1 {a1 b1 a2 b2}
} -returnCodes error -result {pole (3e10, 0.0) is not in the left half plane}

test macro-both-blocks {a residue in both off-diagonal blocks fails} -body {
    set model [pole_model]
    set residue [lindex [dict get $model residues] 0]
    lset residue 2 0 {1.0 0.0}
    dict set model residues [lreplace [dict get $model residues] 0 0 $residue]
    melt::macro::subcircuit bad $model 1 {a1 b1 a2 b2}
} -returnCodes error -result {pole (-3e10, 0.0) has residues in both off-diagonal blocks or in neither}

test macro-diagonal {a constant in a diagonal block fails} -body {
    set model [rc_model]
    dict set model D [lreplace [dict get $model D] 0 0 [lindex [real_matrix {{1 0 -1000 0}}] 0]]
    melt::macro::subcircuit bad $model 1 {a1 b1 a2 b2}
} -returnCodes error -result {D has entries in diagonal block 11}

test macro-sections {a section count of zero or no integer fails} -body {
    list [catch {melt::macro::subcircuit bad [rc_model] 0 {a1 b1 a2 b2}} one] $one \
        [catch {melt::macro::subcircuit bad [rc_model] 1.5 {a1 b1 a2 b2}} two] $two
} -result {1 {section count '0' is not a positive integer} 1 {section count '1.5' is not a positive integer}}

test macro-ports {a port list of another length fails} -body {
    melt::macro::subcircuit bad [rc_model] 1 {a1 b1 a2}
} -returnCodes error -result {bad: 3 ports for a model of 2 conductors}

test macro-delay-indefinite {a delay part whose L is not positive definite fails} -body {
    set model [lossless_model]
    set delay [dict get $model U_D]
    lset delay 0 3 [list [expr {-2.0 * [lindex $delay 0 2 0]}] 0.0]
    lset delay 1 2 [list [expr {-2.0 * [lindex $delay 0 2 0]}] 0.0]
    dict set model U_D $delay
    melt::macro::subcircuit bad $model 1 {a1 b1 a2 b2}
} -returnCodes error -match glob -result {the delay part: meltcore::modes: L is not positive definite*}

# the least passive section count

test sections-least {a passive model takes one section, or the first count asked for} -body {
    set frequencies {1e6 1e8 1e10}
    list [dict get [melt::macro::passive_sections [rc_model] $frequencies 1] sections] \
        [dict get [melt::macro::passive_sections [rc_model] $frequencies 3] sections]
} -result {1 3}

test sections-none {a model that no count makes passive gives no count and its best margin} -body {
    # a negative shunt conductance of a tenth of the series conductance
    set model [rc_model]
    dict set model D [lreplace [dict get $model D] 2 3 [lindex [real_matrix {{1e-4 0 0 0}}] 0] [lindex [real_matrix {{0 1e-4 0 0}}] 0]]
    set saved $melt::macro::most_sections
    set melt::macro::most_sections 3
    set result [melt::macro::passive_sections $model {1e6 1e8 1e10} 1]
    set melt::macro::most_sections $saved
    list [dict get $result sections] [expr {[dict get $result least] < -1e-9}] [dict get $result check passive] \
        [expr {[dict get $result best] in {1 2 3}}]
} -result {{} 1 0 1}

test sections-best-order {the count of the greatest lesser margin is reported, in either order} -body {
    set low [dict create sections 1 check [dict create margin -1e-3 block_margin 0.0]]
    set high [dict create sections 2 check [dict create margin -1e-6 block_margin -1e-5]]
    list [dict get [melt::macro::best_tried [list $low $high]] sections] \
        [dict get [melt::macro::best_tried [list $high $low]] sections] \
        [dict get [melt::macro::best_tried [list $high $low]] least]
} -result {2 2 -1e-5}

# the section's Y against equation 30 of the reference

test realised-hand {one Pade section has Y11 = 1/Z + Y/4 and Y13 = -1/Z + Y/4} -body {
    # Z = 1000 ohm, Y = j w 140 fF on the diagonal, at 1 GHz
    set y [lindex [meltcore::realised [rc_model] 1 {1e9}] 0]
    set quarter [expr {2 * acos(-1) * 1e9 * 140e-15 / 4}]
    list [format "%.6g %.6g" {*}[lindex $y 0 0]] [format "%.6g %.6g" 1e-3 $quarter] \
        [format "%.6g %.6g" {*}[lindex $y 0 2]] [format "%.6g %.6g" -1e-3 $quarter]
} -result {{0.001 0.000219911} {0.001 0.000219911} {-0.001 0.000219911} {-0.001 0.000219911}}

test clipped-negative {a negative eigenvalue is set to zero, and the least and largest are given} -body {
    set result [meltcore::clipped [real_matrix {{1 2} {2 1}}]]
    list [lmap row [dict get $result matrix] { lmap value $row { format %.6g [lindex $value 0] } }] \
        [format %.6g [dict get $result least]] [format %.6g [dict get $result largest]]
} -result {{{1.5 1.5} {1.5 1.5}} -1 3}

test clipped-unchanged {a positive semidefinite matrix comes back as it was} -body {
    dict get [meltcore::clipped [real_matrix {{2 -1} {-1 2}}]] matrix
} -result {{{2.0 0.0} {-1.0 0.0}} {{-1.0 0.0} {2.0 0.0}}}

test clipped-symmetric {a clipped matrix comes back exactly symmetric} -body {
    set matrix {
        {-0.6709936161856138 -1.105106812485078 0.35098317281854485 -0.12545768829316717}
        {-1.105106812485078 1.749046794953312 -0.76801299898327 0.30143045182406447}
        {0.35098317281854485 -0.76801299898327 -0.9060366204502233 -0.49284015339465814}
        {-0.12545768829316717 0.30143045182406447 -0.49284015339465814 1.6358790693971699}}
    set clipped [dict get [meltcore::clipped [real_matrix $matrix]] matrix]
    set unequal 0
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            if {[lindex $clipped $row $column] ne [lindex $clipped $column $row]} {
                incr unequal
            }
        }
    }
    set unequal
} -result 0

test clipped-asymmetric {a matrix that is not symmetric fails} -body {
    meltcore::clipped [real_matrix {{1 2} {2.5 1}}]
} -returnCodes error -result {meltcore::clipped: the matrix is not symmetric}

test clipped-complex {a matrix with an imaginary part fails} -body {
    meltcore::clipped {{{1.0 0.0} {0.0 1.0}} {{0.0 1.0} {1.0 0.0}}}
} -returnCodes error -result {meltcore::clipped: the matrix is not real}

# the worst frequency

test macro-worst-order {the worst of unequal differences is found in either order} -body {
    set small {{{1.0 0.0}}}
    set near {{{1.001 0.0}}}
    set far {{{1.01 0.0}}}
    set one [melt::macro::worst_share {1e6 1e7} [list $near $far] [list $small $small]]
    set two [melt::macro::worst_share {1e6 1e7} [list $far $near] [list $small $small]]
    list [format %.3g [dict get $one share]] [dict get $one frequency] [format %.3g [dict get $two share]] [dict get $two frequency]
} -result {0.01 1e7 0.01 1e6}

test macro-worst-zero {a model Y of zero fails} -body {
    melt::macro::worst_share {1e6} [list {{{1.0 0.0}}}] [list {{{0.0 0.0}}}]
} -returnCodes error -result {the model's Y at 1e6 Hz is zero}

test macro-worst-lengths {lists of unequal length fail} -body {
    melt::macro::worst_share {1e6 1e7} [list {{{1.0 0.0}}}] [list {{{1.0 0.0}}} {{{1.0 0.0}}}]
} -returnCodes error -result {2 frequencies for 1 and 2 matrices}

# modes of a lossless section

test modes-hand {an inhomogeneous pair splits into even and odd modes of their own delays} -body {
    # even mode: L = l + m, C = c - k; odd mode: L = l - m, C = c + k, with
    # C = [[c, -k], [-k, c]] and unit-length modal vectors
    set l 4e-7
    set m 1e-7
    set c 1e-10
    set k 3e-11
    set modes [meltcore::modes [real_matrix [list [list $l $m] [list $m $l]]] [real_matrix [list [list $c -$k] [list -$k $c]]]]
    set found {}
    foreach delay [dict get $modes delays] impedance [dict get $modes impedances] {
        lappend found [format "%.6g %.5g" $delay $impedance]
    }
    set hand [list \
        [format "%.6g %.5g" [expr {sqrt(($l + $m) * ($c - $k))}] [expr {sqrt(($l + $m) / ($c - $k))}]] \
        [format "%.6g %.5g" [expr {sqrt(($l - $m) * ($c + $k))}] [expr {sqrt(($l - $m) / ($c + $k))}]]]
    list [lsort $found] [lsort $hand]
} -result {{{5.91608e-09 84.515} {6.245e-09 48.038}} {{5.91608e-09 84.515} {6.245e-09 48.038}}}

test modes-not-symmetric {an L that is not symmetric fails} -body {
    meltcore::modes [real_matrix {{4e-7 1e-7} {2e-7 4e-7}}] [real_matrix {{1e-10 -3e-11} {-3e-11 1e-10}}]
} -returnCodes error -result {meltcore::modes: L is not symmetric}

test modes-sizes {an L and a C of different sizes fail} -body {
    meltcore::modes [real_matrix {{4e-7}}] [real_matrix {{1e-10 -3e-11} {-3e-11 1e-10}}]
} -returnCodes error -result {meltcore::modes: L has size 1 and C 2}

test modes-garbled {an entry that is no number fails} -body {
    meltcore::modes {{{4e-7 0.0} {x 0.0}} {{1e-7 0.0} {4e-7 0.0}}} [real_matrix {{1e-10 -3e-11} {-3e-11 1e-10}}]
} -returnCodes error -match glob -result {meltcore::modes: L row 1 column 2 (real part) is not a number*}


# tabulated data from a file

test touchstone-peer {the lossless peer's sweep through melt macro --touchstone gives both modes the time of flight 15.58 ns within 0.1 %} -body {
    set folder [temporary touchstone_peer]
    set result [melt::macro::touchstone [melt::sweep::peer_touchstone_path] $folder]
    list [lmap delay [dict get $result delays] { expr {abs($delay / 15.58e-9 - 1) < 1e-3} }] \
        [dict get $result conductors] [file exists [file join $folder modal_peer_macro.spice]] [dict get $result undelayed]
} -result {{1 1} 2 1 {}}

test touchstone-lossy {the lossy line's sweep through melt macro --touchstone gives each mode's hand delay within 0.1 %} -body {
    set result [melt::macro::touchstone [melt::lossy::touchstone_path] [temporary touchstone_lossy]]
    set hand [melt::lossy::hand_delays [melt::lossy::read_line [melt::lossy::case_path]]]
    puts "touchstone lossy line: delays [dict get $result delays] s against $hand s by hand, [dict get $result sections] sections"
    lmap delay [dict get $result delays] expected $hand { expr {abs($delay / $expected - 1) < 1e-3} }
} -result {1 1}

test touchstone-odd-ports {three ports are no whole conductors} -body {
    set path [file join [temporary touchstone_odd] three.y3p]
    melt::write_text $path "# HZ Y RI R 1\n1e6 [lrepeat 18 0.5]\n"
    melt::macro::touchstone $path [temporary touchstone_odd_out]
} -returnCodes error -match glob -result {*three.y3p: 3 ports are not the near and far ends of whole conductors}

test touchstone-short {a frequency short of its last number fails before anything is fitted} -body {
    melt::macro::touchstone [file join $cases fit_short_row.y4p] [temporary touchstone_short]
} -returnCodes error -match glob -result {*do not make whole frequencies of 4 ports*}

test touchstone-two-port-data {two-port data in a file named for four ports fails} -body {
    melt::macro::touchstone [file join $cases fit_two_port.y4p] [temporary touchstone_two]
} -returnCodes error -match glob -result {*do not make whole frequencies of 4 ports*}

test touchstone-no-option {a file without its option line fails} -body {
    melt::macro::touchstone [file join $cases fit_no_option.y4p] [temporary touchstone_option]
} -returnCodes error -match glob -result {*data before the option line}

test touchstone-usage {the option without a file is refused} -body {
    melt::main {macro --touchstone}
} -returnCodes error -result {usage: melt macro --touchstone FILE.yNp}

finish
