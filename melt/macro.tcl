namespace eval melt::macro {
    # a pole's auxiliary state node carries about one volt an ampere, from a
    # capacitance of 1 / |p| and one ohm
    variable unit_resistance 1.0
}

proc melt::macro::path {name} {
    return [file join [melt::nets::folder $name] ${name}_macro.spice]
}

proc melt::macro::value {number} {
    return [format %.12g $number]
}

# a real n x n matrix from one of {re im} entries, refusing an imaginary part
proc melt::macro::real_matrix {matrix what} {
    set result {}
    foreach row $matrix {
        set line {}
        foreach entry $row {
            lassign $entry re im
            if {$im != 0.0} {
                error "$what has an imaginary part ($im)"
            }
            lappend line $re
        }
        lappend result $line
    }
    return $result
}

proc melt::macro::numbered {prefix count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result $prefix$i
    }
    return $result
}

proc melt::macro::negated {matrix factor} {
    lmap row $matrix { lmap entry $row { expr {-$entry * $factor} } }
}

proc melt::macro::is_zero {matrix} {
    foreach row $matrix {
        foreach entry $row {
            if {$entry != 0.0} {
                return 0
            }
        }
    }
    return 1
}

# the series block Z = -U_F12 / m and the shunt block Y = -U_F21 / m of one
# section as rational functions: constant, proportional and pole terms, each
# pole with its residue as a complex n x n matrix, conjugate members dropped
proc melt::macro::section_blocks {model sections} {
    set size [llength [dict get $model D]]
    if {$size % 2 != 0} {
        error "the model has odd size $size"
    }
    set share [expr {1.0 / $sections}]
    set blocks {}
    foreach which {12 21} part {series shunt} {
        set constant [negated [real_matrix [melt::fit::block [dict get $model D] $which] "D"] $share]
        set proportional [negated [real_matrix [melt::fit::block [dict get $model E] $which] "E"] $share]
        dict set blocks $part [dict create constant $constant proportional $proportional poles {}]
    }
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        lassign $pole re im
        if {!($re < 0)} {
            error "pole ($re, $im) is not in the left half plane"
        }
        if {$im < 0} {
            continue
        }
        set upper [melt::fit::block $residue 12]
        set lower [melt::fit::block $residue 21]
        set upper_zero [expr {[melt::fit::largest $upper] == 0.0}]
        set lower_zero [expr {[melt::fit::largest $lower] == 0.0}]
        if {$upper_zero == $lower_zero} {
            error "pole ($re, $im) has residues in both off-diagonal blocks or in neither"
        }
        foreach diagonal {11 22} {
            if {[melt::fit::largest [melt::fit::block $residue $diagonal]] != 0.0} {
                error "pole ($re, $im) has a residue in diagonal block $diagonal"
            }
        }
        set part [expr {$upper_zero ? "shunt" : "series"}]
        set matrix [expr {$upper_zero ? $lower : $upper}]
        set scaled [lmap row $matrix { lmap entry $row {
            list [expr {-[lindex $entry 0] * $share}] [expr {-[lindex $entry 1] * $share}]
        } }]
        dict with blocks $part {
            lappend poles [list $pole $scaled]
        }
    }
    foreach which {11 22} {
        foreach key {D E} {
            if {[melt::fit::largest [melt::fit::block [dict get $model $key] $which]] != 0.0} {
                error "$key has entries in diagonal block $which"
            }
        }
    }
    return $blocks
}

# auxiliary states of one pole driven by a current source (series block) or
# by a voltage difference (shunt block) of unit gain; returns the lines and a
# list of {node gain} whose sum, times the residue, is the pole's term
proc melt::macro::pole_states {prefix pole drive} {
    variable unit_resistance
    lassign $pole re im
    set magnitude [expr {hypot($re, $im)}]
    set capacitance [expr {1.0 / ($magnitude * $unit_resistance)}]
    set conductance [expr {-$re * $capacitance}]
    set lines {}
    if {$im == 0.0} {
        set node ${prefix}x
        lappend lines "[lindex $drive 0]${prefix} 0 $node [lrange $drive 1 end] 1"
        lappend lines "C${prefix} $node 0 [value $capacitance]"
        lappend lines "R${prefix} $node 0 [value [expr {1.0 / $conductance}]]"
        return [list $lines [list [list $node $capacitance 0.0]]]
    }
    # (s - re) x1 + im x2 = input / C and (s - re) x2 - im x1 = 0, so that
    # the state x1 + j x2 is the input over C (s - p)
    set first ${prefix}x
    set second ${prefix}y
    lappend lines "[lindex $drive 0]${prefix} 0 $first [lrange $drive 1 end] 1"
    foreach node [list $first $second] tag {a b} {
        lappend lines "C${prefix}$tag $node 0 [value $capacitance]"
        lappend lines "R${prefix}$tag $node 0 [value [expr {1.0 / $conductance}]]"
    }
    lappend lines "G${prefix}a $first 0 $second 0 [value [expr {$im * $capacitance}]]"
    lappend lines "G${prefix}b $second 0 $first 0 [value [expr {-$im * $capacitance}]]"
    # r z + r* z* = 2 C (Re r x1 - Im r x2)
    return [list $lines [list [list $first [expr {2.0 * $capacitance}] 0.0] [list $second 0.0 [expr {-2.0 * $capacitance}]]]]
}

# series block: conductor i runs from left to right through a sense source,
# then one element a term; V(left) - V(right) = sum_j Z_ij(s) I_j
proc melt::macro::series_part {tag left right block} {
    set n [llength $left]
    set constant [dict get $block constant]
    set proportional [dict get $block proportional]
    set lines {}

    # the s terms: V(w_j) = s L I_j on an inductor fed by I_j
    set most 0.0
    foreach row $proportional {
        foreach entry $row {
            set most [expr {max($most, abs($entry))}]
        }
    }
    set states {}
    for {set j 0} {$j < $n} {incr j} {
        if {$most > 0.0} {
            set node ${tag}w$j
            lappend lines "F${tag}w$j 0 $node V${tag}s$j 1"
            lappend lines "L${tag}w$j $node 0 [value $most]"
            dict set states $j derivative [list $node $most]
        }
        set index 0
        foreach item [dict get $block poles] {
            lassign $item pole residue
            lassign [pole_states ${tag}p${index}c$j $pole [list F V${tag}s$j]] pole_lines outputs
            lappend lines {*}$pole_lines
            dict set states $j pole$index [list $outputs $residue]
            incr index
        }
    }

    for {set i 0} {$i < $n} {incr i} {
        set node [lindex $left $i]
        set step 0
        set next ${tag}c${i}n$step
        lappend lines "V${tag}s$i $node $next 0"
        set node $next
        set terms {}
        for {set j 0} {$j < $n} {incr j} {
            set r [lindex $constant $i $j]
            if {$r != 0.0} {
                if {$i == $j && $r > 0} {
                    lappend terms [list R "[value $r]"]
                } else {
                    lappend terms [list H "V${tag}s$j [value $r]"]
                }
            }
            set l [lindex $proportional $i $j]
            if {$l != 0.0} {
                lassign [dict get $states $j derivative] aux scale
                lappend terms [list E "$aux 0 [value [expr {$l / $scale}]]"]
            }
            set index 0
            foreach item [dict get $block poles] {
                lassign [dict get $states $j pole$index] outputs residue
                lassign [lindex $residue $i $j] r_re r_im
                foreach output $outputs {
                    lassign $output aux real_gain imaginary_gain
                    set gain [expr {$r_re * $real_gain + $r_im * $imaginary_gain}]
                    if {$gain != 0.0} {
                        lappend terms [list E "$aux 0 [value $gain]"]
                    }
                }
                incr index
            }
        }
        set count [llength $terms]
        if {$count == 0} {
            lappend lines "V${tag}z$i $node [lindex $right $i] 0"
            continue
        }
        set k 0
        foreach term $terms {
            lassign $term kind rest
            incr k
            set next [expr {$k == $count ? [lindex $right $i] : "${tag}c${i}n$k"}]
            lappend lines "$kind${tag}c${i}t$k $node $next $rest"
            set node $next
        }
    }
    return $lines
}

# one admittance y(s) = g + s c + poles between two nodes (0 for ground)
proc melt::macro::branch {tag from to constant proportional poles} {
    set lines {}
    if {$constant != 0.0} {
        lappend lines "R$tag $from $to [value [expr {1.0 / $constant}]]"
    }
    if {$proportional != 0.0} {
        lappend lines "C$tag $from $to [value $proportional]"
    }
    set index 0
    foreach item $poles {
        lassign $item pole residue
        lassign $residue r_re r_im
        if {$r_re != 0.0 || $r_im != 0.0} {
            lassign [pole_states ${tag}p$index $pole [list G $from $to]] pole_lines outputs
            lappend lines {*}$pole_lines
            set k 0
            foreach output $outputs {
                lassign $output aux real_gain imaginary_gain
                set gain [expr {$r_re * $real_gain + $r_im * $imaginary_gain}]
                if {$gain != 0.0} {
                    lappend lines "G${tag}o$index$k $from $to $aux 0 [value $gain]"
                }
                incr k
            }
        }
        incr index
    }
    return $lines
}

# the shunt part of a [1/1] Pade section: the nodal matrix (Y / 4) [[1, 1],
# [1, 1]] over left and right ends, as elements between nodes and to ground
proc melt::macro::shunt_part {tag left right block} {
    set n [llength $left]
    set nodes [concat $left $right]
    set constant [dict get $block constant]
    set proportional [dict get $block proportional]
    set poles [dict get $block poles]
    set lines {}
    set count [llength $nodes]

    # entry (a, b) of the nodal matrix, with conductor indices
    set entry [list apply {{matrix a b n} {
        expr {[lindex $matrix [expr {$a % $n}] [expr {$b % $n}]] / 4.0}
    }}]
    set pole_entry [list apply {{poles a b n} {
        lmap item $poles {
            lassign $item pole residue
            lassign [lindex $residue [expr {$a % $n}] [expr {$b % $n}]] re im
            list $pole [list [expr {$re / 4.0}] [expr {$im / 4.0}]]
        }
    }}]

    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set g [expr {-[{*}$entry $constant $a $b $n]}]
            set c [expr {-[{*}$entry $proportional $a $b $n]}]
            set p [lmap item [{*}$pole_entry $poles $a $b $n] {
                lassign $item pole residue
                list $pole [list [expr {-[lindex $residue 0]}] [expr {-[lindex $residue 1]}]]
            }]
            lappend lines {*}[branch ${tag}b${a}_$b [lindex $nodes $a] [lindex $nodes $b] $g $c $p]
        }
        set g 0.0
        set c 0.0
        set sums [lmap item $poles { list [lindex $item 0] {0.0 0.0} }]
        for {set b 0} {$b < $count} {incr b} {
            set g [expr {$g + [{*}$entry $constant $a $b $n]}]
            set c [expr {$c + [{*}$entry $proportional $a $b $n]}]
            set index 0
            foreach item [{*}$pole_entry $poles $a $b $n] {
                lassign [lindex $sums $index 1] re im
                lassign [lindex $item 1] r_re r_im
                lset sums $index 1 [list [expr {$re + $r_re}] [expr {$im + $r_im}]]
                incr index
            }
        }
        lappend lines {*}[branch ${tag}g$a [lindex $nodes $a] 0 $g $c $sums]
    }
    return $lines
}

# e^(s U_D / 2m) as the modes of a lossless section, each an ngspice T
# element between controlled sources: V_m = T_I^T V and I = T_I I_m
proc melt::macro::delay_part {tag left right modes} {
    set n [llength $left]
    set lines {}
    set current [dict get $modes current]
    for {set k 0} {$k < $n} {incr k} {
        foreach side {l r} ends [list $left $right] {
            set node 0
            for {set i 0} {$i < $n} {incr i} {
                set next [expr {$i == $n - 1 ? "${tag}m$side$k" : "${tag}m$side${k}e$i"}]
                lappend lines "E${tag}m$side${k}e$i $next $node [lindex $ends $i] 0 [value [lindex $current $i $k]]"
                set node $next
            }
            lappend lines "V${tag}m$side$k ${tag}m$side$k ${tag}t$side$k 0"
            for {set i 0} {$i < $n} {incr i} {
                lappend lines "F${tag}m$side${k}f$i [lindex $ends $i] 0 V${tag}m$side$k [value [lindex $current $i $k]]"
            }
        }
        lappend lines "T${tag}m$k ${tag}tl$k 0 ${tag}tr$k 0 Z0=[value [lindex [dict get $modes impedances] $k]] TD=[value [lindex [dict get $modes delays] $k]]"
    }
    return $lines
}

# modes of one half-delay part, e^(s U_D / 2m), with U_D = -[[0, L], [C, 0]]
proc melt::macro::half_delay_modes {delay sections} {
    melt::fit::core
    set share [expr {1.0 / (2.0 * $sections)}]
    set inductance [lmap row [melt::fit::block $delay 12] { lmap entry $row {
        list [expr {-[lindex $entry 0] * $share}] 0.0
    } }]
    set capacitance [lmap row [melt::fit::block $delay 21] { lmap entry $row {
        list [expr {-[lindex $entry 0] * $share}] 0.0
    } }]
    if {[catch {meltcore::modes $inductance $capacitance} modes]} {
        error "the delay part: $modes"
    }
    return $modes
}

# the macromodel of m sections as an ngspice subcircuit; ports are given
# conductor by conductor, near end then far end
proc melt::macro::subcircuit {name model sections ports {comment {}}} {
    if {![string is integer -strict $sections] || $sections < 1} {
        error "section count '$sections' is not a positive integer"
    }
    set size [llength [dict get $model D]]
    set n [expr {$size / 2}]
    if {[llength $ports] != $size} {
        error "$name: [llength $ports] ports for a model of $n conductors"
    }
    set near {}
    set far {}
    foreach {a b} $ports {
        lappend near $a
        lappend far $b
    }
    set blocks [section_blocks $model $sections]
    set delay [dict get $model U_D]
    set delayed [expr {[melt::fit::largest $delay] > 0.0}]
    if {$delayed} {
        set modes [half_delay_modes $delay $sections]
    }

    set lines {}
    if {$comment ne ""} {
        foreach line [split $comment \n] {
            lappend lines "* $line"
        }
    }
    if {$delayed} {
        lappend lines "* a deck that runs this model must set .options minbreak to a tenth of its largest time step," \
            "* because ngspice can otherwise stall at the breakpoints of its T elements"
    }
    lappend lines ".subckt $name [join $ports]"
    set left $near
    for {set k 1} {$k <= $sections} {incr k} {
        set right [expr {$k == $sections ? $far : [numbered j${k}_ $n]}]
        lappend lines "* section $k"
        set from $left
        if {$delayed} {
            set to [numbered d${k}a_ $n]
            lappend lines {*}[delay_part s${k}a $from $to $modes]
            set from $to
            set inner [numbered d${k}b_ $n]
        } else {
            set inner $right
        }
        lappend lines {*}[series_part s${k}z $from $inner [dict get $blocks series]]
        lappend lines {*}[shunt_part s${k}y $from $inner [dict get $blocks shunt]]
        if {$delayed} {
            lappend lines {*}[delay_part s${k}b $inner $right $modes]
        }
        set left $right
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

namespace eval melt::macro {
    # the written subcircuit's Y, from an ngspice AC sweep, must match the
    # model's cascade within this share of its largest entry
    variable realisation_bound 1e-6
    variable check_grid {dec 1 1e6 1e10}
}

# AC sweeps of written subcircuits against the Y of their models' cascades;
# items are {job text subcircuit model sections}
proc melt::macro::ac_checks {items} {
    variable realisation_bound
    variable check_grid
    melt::fit::core
    set jobs {}
    foreach item $items {
        lassign $item job text subcircuit model sections
        set circuit "[string trim $text]\nXMACRO p1 p3 p2 p4 $subcircuit"
        dict set jobs $job [melt::sweep::deck "AC check of $subcircuit" $circuit {p1 p2 p3 p4} $check_grid]
    }
    melt::ngspice::run $jobs
    set results {}
    foreach item $items {
        lassign $item job text subcircuit model sections
        melt::ngspice::read_log $job
        set data [melt::sweep::read_columns [melt::ngspice::folder $job]]
        set frequencies [dict get $data frequencies]
        set expected [meltcore::realised $model $sections $frequencies]
        set worst [worst_share $frequencies [dict get $data matrices] $expected]
        if {!([dict get $worst share] <= $realisation_bound)} {
            error [format "%s: the written subcircuit's Y differs from the model's by %.3g of its largest entry at %.4g Hz" \
                $subcircuit [dict get $worst share] [dict get $worst frequency]]
        }
        lappend results $worst
    }
    return $results
}

# the frequency where two lists of matrices differ most, as a share of the
# largest entry of the second
proc melt::macro::worst_share {frequencies found wanted} {
    if {[llength $frequencies] == 0 || [llength $found] != [llength $frequencies]
        || [llength $wanted] != [llength $frequencies]} {
        error "[llength $frequencies] frequencies for [llength $found] and [llength $wanted] matrices"
    }
    set worst {}
    foreach frequency $frequencies a $found b $wanted {
        set largest [melt::fit::largest $b]
        if {!($largest > 0)} {
            error "the model's Y at $frequency Hz is zero"
        }
        set share [expr {[melt::fit::difference $a $b] / $largest}]
        if {$worst eq "" || $share > [dict get $worst share]} {
            set worst [dict create share $share frequency $frequency]
        }
    }
    return $worst
}

namespace eval melt::macro {
    # m is looked for from 1 up to this count
    variable most_sections 16

    # the playbacks of every net, {cell slew}: melt_inv_4 at 100 ps and at
    # the fastest slew of the characterisation grid, and the strongest driver
    # at every slew of its starting grid
    variable playbacks [concat {{melt_inv_4 100e-12} {melt_inv_4 10e-12}} \
        [lmap slew [melt::table::geometric $melt::cells::slew_low $melt::cells::slew_high $melt::cells::start_points] {
            list melt_inv_8 $slew
        }]]
}

# a playback's name in job names, summary columns and bench figures
proc melt::macro::playback_name {playback} {
    lassign $playback cell slew
    return ${cell}_[format %.0f [expr {$slew * 1e12}]]ps
}

namespace eval melt::macro {
    # two playbacks of one name would share their figures
    if {[llength [lsort -unique [lmap playback $playbacks { playback_name $playback }]]] != [llength $playbacks]} {
        error "the playbacks of the macromodels '$playbacks' do not have a name each"
    }

    variable summary_columns [concat {net series_poles shunt_poles fit_error_pct sections margin margin_hz block_margin
        playback_ratio playback_case playback_edge playback_figure full_s model_s} \
        [lmap playback $playbacks { string cat playback_ [playback_name $playback] }] {realisation_share status}]
}

# the entries of every playback of a net on one circuit, for
# melt::playback::measure_each, each job named from the given stem
proc melt::macro::playback_entries {name path subckt stem} {
    variable playbacks
    return [lmap playback $playbacks {
        list $name $path $subckt -cell [lindex $playback 0] -slew [lindex $playback 1] \
            -job ${stem}_[playback_name $playback]
    }]
}

proc melt::macro::summary_path {} {
    return [file join $::melt::build nets macro.csv]
}

proc melt::macro::candidate_path {name sections} {
    return [file join [melt::nets::folder $name] macro ${name}_macro_m$sections.spice]
}

# the least section count from `from` up whose cascade passes the passivity
# check, and the worst margin seen when none does
proc melt::macro::passive_sections {model frequencies from} {
    variable most_sections
    set tried {}
    for {set sections $from} {$sections <= $most_sections} {incr sections} {
        set check [melt::fit::passivity $model $sections $frequencies]
        if {[dict get $check passive]} {
            return [dict create sections $sections check $check]
        }
        lappend tried [dict create sections $sections check $check]
    }
    if {[llength $tried] == 0} {
        error "no section count from $from to $most_sections"
    }
    set best [best_tried $tried]
    return [dict merge $best [dict create sections {} best [dict get $best sections]]]
}

# the count whose lesser margin, on the axis or of the blocks, is greatest
proc melt::macro::best_tried {tried} {
    set best {}
    foreach item $tried {
        set margin [expr {min([dict get $item check margin], [dict get $item check block_margin])}]
        if {$best eq "" || $margin > [dict get $best least]} {
            set best [dict merge $item [dict create least $margin]]
        }
    }
    return $best
}

proc melt::macro::comment {name fit sections} {
    lassign [dict get $fit orders] series shunt
    return [join [list \
        "$name: delay-extracted macromodel of $sections sections, $series poles in the series block and $shunt in the shunt block" \
        "written by melt macro from the vector fit of [file tail [melt::sweep::touchstone_path $name]]" \
        "for ngspice playback only: its Pade sections hold negative elements and controlled sources"] \n]
}

proc melt::macro::ports {name} {
    set taps [melt::nets::taps [dict get [melt::nets::entry $name] length]]
    set last [expr {[llength $taps] - 1}]
    return [list v0 v$last n0 n$last]
}

proc melt::macro::text {name fit sections} {
    return [subcircuit ${name}_macro $fit $sections [ports $name] [comment $name $fit $sections]]
}

# fit, the least passive m, every playback against the full net from that m
# up until all are within the bound, and an AC check of the written
# subcircuit; a net that fails any step is written to the summary with its
# reason
proc melt::macro::run {names} {
    variable summary_columns
    melt::fit::core
    if {[llength $names] == 0} {
        set names [melt::nets::kept]
    }
    set states {}
    foreach name $names {
        if {$name ni [melt::nets::kept]} {
            error "net $name is not among the nets that passed the resistance check of `melt nets`"
        }
        set result [melt::fit::net_analysis $name]
        set analysis [dict get $result analysis]
        set state [dict create net $name status pending]
        if {[catch {melt::fit::fit_remainder $analysis $name [dict get $result fit_top]} fit]} {
            dict set states $name [dict merge $state [dict create status "fit: $fit"]]
            continue
        }
        set frequencies [dict get $analysis frequencies]
        set passive [passive_sections $fit $frequencies 1]
        dict set state fit $fit
        dict set state frequencies $frequencies
        dict set state check [dict get $passive check]
        if {[dict get $passive sections] eq ""} {
            dict set state status [format "passivity: no cascade of 1 to %d sections passes; the best margin is %.3g with %d" \
                $melt::macro::most_sections [dict get $passive least] [dict get $passive best]]
        } else {
            dict set state sections [dict get $passive sections]
        }
        dict set states $name $state
    }

    # the full nets, then the models round by round, each in every playback
    variable playbacks
    set playing [lmap name $names { expr {[dict get $states $name status] eq "pending" ? $name : [continue]} }]
    if {[llength $playing] > 0} {
        set entries {}
        foreach name $playing {
            lappend entries {*}[playback_entries $name [melt::nets::netlist_path $name] $name playback_full_$name]
        }
        set found [melt::playback::measure_all $entries]
        foreach name $playing {
            foreach playback $playbacks {
                set found [lassign $found figures]
                dict set states $name full [playback_name $playback] $figures
            }
        }
    }
    while {[llength $playing] > 0} {
        set entries {}
        foreach name $playing {
            set sections [dict get $states $name sections]
            set path [candidate_path $name $sections]
            melt::write_text $path [text $name [dict get $states $name fit] $sections]
            lappend entries {*}[playback_entries $name $path ${name}_macro playback_${name}_m$sections]
        }
        set results [melt::playback::measure_each $entries]
        set next {}
        foreach name $playing {
            set sections [dict get $states $name sections]

            # a run that fails, a crawl stopped at its limit included, fails this m alone
            set worsts {}
            set failure {}
            foreach playback $playbacks {
                set results [lassign $results result]
                set key [playback_name $playback]
                if {![dict get $result ok]} {
                    if {$failure eq ""} {
                        set failure [format "the playback of %s at %d sections failed: %s" $key $sections [dict get $result message]]
                    }
                } else {
                    dict set worsts $key [melt::playback::compare [dict get $states $name full $key] [dict get $result figures]]
                }
            }
            dict unset states $name playback
            dict set states $name playbacks $worsts
            if {$failure ne ""} {
                set missed $failure
                puts "macro $name: $missed"
            } else {
                set worst [melt::playback::worst_case $worsts]
                dict set states $name playback $worst
                if {[dict get $worst ratio] <= 1.0} {
                    dict set states $name status ok
                    continue
                }
                set missed [format "%.3g of the allowance in the %s %s of %s at %d sections" \
                    [dict get $worst ratio] [dict get $worst edge] [dict get $worst figure] [dict get $worst case] $sections]
            }
            if {$sections < $melt::macro::most_sections} {
                set passive [passive_sections [dict get $states $name fit] [dict get $states $name frequencies] \
                    [expr {$sections + 1}]]
            } else {
                set passive [dict create sections {}]
            }
            if {[dict get $passive sections] eq ""} {
                dict set states $name status [format "playback: %s, and no more sections up to %d pass" \
                    $missed $melt::macro::most_sections]
                continue
            }
            dict set states $name sections [dict get $passive sections]
            dict set states $name check [dict get $passive check]
            lappend next $name
        }
        set playing $next
    }

    # the written subcircuits against their models
    set items {}
    foreach name $names {
        if {[dict get $states $name status] ne "ok"} {
            continue
        }
        set sections [dict get $states $name sections]
        set fit [dict get $states $name fit]
        lappend items [list ac_macro_$name [text $name $fit $sections] ${name}_macro $fit $sections]
    }
    if {[llength $items] > 0} {
        foreach item $items result [ac_checks $items] {
            set name [string range [lindex $item 0] [string length ac_macro_] end]
            dict set states $name realisation [dict get $result share]
            melt::write_text [path $name] [lindex $item 1]
        }
    }

    set rows {}
    foreach name $names {
        set state [dict get $states $name]
        set row [dict create net $name]
        foreach column [lrange $summary_columns 1 end] {
            dict set row $column ""
        }
        if {[dict exists $state fit]} {
            set fit [dict get $state fit]
            lassign [dict get $fit orders] series shunt
            dict set row series_poles $series
            dict set row shunt_poles $shunt
            dict set row fit_error_pct [format %.4g [expr {[dict get $fit error] * 100}]]
            dict set row margin [format %.4g [dict get $state check margin]]
            dict set row margin_hz [format %.4g [dict get $state check frequency]]
            dict set row block_margin [format %.4g [dict get $state check block_margin]]
        }
        if {[dict exists $state sections]} {
            dict set row sections [dict get $state sections]
        }
        if {[dict exists $state playback]} {
            set worst [dict get $state playback]
            dict set row playback_ratio [format %.4f [dict get $worst ratio]]
            dict set row playback_case [dict get $worst case]
            dict set row playback_edge [dict get $worst edge]
            dict set row playback_figure [dict get $worst figure]
            dict set row full_s [format %.6g [dict get $worst full]]
            dict set row model_s [format %.6g [dict get $worst model]]
        }
        if {[dict exists $state playbacks]} {
            dict for {key worst} [dict get $state playbacks] {
                dict set row playback_$key [format %.4f [dict get $worst ratio]]
            }
        }
        if {[dict exists $state realisation]} {
            dict set row realisation_share [format %.3g [dict get $state realisation]]
        }
        dict set row status [string map {, ; \n { }} [dict get $state status]]
        lappend rows $row
        puts [format "macro %s: %s" $name [expr {[dict get $state status] eq "ok" ? [format \
            "poles %s, %d sections, margin %.3g, playback %.3f of the allowance (%s %s of %s)" \
            [dict get $state fit orders] [dict get $state sections] [dict get $state check margin] \
            [dict get $state playback ratio] [dict get $state playback edge] [dict get $state playback figure] \
            [dict get $state playback case]] \
            : [dict get $state status]}]]
    }
    melt::write_csv [summary_path] $summary_columns $rows
}

proc melt::macro::read_summary {{path {}}} {
    variable summary_columns
    if {$path eq ""} {
        set path [summary_path]
    }
    return [melt::read_csv $path $summary_columns "macromodel summary"]
}

namespace eval melt::macro {
    # the lossless macromodel's node voltages against the peer's, as a share of
    # the source step (review row R4)
    variable peer_bound 5e-4

    variable peer_columns {sections series_poles shunt_poles fit_error_pct margin block_margin time_of_flight_s
        difference_share node time_s peer_cpu_s model_cpu_s realisation_share}
    variable conventional_columns {order error_pct converged iterations within realisation_share cpu_s
        difference_share node time_s tried}
}

proc melt::macro::peer_summary_path {} {
    return [file join [melt::lossless::folder] macro.csv]
}

proc melt::macro::conventional_summary_path {} {
    return [file join [melt::lossless::folder] conventional.csv]
}

# the lossless peer: the same fit and realisation, played back against the
# peer deck from the least passive m up until its node voltages agree within
# the bound; then the conventional fit of Y for the comparison of CPU times
proc melt::macro::run_peer {} {
    variable peer_bound
    variable peer_columns
    variable conventional_columns
    variable most_sections
    melt::fit::core
    set name modal_peer_macro
    set analysis [melt::fit::peer_analysis]
    set frequencies [dict get $analysis frequencies]
    set fit [melt::fit::fit_remainder $analysis "the lossless peer"]
    set from 1
    while 1 {
        set passive [passive_sections $fit $frequencies $from]
        if {[dict get $passive sections] eq ""} {
            error [format "the lossless peer: no cascade of %d to %d sections passes both the passivity check and the peer bound" \
                $from $most_sections]
        }
        set sections [dict get $passive sections]
        set text [subcircuit $name $fit $sections {a1 b1 a2 b2} [join [list \
            "$name: delay-extracted macromodel of the lossless peer, $sections sections" \
            "written by melt macro from the vector fit of [file tail [melt::sweep::peer_touchstone_path]]"] \n]]
        set path [file join [melt::lossless::folder] macro ${name}_m$sections.spice]
        melt::write_text $path $text
        if {[catch {melt::lossless::playback $path $name} played]} {
            puts "macro of the lossless peer: the playback at $sections sections failed: $played"
        } elseif {[dict get $played share] <= $peer_bound} {
            break
        }
        set from [expr {$sections + 1}]
    }
    set realisation [lindex [ac_checks [list [list ac_macro_modal_peer $text $name $fit $sections]]] 0]
    melt::write_text [file join [melt::lossless::folder] $name.spice] $text

    # the time of flight of the written T elements: 2m half sections in series
    set modes [half_delay_modes [dict get $fit U_D] $sections]
    set flight [expr {2.0 * $sections * [tcl::mathfunc::max {*}[dict get $modes delays]]}]

    lassign [dict get $fit orders] series shunt
    set check [dict get $passive check]
    melt::write_csv [peer_summary_path] $peer_columns [list [dict create sections $sections \
        series_poles $series shunt_poles $shunt fit_error_pct [format %.4g [expr {[dict get $fit error] * 100}]] \
        margin [format %.4g [dict get $check margin]] block_margin [format %.4g [dict get $check block_margin]] \
        time_of_flight_s [format %.8g $flight] difference_share [format %.4g [dict get $played share]] \
        node [dict get $played node] time_s [format %.6g [dict get $played time]] \
        peer_cpu_s [dict get $played peer_cpu] model_cpu_s [dict get $played model_cpu] \
        realisation_share [format %.3g [dict get $realisation share]]]]
    puts [format "macro of the lossless peer: %d sections, time of flight %.4f ns, worst node difference %.3g of the source at v(%s), CPU %.3f s against %.3f s for the peer deck" \
        $sections [expr {$flight * 1e9}] [dict get $played share] [dict get $played node] \
        [dict get $played model_cpu] [dict get $played peer_cpu]]

    set result [melt::lossless::conventional]
    set tried [join [lmap item [dict get $result tried] {
        format "%d:%.3g:%s:%d" [dict get $item order] [expr {[dict get $item error] * 100}] \
            [dict get $item converged] [dict get $item iterations]
    }] " "]
    melt::write_csv [conventional_summary_path] $conventional_columns [list [dict create \
        order [dict get $result order] error_pct [format %.4g [expr {[dict get $result error] * 100}]] \
        converged [dict get $result converged] iterations [lindex [lmap item [dict get $result tried] {
            expr {[dict get $item order] == [dict get $result order] ? [dict get $item iterations] : [continue]}
        }] 0] within [dict get $result within] realisation_share [format %.3g [dict get $result realised]] \
        cpu_s [dict get $result model_cpu] difference_share [format %.4g [dict get $result share]] \
        node [dict get $result node] time_s [format %.6g [dict get $result time]] tried $tried]]
    puts [format "conventional fit of the peer's Y: %d poles after %d fits, %.3g %% of Y (%s), %s, CPU %.3f s, worst node difference %.3g of the source" \
        [dict get $result order] [llength [dict get $result tried]] [expr {[dict get $result error] * 100}] \
        [expr {[dict get $result within] ? "within the bound" : "no order within the bound"}] \
        [expr {[dict get $result converged] ? "converged" : "not converged"}] [dict get $result model_cpu] [dict get $result share]]
}

proc melt::macro::read_peer_summary {} {
    variable peer_columns
    return [one_row [peer_summary_path] $peer_columns "summary of the lossless macromodel"]
}

proc melt::macro::read_conventional_summary {} {
    variable conventional_columns
    return [one_row [conventional_summary_path] $conventional_columns "summary of the conventional fit"]
}

proc melt::macro::one_row {path columns what} {
    set rows [melt::read_csv $path $columns $what]
    if {[llength $rows] != 1} {
        error "$path: [llength $rows] rows, not one"
    }
    return [lindex $rows 0]
}

# a 2n-port Touchstone file of Y data from any source, near ends first: its
# modal delays, fit, least passive m and subcircuit, with ports a1 b1 a2 b2
# ... (near and far end of each conductor); a file brings no circuit, so
# nothing is played back
proc melt::macro::touchstone {path {folder {}}} {
    melt::fit::core
    set data [melt::sweep::read_touchstone $path]
    set ports [dict get $data ports]
    if {$ports < 2 || $ports % 2 != 0} {
        error "$path: $ports ports are not the near and far ends of whole conductors"
    }
    set conductors [expr {$ports / 2}]
    set name [regsub -all {[^a-z0-9_]} [string tolower [file rootname [file tail $path]]] _]
    if {$folder eq ""} {
        set folder [file join $::melt::build macro touchstone]
    }

    set analysis [melt::fit::analyse $data]
    set frequencies [dict get $analysis frequencies]
    set fit [melt::fit::fit_remainder $analysis [file tail $path]]
    set passive [passive_sections $fit $frequencies 1]
    if {[dict get $passive sections] eq ""} {
        error [format "%s: no cascade of 1 to %d sections passes the passivity check; the best margin is %.3g with %d" \
            [file tail $path] $melt::macro::most_sections [dict get $passive least] [dict get $passive best]]
    }
    set sections [dict get $passive sections]
    lassign [dict get $fit orders] series shunt
    set text [subcircuit ${name}_macro $fit $sections [melt::lossy::ports $conductors] [join [list \
        "${name}_macro: delay-extracted macromodel of $sections sections, $series poles in the series block and $shunt in the shunt block" \
        "written by melt macro --touchstone from the vector fit of [file tail $path]" \
        "for ngspice playback only: its Pade sections hold negative elements and controlled sources"] \n]]
    set output [file join $folder ${name}_macro.spice]
    melt::write_text $output $text

    # the AC check's deck has four ports
    if {$conductors == 2} {
        set realisation [lindex [ac_checks [list [list ac_touchstone_$name $text ${name}_macro $fit $sections]]] 0]
        set checked [format "the written subcircuit's Y within %.3g of the model's" [dict get $realisation share]]
    } else {
        set checked "no AC check of the written subcircuit, whose check deck takes two conductors, not $conductors"
    }

    set delays [lmap value [dict get $analysis delays] { format %.6g $value }]
    set check [dict get $passive check]
    puts [format "touchstone %s: %d conductors, modal delays %s s%s, fit of %d and %d poles within %.3g %%, passive at %d sections (margin %.3g), %s; wrote %s" \
        [file tail $path] $conductors [join $delays ", "] \
        [expr {[llength [dict get $analysis undelayed]] > 0 ? " ([join [dict get $analysis undelayed] {; }])" : ""}] \
        $series $shunt [expr {[dict get $fit error] * 100}] $sections [dict get $check margin] $checked $output]
    return [dict create name $name conductors $conductors delays $delays undelayed [dict get $analysis undelayed] \
        fit $fit sections $sections check $check path $output]
}
