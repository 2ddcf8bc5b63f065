namespace eval melt::reduce {
    # far-end m1 and m2 of the ladder against the line's, and totals of the
    # ladder against the extracted net
    variable moment_bound 0.01
    variable total_bound 0.01
    variable most_sections 64

    # the neighbour's per-unit-length figures against the victim's
    variable symmetry_bound 0.001

    # the line's moments come from two fine ladders, whose error falls as
    # 1 / N^2, extrapolated to an infinite count
    variable fine_sections {512 1024}
}

proc melt::reduce::spef_path {name} {
    return [file join [melt::nets::folder $name] ${name}_reduced.spef]
}

# the per-unit-length figures of one wire (0 the victim, 1 the neighbour)
# from the fitted R and capacitance matrix
proc melt::reduce::wire_figures {fitted wire} {
    set other [expr {1 - $wire}]
    set self [lindex [dict get $fitted capacitance] $wire $wire]
    set mutual [lindex [dict get $fitted capacitance] $wire $other]
    return [dict create resistance [lindex [dict get $fitted resistance] $wire $wire] \
        ground [expr {$self + $mutual}] coupling [expr {-$mutual}]]
}

# victim and neighbour must agree, figure by figure
proc melt::reduce::symmetric {name victim neighbour} {
    variable symmetry_bound
    foreach figure {resistance ground coupling} {
        set one [dict get $victim $figure]
        set other [dict get $neighbour $figure]
        set scale [expr {max(abs($one), abs($other))}]
        if {$scale == 0 || abs($one - $other) > $symmetry_bound * $scale} {
            error [format "net %s: per-unit-length %s of the victim (%.6g) and of the neighbour (%.6g) differ by more than %g %%" \
                $name $figure $one $other [expr {$symmetry_bound * 100}]]
        }
    }
    return $victim
}

# the line from the vector fit of the net's remainder
proc melt::reduce::line_model {name} {
    set result [melt::fit::net_analysis $name]
    set fit [melt::fit::fit_remainder [dict get $result analysis] $name [dict get $result fit_top]]
    set fitted [melt::fit::fitted_per_unit_length $fit [dict get $result length]]
    if {[llength [dict get $fitted resistance]] != 2} {
        error "net $name: the fit is of [llength [dict get $fitted resistance]] wires, not victim and neighbour"
    }
    return [symmetric $name [wire_figures $fitted 0] [wire_figures $fitted 1]]
}

# pi ladder of equal sections over the net, in the form of read_netlist
proc melt::reduce::ladder {net model sections} {
    set name [dict get $net name]
    foreach figure {resistance ground} {
        if {!([dict get $model $figure] > 0)} {
            error "net $name: per-unit-length $figure [dict get $model $figure] is not positive"
        }
    }
    if {!([dict get $model coupling] >= 0)} {
        error "net $name: per-unit-length coupling [dict get $model coupling] is negative"
    }
    if {![string is integer -strict $sections] || $sections < 1} {
        error "net $name: '$sections' is not a section count"
    }
    set length_um [expr {double([dict get $net length])}]
    set section_m [expr {$length_um * 1e-6 / $sections}]
    set ohm [expr {[dict get $model resistance] * $section_m}]
    set ground_f [expr {[dict get $model ground] * $section_m}]
    set coupling_f [expr {[dict get $model coupling] * $section_m}]

    set segments {}
    foreach wire {v n} width [list [dict get $net width] [dict get $net neighbour_width]] {
        for {set index 1} {$index <= $sections} {incr index} {
            lappend segments [dict create name R$wire$index from $wire[expr {$index - 1}] to $wire$index \
                ohm $ohm layer [dict get $net layer] l_um [expr {$length_um / $sections}] w_um $width]
        }
    }

    set ground {}
    set coupling {}
    for {set index 0} {$index <= $sections} {incr index} {
        set share [expr {$index == 0 || $index == $sections ? 0.5 : 1.0}]
        dict set ground v$index [expr {$ground_f * $share}]
        dict set ground n$index [expr {$ground_f * $share}]
        if {$coupling_f > 0} {
            lappend coupling [list v$index n$index [expr {$coupling_f * $share}]]
        }
    }
    return [dict create name $name layer [dict get $net layer] ports [list v0 v$sections n0 n$sections] \
        taps [expr {$sections + 1}] segments $segments ground $ground coupling $coupling]
}

# moments x_1 .. x_count of every node of an RC network, with G x_0 = b and
# G x_k = -C x_(k-1). The fixed nodes are tied to ideal sources at the given
# DC values. Every other node must hang off one of them by a tree of
# resistors, as each wire of a ladder does.
proc melt::reduce::moments {netlist fixed loads count} {
    set name [dict get $netlist name]

    # resistor tree from the fixed nodes
    set index 0
    foreach segment [dict get $netlist segments] {
        set from [dict get $segment from]
        set to [dict get $segment to]
        set ohm [dict get $segment ohm]
        lappend adjacent($from) [list $to $ohm $index]
        lappend adjacent($to) [list $from $ohm $index]
        incr index
    }
    set order {}
    set queue {}
    dict for {node value} $fixed {
        set x0($node) $value
        set edge($node) -1
        lappend queue $node
    }
    for {set next 0} {$next < [llength $queue]} {incr next} {
        set node [lindex $queue $next]
        if {![info exists adjacent($node)]} {
            continue
        }
        foreach link $adjacent($node) {
            lassign $link other ohm number
            if {$number == $edge($node)} {
                continue
            }
            if {[info exists edge($other)]} {
                error "net $name: the resistors at $other form a loop or join two fixed nodes"
            }
            set edge($other) $number
            set parent($other) $node
            set resistance($other) $ohm
            set x0($other) $x0($node)
            lappend order $other
            lappend queue $other
        }
    }

    # capacitance seen by every node
    set nodes [dict keys $fixed]
    dict for {node farad} [dict get $netlist ground] {
        set ground_of($node) $farad
        lappend nodes $node
    }
    dict for {node farad} $loads {
        if {![info exists ground_of($node)]} {
            set ground_of($node) 0.0
            lappend nodes $node
        }
        set ground_of($node) [expr {$ground_of($node) + $farad}]
    }
    foreach pair [dict get $netlist coupling] {
        lassign $pair a b farad
        lappend couples($a) [list $b $farad]
        lappend couples($b) [list $a $farad]
        lappend nodes $a $b
    }
    foreach node [lsort -unique [concat $nodes $order]] {
        if {![info exists edge($node)]} {
            error "net $name: node $node has no resistive path to a driven or grounded node"
        }
        if {![info exists ground_of($node)]} {
            set ground_of($node) 0.0
        }
    }
    set nodes [concat [dict keys $fixed] $order]

    # each step: currents -C x_(k-1) summed over every subtree, then the
    # voltage drops walked out from the fixed nodes
    array set previous [array get x0]
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        foreach node $nodes {
            set charge [expr {$ground_of($node) * $previous($node)}]
            if {[info exists couples($node)]} {
                foreach couple $couples($node) {
                    lassign $couple other farad
                    set charge [expr {$charge + $farad * ($previous($node) - $previous($other))}]
                }
            }
            set current($node) [expr {-$charge}]
        }
        foreach node [lreverse $order] {
            set current($parent($node)) [expr {$current($parent($node)) + $current($node)}]
        }
        array unset present
        dict for {node value} $fixed {
            set present($node) 0.0
        }
        foreach node $order {
            set present($node) [expr {$present($parent($node)) + $resistance($node) * $current($node)}]
        }
        lappend result [array get present]
        array unset previous
        array set previous [array get present]
    }
    return $result
}

# far-end m1 and m2 of the victim, with H(s) = 1 - m1 s + m2 s^2 - ...: the
# victim's near end is driven, the neighbour's grounded and both far ends
# loaded
proc melt::reduce::far_moments {netlist load} {
    set last [expr {[dict get $netlist taps] - 1}]
    set found [moments $netlist [dict create v0 1.0 n0 0.0] [dict create v$last $load n$last $load] 2]
    return [dict create m1 [expr {-[dict get [lindex $found 0] v$last]}] \
        m2 [dict get [lindex $found 1] v$last]]
}

proc melt::reduce::ladder_moments {net model load sections} {
    return [far_moments [ladder $net $model $sections] $load]
}

proc melt::reduce::line_moments {net model load} {
    variable fine_sections
    lassign $fine_sections coarse fine
    set low [ladder_moments $net $model $load $coarse]
    set high [ladder_moments $net $model $load $fine]
    set ratio [expr {double($fine) * $fine / ($coarse * $coarse)}]
    set line {}
    foreach figure {m1 m2} {
        dict set line $figure [expr {([dict get $high $figure] * $ratio - [dict get $low $figure]) / ($ratio - 1.0)}]
    }
    return $line
}

proc melt::reduce::deviation {value reference} {
    return [expr {($value - $reference) / $reference}]
}

# the least count whose m1 and m2 are both within the bound of the line's,
# with the moments of each count from command
proc melt::reduce::least_sections {name line command {most {}}} {
    variable moment_bound
    variable most_sections
    if {$most eq ""} {
        set most $most_sections
    }
    for {set sections 1} {$sections <= $most} {incr sections} {
        set found [{*}$command $sections]
        set m1 [deviation [dict get $found m1] [dict get $line m1]]
        set m2 [deviation [dict get $found m2] [dict get $line m2]]
        if {abs($m1) <= $moment_bound && abs($m2) <= $moment_bound} {
            return [dict merge $found [dict create sections $sections m1_deviation $m1 m2_deviation $m2]]
        }
    }
    error [format "net %s: no ladder of up to %d sections holds m1 and m2 within %g %% of the line's" \
        $name $most [expr {$moment_bound * 100}]]
}

# the netlist with victim and neighbour swapped, for the neighbour's totals
proc melt::reduce::swapped {netlist} {
    set map {v n n v}
    set segments {}
    foreach segment [dict get $netlist segments] {
        foreach key {name from to} {
            set text [dict get $segment $key]
            if {$key eq "name"} {
                set text R[string map $map [string range $text 1 end]]
            } else {
                set text [string map $map $text]
            }
            dict set segment $key $text
        }
        lappend segments $segment
    }
    set ground {}
    dict for {node farad} [dict get $netlist ground] {
        dict set ground [string map $map $node] $farad
    }
    set coupling {}
    foreach pair [dict get $netlist coupling] {
        lassign $pair a b farad
        lappend coupling [list $b $a $farad]
    }
    return [dict replace $netlist segments $segments ground $ground coupling $coupling]
}

# resistance, ground and coupling of both wires
proc melt::reduce::wire_totals {netlist} {
    return [dict create victim [melt::nets::totals $netlist] \
        neighbour [melt::nets::totals [swapped $netlist]]]
}

proc melt::reduce::compare_totals {name reduced extracted} {
    variable total_bound
    foreach wire {victim neighbour} {
        foreach figure {resistance ground coupling} {
            set value [dict get $reduced $wire $figure]
            set reference [dict get $extracted $wire $figure]
            if {!($reference > 0) || abs($value - $reference) > $total_bound * $reference} {
                error [format "net %s: %s %s of the reduced net is %.6g against %.6g in the extracted net, outside %g %%" \
                    $name $wire $figure $value $reference [expr {$total_bound * 100}]]
            }
        }
    }
}

proc melt::reduce::spef_number {path line text} {
    if {![string is double -strict $text]} {
        error "$path: '$text' is not a number in line '$line'"
    }
    return $text
}

# a SPEF as spef_text writes it, every line accounted for, with values in farads
# and ohms
proc melt::reduce::read_spef {path} {
    set units {*C_UNIT {FF 1e-15 PF 1e-12} *R_UNIT {OHM 1.0 KOHM 1e3}}
    set header {*SPEF *DESIGN *DATE *VENDOR *PROGRAM *VERSION *DESIGN_FLOW *DIVIDER *DELIMITER
        *BUS_DELIMITER *T_UNIT *L_UNIT}
    set scale {}
    set nets {}
    set section header
    set net {}
    foreach line [split [melt::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        switch -- $section {
            header {
                if {$first in {*C_UNIT *R_UNIT}} {
                    if {[llength $words] != 3 || ![dict exists $units $first [lindex $words 2]]} {
                        error "$path: garbled unit line '$line'"
                    }
                    dict set scale $first [expr {[spef_number $path $line [lindex $words 1]] \
                        * [dict get $units $first [lindex $words 2]]}]
                    continue
                }
                if {$first in $header} {
                    continue
                }
                if {$first ne "*D_NET"} {
                    error "$path: unexpected line '$line'"
                }
            }
            net {
                if {$first ne "*D_NET"} {
                    error "$path: unexpected line '$line' between nets"
                }
            }
            opened {
                if {$line ne "*CONN"} {
                    error "$path: net $net opens with '$line', not *CONN"
                }
                set section conn
                continue
            }
            conn {
                if {$first eq "*I"} {
                    if {[llength $words] != 5 || [lindex $words 2] ni {I O B} || [lindex $words 3] ne "*D"} {
                        error "$path: garbled connection line '$line'"
                    }
                    dict lappend entry pins [lindex $words 1]
                    continue
                }
                if {$first ne "*CAP"} {
                    error "$path: unexpected line '$line' in *CONN of $net"
                }
                set section cap
                continue
            }
            cap {
                if {$first eq "*RES"} {
                    set section res
                    continue
                }
                if {![string is integer -strict $first] || [llength $words] ni {3 4}} {
                    error "$path: garbled capacitor line '$line' in $net"
                }
                set value [expr {[spef_number $path $line [lindex $words end]] * [dict get $scale *C_UNIT]}]
                if {[llength $words] == 3} {
                    dict lappend entry ground [list [lindex $words 1] $value]
                } else {
                    dict lappend entry coupling [list [lindex $words 1] [lindex $words 2] $value]
                }
                continue
            }
            res {
                if {$line eq "*END"} {
                    dict set nets $net $entry
                    set section net
                    continue
                }
                if {![string is integer -strict $first] || [llength $words] != 4} {
                    error "$path: garbled resistor line '$line' in $net"
                }
                set value [expr {[spef_number $path $line [lindex $words 3]] * [dict get $scale *R_UNIT]}]
                dict lappend entry resistors [list [lindex $words 1] [lindex $words 2] $value]
                continue
            }
        }

        # a *D_NET line opens the next net
        if {[dict size $scale] != 2} {
            error "$path: a net before the *C_UNIT and *R_UNIT lines"
        }
        if {[llength $words] != 3} {
            error "$path: garbled net line '$line'"
        }
        set net [lindex $words 1]
        if {[dict exists $nets $net]} {
            error "$path: net $net is given twice"
        }
        set entry [dict create total [expr {[spef_number $path $line [lindex $words 2]] \
            * [dict get $scale *C_UNIT]}] pins {} ground {} coupling {} resistors {}]
        set section opened
    }
    if {$section ne "net"} {
        error "$path: the file ends inside [expr {$net eq "" ? "its header" : "net $net"}]"
    }
    if {[dict size $nets] == 0} {
        error "$path: no nets"
    }
    return $nets
}

# every element positive, and each wire's totals those of the extracted net
proc melt::reduce::check_spef {path name extracted} {
    variable total_bound
    set nets [read_spef $path]
    set found {}
    foreach wire {victim neighbour} {
        if {![dict exists $nets $wire]} {
            error "$path: no net $wire"
        }
        set net [dict get $nets $wire]
        set sums [dict create resistance 0.0 ground 0.0 coupling 0.0]
        foreach {key figure} {resistors resistance ground ground coupling coupling} {
            foreach element [dict get $net $key] {
                set value [lindex $element end]
                if {!($value > 0)} {
                    error [format "%s: %s holds %s of %.6g, which is not positive" $path $wire \
                        [lrange $element 0 end-1] $value]
                }
                dict set sums $figure [expr {[dict get $sums $figure] + $value}]
            }
        }
        set capacitance [expr {[dict get $sums ground] + [dict get $sums coupling]}]
        if {abs([dict get $net total] - $capacitance) > 1e-5 * $capacitance} {
            error [format "%s: %s totals %.6g F, but its capacitors add up to %.6g F" $path $wire \
                [dict get $net total] $capacitance]
        }
        dict set found $wire $sums
    }
    if {[dict size $nets] != 2} {
        error "$path: nets [join [dict keys $nets] {, }], not victim and neighbour"
    }
    compare_totals $name $found $extracted
    return $found
}

# the reduced net of one kept net, written beside its full SPEF
proc melt::reduce::net {name load} {
    set net [melt::nets::entry $name]
    set model [line_model $name]
    set line [line_moments $net $model $load]
    set chosen [least_sections $name $line [list melt::reduce::ladder_moments $net $model $load]]
    set reduced [ladder $net $model [dict get $chosen sections]]

    set extracted [wire_totals [melt::nets::read_netlist [melt::nets::netlist_path $name]]]
    compare_totals $name [wire_totals $reduced] $extracted
    set path [spef_path $name]
    melt::write_text $path [melt::nets::spef_text $reduced "melt reduce"]
    set totals [check_spef $path $name $extracted]
    return [dict merge $chosen [dict create name $name line $line model $model path $path \
        totals $totals extracted $extracted]]
}

proc melt::reduce::run {} {
    set names [melt::nets::kept]
    if {[llength $names] == 0} {
        error "no net passed the resistance check of `melt nets`"
    }
    set load [melt::direct::receiver_capacitance]
    set results {}
    foreach name $names {
        set result [net $name $load]
        lappend results $result
        set line [dict get $result line]
        set totals [dict get $result totals victim]
        set extracted [dict get $result extracted victim]
        puts [format "net %s: %d sections, m1 %.5g ps (line %.5g, %+.3f %%), m2 %.5g ps^2 (line %.5g, %+.3f %%),\
            R %.5g ohm (extracted %.5g), C %.5g fF (extracted %.5g)" $name [dict get $result sections] \
            [expr {[dict get $result m1] * 1e12}] [expr {[dict get $line m1] * 1e12}] \
            [expr {[dict get $result m1_deviation] * 100}] [expr {[dict get $result m2] * 1e24}] [expr {[dict get $line m2] * 1e24}] \
            [expr {[dict get $result m2_deviation] * 100}] \
            [dict get $totals resistance] [dict get $extracted resistance] \
            [expr {([dict get $totals ground] + [dict get $totals coupling]) * 1e15}] \
            [expr {([dict get $extracted ground] + [dict get $extracted coupling]) * 1e15}]]
    }
    return $results
}
