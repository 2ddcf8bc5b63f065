namespace eval melt::table {}

proc melt::table::geometric {low high count} {
    if {$count < 2 || $low <= 0 || $high <= $low} {
        error "geometric grid needs 0 < low < high and two points or more (got $low $high $count)"
    }
    set ratio [expr {pow(double($high) / $low, 1.0 / ($count - 1))}]
    set points {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lappend points [expr {$low * pow($ratio, $i)}]
    }
    lappend points [expr {double($high)}]
    return $points
}

# midpoints in the log coordinate in which the grid starts out even
proc melt::table::midpoint {a b} {
    if {$a <= 0 || $b <= 0} {
        error "a geometric midpoint needs positive ends ($a, $b)"
    }
    return [expr {sqrt(double($a) * $b)}]
}

proc melt::table::midpoints {axis} {
    set mids {}
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        lappend mids [midpoint $a $b]
    }
    return $mids
}

# interval of x, the end intervals extended outward
proc melt::table::locate {axis x} {
    set count [llength $axis]
    if {$count < 2} {
        error "an axis needs two points or more"
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$x < [lindex $axis $i+1]} {
            return $i
        }
    }
    return [expr {$count - 2}]
}

proc melt::table::check_axis {axis} {
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        if {![string is double -strict $a] || ![string is double -strict $b] || $b <= $a} {
            error "axis is not strictly increasing: $axis"
        }
    }
}

# values holds one row for each point of axis1
proc melt::table::bilinear {axis1 axis2 values x1 x2} {
    check_axis $axis1
    check_axis $axis2
    if {[llength $values] != [llength $axis1]} {
        error "table has [llength $values] rows for [llength $axis1] points"
    }
    foreach row $values {
        if {[llength $row] != [llength $axis2]} {
            error "table row has [llength $row] values for [llength $axis2] points"
        }
    }
    set i [locate $axis1 $x1]
    set j [locate $axis2 $x2]
    set a0 [lindex $axis1 $i]
    set a1 [lindex $axis1 $i+1]
    set b0 [lindex $axis2 $j]
    set b1 [lindex $axis2 $j+1]
    set u [expr {($x1 - $a0) / double($a1 - $a0)}]
    set v [expr {($x2 - $b0) / double($b1 - $b0)}]
    set v00 [lindex $values $i $j]
    set v01 [lindex $values $i $j+1]
    set v10 [lindex $values $i+1 $j]
    set v11 [lindex $values $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01
                  + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

# error as a share of the allowed error, so 1.0 is just at the bound
proc melt::table::error_ratio {interpolated simulated relative absolute} {
    set allowed [expr {max($relative * abs($simulated), $absolute)}]
    return [expr {abs($interpolated - $simulated) / $allowed}]
}

# the first of the largest, so equal errors pick the lower interval
proc melt::table::worst {errors} {
    if {[llength $errors] == 0} {
        error "no errors to choose from"
    }
    set best 0
    set index 0
    foreach e $errors {
        if {![string is double -strict $e]} {
            error "error value is not a number: $e"
        }
        if {$e > [lindex $errors $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# axis after one refinement step: every interval whose error is over the
# bound gains its midpoint, the worst first, while the axis is below the cap;
# a whole round of them at once keeps the ngspice sessions few, because each
# session spends seconds loading the device models
proc melt::table::refine {axis errors cap} {
    if {[llength $errors] != [llength $axis] - 1} {
        error "[llength $errors] interval errors for an axis of [llength $axis] points"
    }
    worst $errors
    set refined $axis
    foreach i [lsort -real -decreasing -indices $errors] {
        if {[lindex $errors $i] <= 1.0 || [llength $refined] >= $cap} {
            break
        }
        lappend refined [midpoint [lindex $axis $i] [lindex $axis $i+1]]
    }
    return [lsort -real $refined]
}
