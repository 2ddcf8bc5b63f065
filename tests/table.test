source [file join [file dirname [file normalize [info script]]] setup.tcl]

# every corner differs, and the surface is not bilinear
set slews {1.0 2.0 4.0}
set loads {10.0 20.0 50.0}
proc surface {s c} { return [expr {3.0 * $s + 0.5 * $c + 0.1 * $s * $c + 0.01 * $c * $c}] }
set values {}
foreach s $slews {
    set row {}
    foreach c $loads { lappend row [surface $s $c] }
    lappend values $row
}

test bilinear-grid {a grid point returns its own value} -body {
    melt::table::bilinear $slews $loads $values 2.0 20.0
} -result [surface 2.0 20.0]

test bilinear-off-both {off the grid in both axes, first interval} -body {
    set v [melt::table::bilinear $slews $loads $values 1.5 13.0]
    format %.6f $v
} -result [format %.6f [expr {0.5*0.7*[surface 1 10] + 0.5*0.3*[surface 1 20] + 0.5*0.7*[surface 2 10] + 0.5*0.3*[surface 2 20]}]]

test bilinear-last-interval {in the last interval of both axes} -body {
    set v [melt::table::bilinear $slews $loads $values 3.0 41.0]
    set u 0.5
    set w [expr {21.0 / 30.0}]
    set expected [expr {(1-$u)*(1-$w)*[surface 2 20] + (1-$u)*$w*[surface 2 50] + $u*(1-$w)*[surface 4 20] + $u*$w*[surface 4 50]}]
    expr {abs($v - $expected) < 1e-9}
} -result 1

test bilinear-axes-not-swapped {the first axis indexes rows} -body {
    set a [melt::table::bilinear $slews $loads $values 4.0 10.0]
    set b [melt::table::bilinear $slews $loads $values 1.0 50.0]
    list [expr {$a == [surface 4 10]}] [expr {$b == [surface 1 50]}]
} -result {1 1}

test bilinear-garbled-axis {an axis out of order fails} -body {
    melt::table::bilinear {1.0 4.0 2.0} $loads $values 1.5 13.0
} -returnCodes error -match glob -result {axis is not strictly increasing*}

test bilinear-short-row {a row too short fails} -body {
    melt::table::bilinear $slews $loads [lreplace $values 1 1 {1 2}] 1.5 13.0
} -returnCodes error -match glob -result {table row has 2 values for 3 points}

test geometric-ends {seven geometric points keep both ends} -body {
    set grid [melt::table::geometric 10e-12 1.5e-9 7]
    list [llength $grid] [lindex $grid 0] [lindex $grid end] [format %.4f [expr {[lindex $grid 1] / [lindex $grid 0]}]]
} -result [list 7 1e-11 1.5e-9 [format %.4f [expr {pow(150.0, 1.0/6)}]]]

test midpoint-geometric {the midpoint of an interval is its geometric mean} -body {
    melt::table::midpoints {1.0 4.0 16.0}
} -result {2.0 8.0}

test error-ratio-relative {2.5 % of 100 ps is the bound} -body {
    list [expr {[melt::table::error_ratio 102.6e-12 100e-12 0.025 1e-12] > 1.0}] \
         [expr {[melt::table::error_ratio 102.4e-12 100e-12 0.025 1e-12] > 1.0}]
} -result {1 0}

test error-ratio-absolute {1 ps is the bound below 40 ps} -body {
    list [expr {[melt::table::error_ratio 11.01e-12 10e-12 0.025 1e-12] > 1.0}] \
         [expr {[melt::table::error_ratio 10.99e-12 10e-12 0.025 1e-12] > 1.0}]
} -result {1 0}

test refine-all-over {every interval over the bound gains its midpoint} -body {
    melt::table::refine {1.0 4.0 16.0 64.0} {1.2 3.0 0.5} 12
} -result {1.0 2.0 4.0 8.0 16.0 64.0}

test refine-worst-first {at the cap the interval with the largest error gains the point} -body {
    melt::table::refine {1.0 4.0 16.0 64.0} {1.2 3.0 2.0} 5
} -result {1.0 4.0 8.0 16.0 64.0}

test refine-worst-other-order {unequal errors in the other order} -body {
    melt::table::refine {1.0 4.0 16.0 64.0} {3.0 1.2 2.0} 5
} -result {1.0 2.0 4.0 16.0 64.0}

test refine-worst-two {one point short of the cap the two worst gain points} -body {
    list [melt::table::refine {1.0 4.0 16.0 64.0} {3.0 1.2 2.0} 6] \
         [melt::table::refine {1.0 4.0 16.0 64.0} {2.0 1.2 3.0} 6]
} -result {{1.0 2.0 4.0 16.0 32.0 64.0} {1.0 2.0 4.0 16.0 32.0 64.0}}

test refine-equal {equal errors at the cap pick the lower interval} -body {
    melt::table::refine {1.0 4.0 16.0} {2.0 2.0} 4
} -result {1.0 2.0 4.0 16.0}

test refine-just-past {an error just past the bound refines} -body {
    melt::table::refine {1.0 4.0} {1.0001} 12
} -result {1.0 2.0 4.0}

test refine-just-under {an error just under the bound does not} -body {
    melt::table::refine {1.0 4.0} {0.9999} 12
} -result {1.0 4.0}

test refine-cap {an axis at twelve points gains no more} -body {
    set axis [melt::table::geometric 1.0 2048.0 12]
    set errors [lrepeat 11 5.0]
    expr {[melt::table::refine $axis $errors 12] eq $axis}
} -result 1

test refine-below-cap {an axis at eleven points gains its twelfth} -body {
    set axis [melt::table::geometric 1.0 1024.0 11]
    llength [melt::table::refine $axis [lrepeat 10 5.0] 12]
} -result 12

test refine-garbled {a missing interval error fails} -body {
    melt::table::refine {1.0 4.0 16.0} {2.0} 12
} -returnCodes error -result {1 interval errors for an axis of 3 points}

test refine-not-a-number {a garbled interval error fails} -body {
    melt::table::refine {1.0 4.0 16.0} {2.0 x} 12
} -returnCodes error -match glob -result {error value is not a number*}

test worst-not-a-number {a garbled error value fails} -body {
    melt::table::worst {1.0 nan?}
} -returnCodes error -match glob -result {error value is not a number*}

finish
