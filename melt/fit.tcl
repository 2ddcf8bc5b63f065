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
