namespace eval melt::fit {
    variable loaded 0
}

proc melt::fit::core {} {
    variable loaded
    if {$loaded} {
        return
    }
    set library [file join $::melt::root build meltcore.so]
    if {![file exists $library]} {
        error "$library is missing; build it with `make meltcore`"
    }
    load $library Meltcore
    set loaded 1
}

# Y of the ports (near ends, then far ends) to the chain matrix H
proc melt::fit::chain {y} {
    core
    return [meltcore::chain $y]
}

proc melt::fit::admittance {h} {
    core
    return [meltcore::admittance $h]
}

# continued logarithm U of the chain matrices over an ascending sweep
proc melt::fit::logm {frequencies matrices} {
    core
    return [meltcore::logm $frequencies $matrices]
}

# chain form and logarithm of a whole sweep of Y matrices
proc melt::fit::sweep {frequencies admittances} {
    core
    if {[llength $frequencies] != [llength $admittances]} {
        error "[llength $frequencies] frequencies for [llength $admittances] Y matrices"
    }
    set matrices {}
    foreach f $frequencies y $admittances {
        if {[catch {meltcore::chain $y} h]} {
            error "at $f Hz: $h"
        }
        lappend matrices $h
    }
    return [meltcore::logm $frequencies $matrices]
}

namespace eval melt::fit {
    # the top decade of the trusted band is where a delay is looked for
    variable delay_spread 0.05
    variable least_delay 1e-12

    # the eigenvalues of H at one frequency may span this ratio at most; past
    # it the smallest are lost in the rounding of Y and the band ends
    variable most_spread 1e10

    # a ladder of sections of length D stands for the line where |gamma D| is
    # at most this; its U / d is then within about 0.6 % of the line's
    variable most_section 0.25

    # U(s) / d of the lengths of one layer must agree within this share of the
    # largest entry
    variable length_bound 0.01
}

proc melt::fit::cabs {value} {
    return [expr {hypot([lindex $value 0], [lindex $value 1])}]
}

# largest entry of a matrix, by magnitude
proc melt::fit::largest {matrix} {
    set most 0.0
    foreach row $matrix {
        foreach value $row {
            set most [expr {max($most, [cabs $value])}]
        }
    }
    return $most
}

proc melt::fit::scaled {matrix factor} {
    set result {}
    foreach row $matrix {
        set values {}
        foreach value $row {
            lappend values [list [expr {[lindex $value 0] * $factor}] [expr {[lindex $value 1] * $factor}]]
        }
        lappend result $values
    }
    return $result
}

# largest entry of the difference of two matrices
proc melt::fit::difference {first second} {
    set most 0.0
    foreach row_a $first row_b $second {
        foreach a $row_a b $row_b {
            set most [expr {max($most, hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1]))}]
        }
    }
    return $most
}

# chain matrices of a sweep, cut where the eigenvalues of H spread past the
# bound; the band must hold at least a decade
proc melt::fit::trusted {data} {
    variable most_spread
    melt::fit::core
    set frequencies {}
    set chains {}
    set top {}
    foreach frequency [dict get $data frequencies] matrix [dict get $data matrices] {
        if {[catch {meltcore::chain $matrix} chain]} {
            error "at $frequency Hz: $chain"
        }
        set logs [lindex [dict get [meltcore::logm [list $frequency] [list $chain]] phases] 0]
        set reals [lmap value $logs {lindex $value 0}]
        set spread [expr {[tcl::mathfunc::max {*}$reals] - [tcl::mathfunc::min {*}$reals]}]
        if {$spread > log($most_spread)} {
            set top $frequency
            break
        }
        lappend frequencies $frequency
        lappend chains $chain
    }
    if {[llength $frequencies] < 2 || [lindex $frequencies end] < 10.0 * [lindex $frequencies 0]} {
        error "the trusted band ends at $top Hz, less than a decade above [lindex $frequencies 0] Hz"
    }
    return [dict create frequencies $frequencies chains $chains cut $top]
}

# time of flight from the continued eigenvalue logarithms: only where the
# phase of every eigenvalue over frequency is constant over the top decade
proc melt::fit::delay {frequencies phases} {
    variable delay_spread
    variable least_delay
    set top [lindex $frequencies end]
    set delays {}
    set count [llength [lindex $phases 0]]
    for {set k 0} {$k < $count} {incr k} {
        set ratios {}
        foreach frequency $frequencies logs $phases {
            if {$frequency >= $top / 10.0} {
                lappend ratios [expr {[lindex $logs $k 1] / (2.0 * acos(-1) * $frequency)}]
            }
        }
        set low [tcl::mathfunc::min {*}$ratios]
        set high [tcl::mathfunc::max {*}$ratios]
        if {$low * $high <= 0 || ($high - $low) > $delay_spread * max(abs($low), abs($high))} {
            return [dict create tau 0.0 reason "eigenvalue $k: phase over frequency from $low to $high s"]
        }
        set mean [expr {abs($low + $high) / 2.0}]
        if {$mean <= $least_delay} {
            return [dict create tau 0.0 reason "eigenvalue $k: $mean s, not above $least_delay s"]
        }
        lappend delays $mean
    }
    set tau [expr {[tcl::mathfunc::max {*}$delays]}]
    foreach value $delays {
        if {abs($value - $tau) > $delay_spread * $tau} {
            return [dict create tau 0.0 reason "eigenvalues of unequal delays [join $delays {, }] s"]
        }
    }
    return [dict create tau [expr {[::tcl::mathop::+ {*}$delays] / [llength $delays]}] reason ""]
}

# the tabulated line: trusted band, U with its branch integers, and the delay
proc melt::fit::analyse {data} {
    melt::fit::core
    set band [trusted $data]
    set frequencies [dict get $band frequencies]
    set result [meltcore::logm $frequencies [dict get $band chains]]
    set delay [delay $frequencies [dict get $result phases]]
    return [dict merge $result $delay [dict create frequencies $frequencies cut [dict get $band cut]]]
}

# largest eigenvalue of U / d (|gamma|) at each frequency
proc melt::fit::gamma {analysis length} {
    set values {}
    foreach logs [dict get $analysis phases] {
        set most 0.0
        foreach value $logs {
            set most [expr {max($most, [cabs $value])}]
        }
        lappend values [expr {$most / $length}]
    }
    return $values
}

# highest frequency where every section of a net is short against the line
proc melt::fit::section_top {analysis length section} {
    variable most_section
    set top {}
    foreach frequency [dict get $analysis frequencies] value [gamma $analysis $length] {
        if {$value * $section > $most_section} {
            break
        }
        set top $frequency
    }
    if {$top eq ""} {
        error "the sections of $section m are long against the line even at the lowest frequency"
    }
    return $top
}

# worst disagreement of U(s) / d between any two lengths of one layer, as a
# share of the largest entry, over the band that both lengths stand for
proc melt::fit::length_agreement {nets} {
    set worst [dict create share 0.0]
    set count [llength $nets]
    if {$count < 2} {
        error "U(s) / d is compared between lengths, and [join [lmap net $nets {dict get $net name}] {, }] is not two"
    }
    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set first [lindex $nets $a]
            set second [lindex $nets $b]
            set top [expr {min([dict get $first top], [dict get $second top])}]
            set lookup {}
            foreach frequency [dict get $first analysis frequencies] matrix [dict get $first analysis U] {
                dict set lookup $frequency $matrix
            }
            set compared 0
            foreach frequency [dict get $second analysis frequencies] matrix [dict get $second analysis U] {
                if {$frequency > $top} {
                    break
                }
                if {![dict exists $lookup $frequency]} {
                    error "[dict get $first name] and [dict get $second name] were swept on different grids"
                }
                set one [scaled [dict get $lookup $frequency] [expr {1.0 / [dict get $first length]}]]
                set other [scaled $matrix [expr {1.0 / [dict get $second length]}]]
                set share [expr {[difference $one $other] / max([largest $one], [largest $other])}]
                incr compared
                if {$share > [dict get $worst share]} {
                    set worst [dict create share $share frequency $frequency \
                        pair [list [dict get $first name] [dict get $second name]]]
                }
            }
            if {$compared == 0} {
                error "[dict get $first name] and [dict get $second name] share no frequency in their bands"
            }
        }
    }
    return $worst
}

proc melt::fit::net_analysis {name} {
    set net [melt::nets::entry $name]
    set data [melt::sweep::read_touchstone [melt::sweep::touchstone_path $name]]
    set analysis [analyse $data]
    set length [expr {[dict get $net length] * 1e-6}]
    set taps [melt::nets::taps [dict get $net length]]
    set section [expr {([lindex $taps 1] - [lindex $taps 0]) * 1e-6}]
    return [dict create name $name layer [dict get $net layer] length $length section $section \
        analysis $analysis top [section_top $analysis $length $section]]
}

# every kept net, by layer
proc melt::fit::layer_analyses {} {
    set layers {}
    foreach name [melt::nets::kept] {
        set result [net_analysis $name]
        dict lappend layers [dict get $result layer] $result
    }
    return $layers
}

proc melt::fit::peer_analysis {} {
    return [analyse [melt::sweep::read_touchstone [melt::sweep::peer_touchstone_path]]]
}

# the fit bench: one figure a layer
proc melt::fit::fit_bench {} {
    dict for {layer analyses} [layer_analyses] {
        set worst [length_agreement $analyses]
        puts [format "per_unit_length_disagreement_pct_%s = %.4f" $layer [expr {[dict get $worst share] * 100}]]
    }
}

# the lossless bench
proc melt::fit::lossless_bench {} {
    set analysis [peer_analysis]
    puts [format "time_of_flight_ns = %.5f" [expr {[dict get $analysis tau] * 1e9}]]
}

# per-unit-length R and the capacitance matrix of a net at its lowest
# frequency, from U = -d [[0, R], [sC, 0]]
proc melt::fit::per_unit_length {result} {
    set analysis [dict get $result analysis]
    set u [lindex [dict get $analysis U] 0]
    set frequency [lindex [dict get $analysis frequencies] 0]
    set length [dict get $result length]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set resistance [expr {-[lindex $u 0 2 0] / $length}]
    set self [expr {-[lindex $u 2 0 1] / ($omega * $length)}]
    set mutual [expr {-[lindex $u 2 1 1] / ($omega * $length)}]
    return [dict create frequency $frequency resistance $resistance \
        ground [expr {$self + $mutual}] coupling [expr {-$mutual}]]
}

namespace eval melt::fit {
    # the remainder fit: the lowest order within the bound, relocations counted
    variable most_poles 12
    variable fit_bound 0.005
    variable relocations 20

    # passivity: the least eigenvalue of the Hermitian part of Y over the
    # largest singular value of Y may not lie below minus this
    variable passive_bound 1e-9

    # the check sweep: this many times the data's greatest density, from a
    # tenth of the lowest to ten times the highest data frequency
    variable check_density 10
    variable check_width 10
}

proc melt::fit::vectfit {frequencies matrices order {references {}}} {
    variable relocations
    core
    if {[llength $references] == 0} {
        return [meltcore::vectfit $frequencies $matrices $order $relocations]
    }
    return [meltcore::vectfit $frequencies $matrices $order $relocations $references]
}

# U_D: the slope of U between the last two frequencies, real part only,
# because e^(s U_D) has to be realised by delay lines
proc melt::fit::delay_part {analysis} {
    set frequencies [dict get $analysis frequencies]
    set matrices [dict get $analysis U]
    set size [llength [lindex $matrices 0]]
    if {[dict get $analysis tau] == 0} {
        return [lrepeat $size [lrepeat $size {0.0 0.0}]]
    }
    if {[llength $frequencies] < 2} {
        error "a delay slope needs two frequencies, not [llength $frequencies]"
    }
    set step [expr {2.0 * acos(-1) * ([lindex $frequencies end] - [lindex $frequencies end-1])}]
    set slope {}
    foreach last [lindex $matrices end] before [lindex $matrices end-1] {
        lappend slope [lmap a $last b $before {
            list [expr {([lindex $a 1] - [lindex $b 1]) / $step}] 0.0
        }]
    }
    return $slope
}

proc melt::fit::complex_matrix {matrix} {
    if {[catch {llength $matrix} rows] || $rows == 0} {
        return 0
    }
    foreach row $matrix {
        if {[catch {llength $row} columns] || $columns != $rows} {
            return 0
        }
        foreach value $row {
            if {[catch {llength $value} parts] || $parts != 2
                || ![string is double -strict [lindex $value 0]] || ![string is double -strict [lindex $value 1]]} {
                return 0
            }
        }
    }
    return 1
}

# U(s) - s U_D at each frequency
proc melt::fit::remainder {frequencies matrices delay} {
    set result {}
    foreach frequency $frequencies matrix $matrices {
        set omega [expr {2.0 * acos(-1) * $frequency}]
        set rows {}
        foreach row $matrix delay_row $delay {
            lappend rows [lmap value $row slope $delay_row {
                list [expr {[lindex $value 0] + $omega * [lindex $slope 1]}] \
                    [expr {[lindex $value 1] - $omega * [lindex $slope 0]}]
            }]
        }
        lappend result $rows
    }
    return $result
}

# vector fit of U_F = U - s U_D over the trusted band; the error at each
# frequency is taken over the largest entry of U there, not of U_F, because
# U_F of a lossless line is rounding noise
proc melt::fit::fit_remainder {analysis {name "the data"}} {
    variable most_poles
    variable fit_bound
    variable relocations
    foreach key {frequencies U tau} {
        if {![dict exists $analysis $key]} {
            error "$name: the analysis has no $key"
        }
    }
    set frequencies [dict get $analysis frequencies]
    set matrices [dict get $analysis U]
    if {[llength $frequencies] != [llength $matrices]} {
        error "$name: [llength $frequencies] frequencies for [llength $matrices] matrices of U"
    }
    if {![string is double -strict [dict get $analysis tau]]} {
        error "$name: the delay '[dict get $analysis tau]' is not a number"
    }
    foreach frequency $frequencies matrix $matrices {
        if {![complex_matrix $matrix]} {
            error "$name: U at $frequency Hz is not a matrix of complex numbers {re im}"
        }
    }
    set delay [delay_part $analysis]
    set fitted [remainder $frequencies $matrices $delay]
    set references [lmap matrix $matrices { largest $matrix }]

    set tried {}
    set best {}
    set unconverged {}
    for {set order 0} {$order <= $most_poles} {incr order} {
        if {[catch {vectfit $frequencies $fitted $order $references} fit]} {
            error "$name: $fit"
        }
        set worst [tcl::mathfunc::max {*}[dict get $fit errors]]
        set converged [dict get $fit converged]
        lappend tried [dict create order $order error $worst converged $converged \
            iterations [dict get $fit iterations]]
        if {!$converged} {
            lappend unconverged $order
            continue
        }
        if {$worst < $fit_bound} {
            return [dict merge $fit [dict create order $order error $worst U_D $delay tried $tried]]
        }
        if {$best eq "" || $worst < [dict get $best error]} {
            set best [dict create order $order error $worst]
        }
    }
    if {$best eq ""} {
        set message [format "%s: no fit of 0 to %d poles converged" $name $most_poles]
    } else {
        set message [format "%s: no fit of 0 to %d poles is within %.2f %% of U; the best converged fit reached %.3g %% at %d poles" \
            $name $most_poles [expr {$fit_bound * 100}] [expr {[dict get $best error] * 100}] [dict get $best order]]
    }
    if {[llength $unconverged] > 0} {
        append message ", and the fits of [join $unconverged {, }] poles did not converge within $relocations relocations"
    }
    error $message
}

# the check sweep, geometric, with ten times the greatest density of the data
proc melt::fit::check_frequencies {frequencies} {
    variable check_density
    variable check_width
    if {[llength $frequencies] < 2} {
        error "a passivity sweep needs at least two data frequencies, not [llength $frequencies]"
    }
    set densest 0.0
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] {
        if {!($low > 0 && $high > $low)} {
            error "data frequencies are not positive and ascending: $high Hz follows $low Hz"
        }
        set densest [expr {max($densest, 1.0 / log10(double($high) / $low))}]
    }
    set start [expr {double([lindex $frequencies 0]) / $check_width}]
    set stop [expr {[lindex $frequencies end] * $check_width}]
    set steps [expr {int(ceil(log10($stop / $start) * $densest * $check_density))}]
    set sweep {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend sweep [expr {$start * ($stop / $start) ** (double($k) / $steps)}]
    }
    return $sweep
}

# passivity of the cascade of m sections over the check sweep
proc melt::fit::passivity {model m frequencies} {
    variable passive_bound
    core
    set sweep [check_frequencies $frequencies]
    set result [meltcore::passivity $model $m $sweep]
    set margin [dict get $result margin]
    return [dict create margin $margin frequency [dict get $result frequency] \
        passive [expr {$margin >= -$passive_bound}] points [llength $sweep] \
        low [lindex $sweep 0] high [lindex $sweep end]]
}
