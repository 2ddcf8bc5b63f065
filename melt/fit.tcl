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

    # the two eigenvalues of a mode are negatives of each other within this
    # share of their magnitude at the top frequency
    variable pair_tolerance 1e-6

    # the eigenvalues of H at one frequency may span this ratio at most; past
    # it the smallest are lost in the rounding of Y and the band ends
    variable most_spread 1e10

    # a ladder of sections of length D stands for the line where |gamma D| is
    # at most this; its U / d is then within about 0.6 % of the line's
    variable most_section 0.25

    # U(s) / d of the lengths of one layer must agree within this share of the
    # largest entry
    variable length_bound 0.01

    # the lumped sections of an extraction depart from the line by about
    # |gamma D|^2 / 10, and their shunt block turns to a real part that no
    # passive line has; the remainder is fitted where that is 0.4 %, under
    # the fit bound
    variable fit_section 0.2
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

# the delay of each mode from the continued eigenvalue logarithms.  The two
# eigenvalues of a mode are each other's negatives; one without a partner is
# a mode alone.  A mode has a delay only where the phase of each of its
# eigenvalues over angular frequency is constant within the spread over the
# top decade, and the delay is read at the top frequency, where loss adds
# least to the phase.  tau is the slowest mode's delay when every mode has
# one, and zero otherwise.
proc melt::fit::delay {frequencies phases} {
    variable delay_spread
    variable least_delay
    variable pair_tolerance
    if {[llength $frequencies] == 0 || [llength $frequencies] != [llength $phases]} {
        error "[llength $frequencies] frequencies for [llength $phases] sets of eigenvalue logarithms"
    }
    set count [llength [lindex $phases 0]]
    if {$count == 0} {
        error "no eigenvalue logarithms"
    }
    foreach frequency $frequencies logs $phases {
        if {![melt::finite $frequency] || !($frequency > 0)} {
            error "frequency '$frequency' is not a positive number"
        }
        if {[llength $logs] != $count} {
            error "at $frequency Hz: [llength $logs] eigenvalue logarithms, not $count"
        }
        foreach value $logs {
            if {[llength $value] != 2 || ![melt::finite [lindex $value 0]] || ![melt::finite [lindex $value 1]]} {
                error "at $frequency Hz: the eigenvalue logarithm '$value' is not a complex number {re im}"
            }
        }
    }
    set top [lindex $frequencies end]
    set ends [lindex $phases end]

    # each eigenvalue's delay, or why it has none
    set found {}
    for {set k 0} {$k < $count} {incr k} {
        set ratios {}
        foreach frequency $frequencies logs $phases {
            if {$frequency >= $top / 10.0} {
                lappend ratios [expr {[lindex $logs $k 1] / (2.0 * acos(-1) * $frequency)}]
            }
        }
        set low [tcl::mathfunc::min {*}$ratios]
        set high [tcl::mathfunc::max {*}$ratios]
        set value [expr {abs([lindex $ratios end])}]
        if {$low * $high <= 0 || ($high - $low) > $delay_spread * max(abs($low), abs($high))} {
            lappend found [dict create delay 0.0 reason "phase over frequency from $low to $high s"]
        } elseif {$value <= $least_delay} {
            lappend found [dict create delay 0.0 reason "$value s, not above $least_delay s"]
        } else {
            lappend found [dict create delay $value reason ""]
        }
    }

    # eigenvalues in modes
    set left {}
    for {set k 0} {$k < $count} {incr k} {
        lappend left $k
    }
    set modes {}
    while {[llength $left] > 0} {
        set first [lindex $left 0]
        set left [lrange $left 1 end]
        lassign [lindex $ends $first] re im
        set size [expr {hypot($re, $im)}]
        set partner {}
        set nearest Inf
        foreach other $left {
            lassign [lindex $ends $other] other_re other_im
            set distance [expr {hypot($re + $other_re, $im + $other_im)}]
            if {$distance <= $pair_tolerance * $size && $distance < $nearest} {
                set partner $other
                set nearest $distance
            }
        }
        if {$partner eq ""} {
            lappend modes [list $first]
        } else {
            lappend modes [list $first $partner]
            set left [lsearch -all -inline -exact -not $left $partner]
        }
    }
    set modes [lsort -command [list apply {{ends a b} {
        set x [expr {abs([lindex $ends [lindex $a 0] 1])}]
        set y [expr {abs([lindex $ends [lindex $b 0] 1])}]
        expr {$x < $y ? -1 : $x > $y ? 1 : [lindex $a 0] - [lindex $b 0]}
    }} $ends] $modes]

    set delays {}
    set undelayed {}
    set index 0
    foreach mode $modes {
        incr index
        set reasons {}
        set values {}
        foreach k $mode {
            set item [lindex $found $k]
            if {[dict get $item reason] ne ""} {
                lappend reasons "eigenvalue $k: [dict get $item reason]"
            }
            lappend values [dict get $item delay]
        }
        if {[llength $reasons] > 0} {
            lappend delays 0.0
            lappend undelayed "mode $index (eigenvalue[expr {[llength $mode] > 1 ? "s" : ""}] [join $mode { and }]): [join $reasons {; }]"
        } else {
            lappend delays [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
        }
    }
    set tau 0.0
    if {[llength $undelayed] == 0} {
        set tau [tcl::mathfunc::max {*}$delays]
    }
    return [dict create tau $tau delays $delays modes $modes undelayed $undelayed reason [join $undelayed {; }]]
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
proc melt::fit::section_top {analysis length section {most {}}} {
    variable most_section
    if {$most eq ""} {
        set most $most_section
    }
    set top {}
    foreach frequency [dict get $analysis frequencies] value [gamma $analysis $length] {
        if {$value * $section > $most} {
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
        width [dict get $net width] spacing [dict get $net spacing] \
        neighbour_width [dict get $net neighbour_width] \
        analysis $analysis top [section_top $analysis $length $section] \
        fit_top [section_top $analysis $length $section $melt::fit::fit_section]]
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

# width in hundredths of a micron, as the net names give it (0.28 um is 028)
proc melt::fit::hundredths {value} {
    set count [expr {round($value * 100.0)}]
    if {abs($count - $value * 100.0) > 1e-6} {
        error "$value um is not a whole number of hundredths of a micron"
    }
    return [format %03d $count]
}

# the nets of one layer in groups of equal width, spacing and neighbour
# width, each under the suffix of its figures: none for the layer's least
# width, then _wWWW, _sSSS and _nNNN for whatever departs from the least
# width, from the least spacing at that width and from the net's own width
proc melt::fit::width_groups {layer nets} {
    set groups {}
    foreach net $nets {
        foreach key {name width spacing neighbour_width} {
            if {![dict exists $net $key]} {
                error "a net of $layer has no $key"
            }
        }
        foreach key {width spacing neighbour_width} {
            set value [dict get $net $key]
            if {![string is double -strict $value] || !($value > 0)} {
                error "net [dict get $net name]: $key '$value' is not a positive number"
            }
        }
        dict lappend groups [list [dict get $net width] [dict get $net spacing] [dict get $net neighbour_width]] $net
    }
    if {[dict size $groups] == 0} {
        error "layer $layer has no nets"
    }
    set keys [lsort -real -index 0 [lsort -real -index 1 [lsort -real -index 2 [dict keys $groups]]]]
    set least_width [lindex $keys 0 0]
    set least_spacing {}
    foreach key $keys {
        lassign $key width spacing
        if {![dict exists $least_spacing $width]} {
            dict set least_spacing $width $spacing
        }
    }
    set result {}
    foreach key $keys {
        lassign $key width spacing neighbour
        set tag $layer
        if {$width != $least_width} {
            append tag _w[hundredths $width]
        }
        if {$spacing != [dict get $least_spacing $width]} {
            append tag _s[hundredths $spacing]
        }
        if {$neighbour != $width} {
            append tag _n[hundredths $neighbour]
        }
        if {[dict exists $result $tag]} {
            error "two groups of $layer nets take the name $tag"
        }
        dict set result $tag [dict create width $width spacing $spacing neighbour_width $neighbour \
            nets [dict get $groups $key]]
    }
    return $result
}

# per-unit-length R, ground C and coupling C of the victim at each fit width
# of each layer, from the vector fit of the longest kept fit net there, in
# the way that the surrogate takes its layer model at the least width
proc melt::fit::width_models {} {
    set kept [melt::nets::kept]
    set longest {}
    dict for {name net} [melt::nets::config] {
        if {[dict get $net use] ne "fit" || $name ni $kept} {
            continue
        }
        set key [list [dict get $net layer] [dict get $net width] [dict get $net spacing] [dict get $net neighbour_width]]
        if {![dict exists $longest $key] || [dict get $net length] > [dict get $longest $key length]} {
            dict set longest $key $net
        }
    }
    if {[dict size $longest] == 0} {
        error "no kept net is for the fit"
    }
    set keys [lsort -index 0 [lsort -real -index 1 [lsort -real -index 2 [lsort -real -index 3 [dict keys $longest]]]]]
    set models {}
    foreach key $keys {
        set net [dict get $longest $key]
        lappend models [dict merge [dict filter $net key layer width spacing neighbour_width] \
            [dict create net [dict get $net name] length_um [dict get $net length]] [width_model [dict get $net name]]]
    }
    return $models
}

# the victim's figures of a net, and its per-unit-length matrices of victim
# and neighbour under the key matrices
proc melt::fit::width_model {name} {
    set result [net_analysis $name]
    set fit [fit_remainder [dict get $result analysis] $name [dict get $result fit_top]]
    set fitted [fitted_per_unit_length $fit [dict get $result length]]
    return [dict merge [victim_figures $name $fitted] [dict create matrices $fitted]]
}

# the victim's figures from the Maxwell matrix, whose mutual term C12 is
# negative: ground C11 + C12 and coupling -C12
proc melt::fit::victim_figures {name fitted} {
    foreach key {resistance capacitance} {
        if {![dict exists $fitted $key] || [llength [dict get $fitted $key]] != 2
                || [llength [lindex [dict get $fitted $key] 0]] != 2} {
            error "net $name: the fitted $key is not a matrix of victim and neighbour"
        }
    }
    set resistance [lindex [dict get $fitted resistance] 0 0]
    set self [lindex [dict get $fitted capacitance] 0 0]
    set mutual [lindex [dict get $fitted capacitance] 0 1]
    foreach value [list $resistance $self $mutual] {
        if {![melt::finite $value]} {
            error "net $name: the fitted figure '$value' is not a number"
        }
    }
    if {!($resistance > 0) || !($self > 0) || $mutual > 0 || !($self + $mutual > 0)} {
        error [format "net %s: the fit gives R %.6g ohm/m, C11 %.6g F/m and C12 %.6g F/m, which is no line of a victim over ground beside a neighbour" \
            $name $resistance $self $mutual]
    }
    return [dict create resistance $resistance ground [expr {$self + $mutual}] coupling [expr {-$mutual}]]
}

# the models of width_models beside the technology file's hand figures for
# the same wire, in the extraction style of the net
proc melt::fit::width_checks {} {
    set path [melt::nets::tech_path]
    set rows {}
    foreach model [width_models] {
        set name [dict get $model net]
        set style [dict get [melt::nets::read_ext [file join [melt::nets::folder $name] $name.ext]] style]
        set hand [melt::nets::hand_line $path $style [dict get $model layer] [dict get $model width] [dict get $model spacing]]
        lappend rows [dict merge $model [dict create style $style hand $hand]]
    }
    return $rows
}

proc melt::fit::peer_analysis {} {
    return [analyse [melt::sweep::read_touchstone [melt::sweep::peer_touchstone_path]]]
}

# one figure for each group of a layer's nets that holds two lengths or more;
# a group of one net has no other length to agree with, so it gets a note in
# place of a figure and gates nothing
proc melt::fit::agreement_lines {layer analyses} {
    set lines {}
    dict for {tag group} [width_groups $layer $analyses] {
        set nets [dict get $group nets]
        if {[llength $nets] < 2} {
            lappend lines [format "no per_unit_length_disagreement_pct_%s: %s is the only net of %s at %s um width and %s um spacing, so there is no other length to agree with" \
                $tag [dict get [lindex $nets 0] name] $layer [dict get $group width] [dict get $group spacing]]
            continue
        }
        set worst [length_agreement $nets]
        lappend lines [format "per_unit_length_disagreement_pct_%s = %.4f" $tag [expr {[dict get $worst share] * 100}]]
    }
    return $lines
}

# the fit bench: one figure a group of nets of one width, and the passivity
# margin and the playback errors of each net's macromodel (melt_inv_4 at 100
# ps, melt_inv_8 and melt_inv_4 at 10 ps) from the summary of `melt macro`;
# a net whose macromodel failed prints no figures, so its rows fail
proc melt::fit::fit_bench {} {
    dict for {layer analyses} [layer_analyses] {
        foreach line [agreement_lines $layer $analyses] {
            puts $line
        }
    }
    set rows {}
    foreach row [melt::macro::read_summary] {
        dict set rows [dict get $row net] $row
    }
    foreach name [melt::nets::kept] {
        if {![dict exists $rows $name]} {
            puts stderr "net $name has no row in [melt::macro::summary_path]"
            continue
        }
        set row [dict get $rows $name]
        if {[dict get $row status] ne "ok"} {
            puts stderr "net $name: [dict get $row status]"
            continue
        }
        set playbacks {playback_melt_inv_4_100ps playback_melt_inv_8_10ps playback_melt_inv_4_10ps}
        foreach column [concat {margin block_margin} $playbacks] {
            if {![melt::finite [dict get $row $column]]} {
                error "net $name: the $column '[dict get $row $column]' in [melt::macro::summary_path] is not a number"
            }
        }
        puts [format "passivity_margin_%s = %.4g" $name [expr {min([dict get $row margin], [dict get $row block_margin])}]]
        puts [format "playback_error_%s = %.4f" $name [dict get $row playback_melt_inv_4_100ps]]
        foreach column [lrange $playbacks 1 end] {
            puts [format "%s_%s = %.4f" [string map {playback_ playback_error_} $column] $name [dict get $row $column]]
        }
    }

    # the lossy line from its Touchstone data, as `melt lossy` left it
    melt::lossy::bench
}

# the lossless bench: the time of flight from the tabulated data, and the
# macromodel of `melt macro` against the peer deck
proc melt::fit::lossless_bench {} {
    set analysis [peer_analysis]
    puts [format "time_of_flight_ns = %.5f" [expr {[dict get $analysis tau] * 1e9}]]
    set row [melt::macro::read_peer_summary]
    foreach column {time_of_flight_s difference_share margin block_margin} {
        if {![melt::finite [dict get $row $column]]} {
            error "[melt::macro::peer_summary_path]: the $column '[dict get $row $column]' is not a number"
        }
    }
    puts [format "macro_time_of_flight_ns = %.5f" [expr {[dict get $row time_of_flight_s] * 1e9}]]
    puts [format "macro_peer_difference_pct = %.5f" [expr {[dict get $row difference_share] * 100}]]
    puts [format "macro_passivity_margin = %.4g" [expr {min([dict get $row margin], [dict get $row block_margin])}]]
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

# per-unit-length R and the capacitance matrix from a fitted remainder: the
# series block at s = 0 and the slope of the shunt block there, each the
# negative of U over the length
proc melt::fit::fitted_per_unit_length {fit length} {
    set resistance [real_block [melt::fit::block [dict get $fit D] 12]]
    set capacitance [real_block [melt::fit::block [dict get $fit E] 21]]
    foreach pole [dict get $fit poles] residue [dict get $fit residues] {
        lassign $pole re im
        if {$im != 0.0} {
            error "the fit holds a complex pole ($re, $im)"
        }
        # r / (s - p) is -r / p at s = 0 and has slope -r / p^2 there
        set upper [real_block [melt::fit::block $residue 12]]
        set lower [real_block [melt::fit::block $residue 21]]
        set resistance [lmap row $resistance more $upper { lmap a $row b $more { expr {$a - $b / $re} } }]
        set capacitance [lmap row $capacitance more $lower { lmap a $row b $more { expr {$a - $b / ($re * $re)} } }]
    }
    set resistance [lmap row $resistance { lmap value $row { expr {-$value / $length} } }]
    set capacitance [lmap row $capacitance { lmap value $row { expr {-$value / $length} } }]
    return [dict create resistance $resistance capacitance $capacitance]
}

proc melt::fit::real_block {matrix} {
    lmap row $matrix { lmap value $row { lindex $value 0 } }
}

namespace eval melt::fit {
    # the remainder fit: the lowest order within the bound, relocations counted
    variable most_poles 12
    variable fit_bound 0.005
    variable relocations 20

    # a term of a block fit below this share of the block over the band is
    # rounding noise and is dropped
    variable negligible 1e-9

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

# one block of a 2n x 2n matrix; block 12 is the upper right
proc melt::fit::block {matrix which} {
    set n [expr {[llength $matrix] / 2}]
    lassign [split $which ""] row column
    set first_row [expr {($row - 1) * $n}]
    set first_column [expr {($column - 1) * $n}]
    set result {}
    foreach line [lrange $matrix $first_row [expr {$first_row + $n - 1}]] {
        lappend result [lrange $line $first_column [expr {$first_column + $n - 1}]]
    }
    return $result
}

# a 2n x 2n matrix from its two off-diagonal blocks
proc melt::fit::placed {upper lower} {
    set n [llength $upper]
    set zero [lrepeat $n {0.0 0.0}]
    set result {}
    foreach line $upper {
        lappend result [concat $zero $line]
    }
    foreach line $lower {
        lappend result [concat $line $zero]
    }
    return $result
}

# (X + X^T) / 2
proc melt::fit::symmetric {matrix} {
    set size [llength $matrix]
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set a [lindex $matrix $row $column]
            set b [lindex $matrix $column $row]
            lappend line [list [expr {([lindex $a 0] + [lindex $b 0]) / 2.0}] \
                [expr {([lindex $a 1] + [lindex $b 1]) / 2.0}]]
        }
        lappend result $line
    }
    return $result
}

# U_D: the slope of U between the last two frequencies, real part only,
# because e^(s U_D) has to be realised by delay lines; only its off-diagonal
# blocks are kept and each is made symmetric, as a reciprocal line has them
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
    return [placed [symmetric [block $slope 12]] [symmetric [block $slope 21]]]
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

# D + s E + sum R_k / (s - p_k) at one frequency
proc melt::fit::rational_at {model frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set size [llength [dict get $model D]]
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            lassign [lindex [dict get $model D] $row $column] re im
            lassign [lindex [dict get $model E] $row $column] e_re e_im
            set re [expr {$re - $omega * $e_im}]
            set im [expr {$im + $omega * $e_re}]
            foreach pole [dict get $model poles] residue [dict get $model residues] {
                lassign $pole p_re p_im
                lassign [lindex $residue $row $column] r_re r_im
                set a [expr {-$p_re}]
                set b [expr {$omega - $p_im}]
                set m [expr {$a * $a + $b * $b}]
                set re [expr {$re + ($r_re * $a + $r_im * $b) / $m}]
                set im [expr {$im + ($r_im * $a - $r_re * $b) / $m}]
            }
            lappend line [list $re $im]
        }
        lappend result $line
    }
    return $result
}

# the lowest order of one block within the bound, each frequency's error taken
# over the largest entry of that block of U
proc melt::fit::fit_block {frequencies values references name} {
    variable most_poles
    variable fit_bound
    variable relocations
    set tried {}
    set best {}
    set unconverged {}
    for {set order 0} {$order <= $most_poles} {incr order} {
        if {[catch {vectfit $frequencies $values $order $references} fit]} {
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
            return [dict merge $fit [dict create order $order error $worst tried $tried]]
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

# the block as -U, a series impedance or a shunt admittance, made positive
# real: D, E and the residue of each real pole positive semidefinite, with
# the negative eigenvalues of each set to zero, which is the passivity
# correction of section 4 of the reference below; a complex pair, whose
# condition is not so simple, is refused.  The share that each correction
# took, over the matrix's largest eigenvalue, is kept.
proc melt::fit::positive_real {fit name} {
    core
    set corrections {}
    set negated [list apply {{matrix} {
        lmap row $matrix { lmap value $row { list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}] } }
    }}]
    set clip [list apply {{negated matrix what} {
        set result [meltcore::clipped [{*}$negated $matrix]]
        set share [expr {[dict get $result largest] > 0 ? max(0.0, -[dict get $result least]) / [dict get $result largest] : 0.0}]
        list [{*}$negated [dict get $result matrix]] [list $what $share]
    }}]
    foreach key {D E} {
        lassign [{*}$clip $negated [dict get $fit $key] $key] matrix correction
        dict set fit $key $matrix
        lappend corrections {*}$correction
    }
    set residues {}
    foreach pole [dict get $fit poles] residue [dict get $fit residues] {
        if {[lindex $pole 1] != 0.0} {
            error "$name: the pole ($pole) is complex, and only real poles are made positive real"
        }
        lassign [{*}$clip $negated $residue "residue at [lindex $pole 0]"] matrix correction
        lappend residues $matrix
        lappend corrections {*}$correction
    }
    dict set fit residues $residues
    dict set fit corrections $corrections
    return $fit
}

# terms whose largest share of the block's reference over the band is below
# the rounding of the data are set to zero; the remainder of a lossless line
# is such noise, and realised it gives elements of 1e-14 ohm and 1e-23 F that
# stall the transient
proc melt::fit::negligible_dropped {fit frequencies references} {
    variable negligible
    set omegas [lmap frequency $frequencies { expr {2.0 * acos(-1) * $frequency} }]
    set low [tcl::mathfunc::min {*}$references]
    set share [list apply {{matrix weight} { expr {[melt::fit::largest $matrix] * $weight} }}]
    set dropped {}
    set most_slope 0.0
    foreach omega $omegas reference $references {
        set most_slope [expr {max($most_slope, $omega / $reference)}]
    }
    if {[{*}$share [dict get $fit D] [expr {1.0 / $low}]] < $negligible} {
        dict set fit D [zero_like [dict get $fit D]]
        lappend dropped D
    }
    if {[{*}$share [dict get $fit E] $most_slope] < $negligible} {
        dict set fit E [zero_like [dict get $fit E]]
        lappend dropped E
    }
    set poles {}
    set residues {}
    foreach pole [dict get $fit poles] residue [dict get $fit residues] {
        set most 0.0
        foreach omega $omegas reference $references {
            set most [expr {max($most, 1.0 / hypot([lindex $pole 0], $omega - [lindex $pole 1]) / $reference)}]
        }
        if {[{*}$share $residue $most] < $negligible} {
            lappend dropped "pole ($pole)"
            continue
        }
        lappend poles $pole
        lappend residues $residue
    }
    dict set fit poles $poles
    dict set fit residues $residues
    dict set fit dropped $dropped
    return $fit
}

proc melt::fit::zero_like {matrix} {
    lmap row $matrix { lmap value $row { list 0.0 0.0 } }
}

# vector fit of U_F = U - s U_D over the trusted band in the form of equation
# 20 of "Delay extraction-based passive macromodeling techniques for
# transmission line type interconnects characterized by tabulated multiport
# data": the series block 12 and the shunt block 21 apart, each with its own
# common poles, and the diagonal blocks zero.  U is taken at each frequency in
# the units of its own line impedance (the similarity diag(I, z I), which
# keeps the eigenvalues and makes both blocks equally large), so the error is
# each block's worst entry over its largest entry of U, and the diagonal
# blocks over the geometric mean of the two.  Residues, D and E are made
# symmetric, as the line is reciprocal.
proc melt::fit::fit_remainder {analysis {name "the data"} {top {}}} {
    variable fit_bound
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
        if {![complex_matrix $matrix] || [llength $matrix] % 2 != 0} {
            error "$name: U at $frequency Hz is not a matrix of complex numbers {re im} of even size"
        }
    }
    set delay [delay_part $analysis]
    if {$top ne ""} {
        set kept [llength [lmap frequency $frequencies { expr {$frequency <= $top ? 1 : [continue]} }]]
        if {$kept < 2} {
            error "$name: the band up to $top Hz holds $kept frequencies"
        }
        set frequencies [lrange $frequencies 0 [expr {$kept - 1}]]
        set matrices [lrange $matrices 0 [expr {$kept - 1}]]
    }
    set fitted [remainder $frequencies $matrices $delay]

    set blocks {}
    foreach which {12 21} {
        set references [lmap matrix $matrices { largest [block $matrix $which] }]
        foreach frequency $frequencies reference $references {
            if {!($reference > 0)} {
                error "$name: block $which of U is zero at $frequency Hz"
            }
        }
        dict set blocks references$which $references
    }
    foreach which {12 21} part {series shunt} {
        set references [dict get $blocks references$which]
        set fit [fit_block $frequencies [lmap matrix $fitted { block $matrix $which }] $references "$name ($part block)"]
        dict set fit D [symmetric [dict get $fit D]]
        dict set fit E [symmetric [dict get $fit E]]
        dict set fit residues [lmap residue [dict get $fit residues] { symmetric $residue }]
        set fit [positive_real $fit "$name ($part block)"]
        dict set blocks $which [negligible_dropped $fit $frequencies $references]
    }

    # the assembled model and its error after the symmetric parts are taken
    set upper [dict get $blocks 12]
    set lower [dict get $blocks 21]
    set size [llength [lindex $matrices 0]]
    set zero [lrepeat [expr {$size / 2}] [lrepeat [expr {$size / 2}] {0.0 0.0}]]
    set poles [concat [dict get $upper poles] [dict get $lower poles]]
    set residues [concat \
        [lmap residue [dict get $upper residues] { placed $residue $zero }] \
        [lmap residue [dict get $lower residues] { placed $zero $residue }]]
    set model [dict create poles $poles residues $residues \
        D [placed [dict get $upper D] [dict get $lower D]] E [placed [dict get $upper E] [dict get $lower E]]]

    set errors {}
    foreach frequency $frequencies matrix $fitted upper_reference [dict get $blocks references12] \
        lower_reference [dict get $blocks references21] {
        set value [rational_at $model $frequency]
        set shares [list \
            [expr {[difference [block $value 12] [block $matrix 12]] / $upper_reference}] \
            [expr {[difference [block $value 21] [block $matrix 21]] / $lower_reference}] \
            [expr {max([largest [block $matrix 11]], [largest [block $matrix 22]]) / sqrt($upper_reference * $lower_reference)}]]
        lappend errors [tcl::mathfunc::max {*}$shares]
    }
    set worst [tcl::mathfunc::max {*}$errors]
    if {!($worst < $fit_bound)} {
        error [format "%s: the positive-real fit misses U by %.3g %%, more than %.2f %%" \
            $name [expr {$worst * 100}] [expr {$fit_bound * 100}]]
    }

    # A delayed model carries its proportional terms in U_D, which the T
    # elements realise.  Lumped, the residual shunt term of the lossy line
    # case (0.02 % of its capacitance) stood as C / 2m to ground and -C / 4m
    # across each series resistance, nodes of a fraction of a picosecond on
    # which the trapezoidal rule rang after every breakpoint, and the step
    # crawled.  s E and s U_D are terms of one kind, so U is unchanged.
    set joined [zero_like [dict get $model E]]
    if {[largest $delay] > 0} {
        set joined [dict get $model E]
        set delay [lmap row $delay more $joined {
            lmap a $row b $more { list [expr {[lindex $a 0] + [lindex $b 0]}] 0.0 }
        }]
        dict set model E [zero_like $joined]
    }
    return [dict merge $model [dict create U_D $delay joined $joined errors $errors error $worst top [lindex $frequencies end] \
        corrections [list [dict get $upper corrections] [dict get $lower corrections]] \
        order [llength $poles] orders [list [dict get $upper order] [dict get $lower order]] \
        tried [list [dict get $upper tried] [dict get $lower tried]] \
        iterations [list [dict get $upper iterations] [dict get $lower iterations]]]]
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
# and the blocks: a check on the imaginary axis alone passes a series block
# with a negative proportional term, whose Y has a pole in the right half
# plane, so each block as -U must be positive real as well: D, E and the
# residue of each real pole positive semidefinite
proc melt::fit::passivity {model m frequencies} {
    variable passive_bound
    core
    set sweep [check_frequencies $frequencies]
    set result [meltcore::passivity $model $m $sweep]
    set margin [dict get $result margin]
    set blocks [block_margin $model]
    return [dict create margin $margin frequency [dict get $result frequency] \
        block_margin [dict get $blocks margin] block_item [dict get $blocks item] \
        passive [expr {[within $margin] && [within [dict get $blocks margin]]}] \
        points [llength $sweep] low [lindex $sweep 0] high [lindex $sweep end]]
}

proc melt::fit::within {margin} {
    variable passive_bound
    expr {$margin >= -$passive_bound}
}

# the least eigenvalue over the largest of each matrix of both blocks as -U
proc melt::fit::block_margin {model} {
    core
    set worst [dict create margin 0.0 item none]
    set items {}
    foreach key {D E} {
        foreach which {12 21} {
            lappend items [list "$key of block $which" [block [dict get $model $key] $which]]
        }
    }
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        if {[lindex $pole 1] != 0.0} {
            return [dict create margin -Inf item "the complex pole ($pole)"]
        }
        if {!([lindex $pole 0] < 0)} {
            return [dict create margin -Inf item "the pole ($pole) outside the left half plane"]
        }
        foreach which {12 21} {
            lappend items [list "the residue at [lindex $pole 0] in block $which" [block $residue $which]]
        }
    }
    foreach item $items {
        lassign $item name matrix
        set negated [lmap row $matrix { lmap value $row { list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}] } }]
        if {[catch {meltcore::clipped [symmetric $negated]} result]} {
            error "$name: $result"
        }
        if {[dict get $result largest] == 0.0} {
            continue
        }
        set share [expr {[dict get $result least] / [dict get $result largest]}]
        if {$share < [dict get $worst margin]} {
            set worst [dict create margin $share item $name]
        }
    }
    return $worst
}
