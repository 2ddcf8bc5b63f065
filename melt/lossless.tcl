namespace eval melt::lossless {
    # the bench: one output grid for both runs, and the same bound on the step
    variable step 0.05e-9
    variable stop 200e-9

    # Sparse 1.3 chooses its pivots once, at the operating point, where the
    # states of undamped poles have no diagonal; it then factors a rational
    # model almost dense, so both runs use KLU unless set to sparse
    variable solver klu

    # conductor 1 near and far, conductor 2 near and far (a1 b1 a2 b2)
    variable nodes {2 9 17 10}
    variable source VS

    # Y of the peer is held as near ends, then far ends
    variable ports {a1 a2 b1 b2}
    variable header {a1 b1 a2 b2}

    # the conventional fit: these orders in turn until one is within the
    # bound, then every order up from the last of them that missed
    variable orders {10 20 40 60 80 100 120}
    variable fit_bound 0.005
    variable relocations 20

    # each state is scaled by its pole's magnitude, but never by less than
    # this share of the fastest pole, so that a pole at or near s = 0 keeps
    # its node voltage well above the voltage tolerance of ngspice
    variable least_scale 1e-3

    # the written subcircuit against its rational model, in an AC analysis
    variable realise_bound 1e-6
}

proc melt::lossless::folder {} {
    return [file join $::melt::build lossless]
}

proc melt::lossless::words {line} {
    return [regexp -all -inline {\S+} $line]
}

# source and terminations of the mended peer, and the source's step
proc melt::lossless::drive {path} {
    variable source
    set lines {}
    set amplitude {}
    foreach line [lrange [split [melt::read_text $path "lossless peer"] \n] 1 end] {
        set words [words $line]
        set element [string toupper [lindex $words 0]]
        if {[llength $words] == 0 || $element ni $::melt::sweep::peer_drop} {
            continue
        }
        if {[dict exists $lines $element]} {
            error "$path: $element is given twice"
        }
        dict set lines $element [string trim $line]
        if {$element eq [string toupper $source]} {
            if {![regexp -nocase {pulse\s*\(([^)]*)\)} $line -> values]} {
                error "$path: source $source is not a PULSE: '[string trim $line]'"
            }
            lassign [words $values] low high
            foreach value [list $low $high] {
                if {![melt::finite $value]} {
                    error "$path: source $source has '$value' for a pulse level"
                }
            }
            set amplitude [expr {abs($high - $low)}]
            if {$amplitude == 0} {
                error "$path: source $source pulses from $low V to $high V"
            }
        }
    }
    foreach element $::melt::sweep::peer_drop {
        if {![dict exists $lines $element]} {
            error "$path: no $element"
        }
    }
    return [dict create lines [join [dict values $lines] \n] amplitude $amplitude]
}

proc melt::lossless::bench_deck {title drive circuit} {
    variable step
    variable stop
    variable nodes
    variable solver
    if {$solver ni {klu sparse}} {
        error "solver '$solver' is neither klu nor sparse"
    }
    set fields [dict create TITLE "* $title" DRIVE $drive CIRCUIT $circuit SOLVER $solver \
        STEP [melt::deck::number $step] STOP [melt::deck::number $stop] \
        MOST_POINTS [melt::playback::most_points $stop $step] \
        MINBREAK [melt::deck::number [expr {$step * $melt::playback::minbreak_share}]] \
        VECTORS [join [lmap node $nodes { format v(%s) $node }]]]
    return [melt::deck::fill [melt::deck::template peer] $fields]
}

# the text of a subcircuit file, which must define NAME with four ports;
# the text goes into the deck, so that a changed file is never taken as done
proc melt::lossless::subckt_text {path name} {
    set text [melt::read_text $path subcircuit]
    set ports {}
    set found 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set words [words $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $name]} {
            set found 1
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            break
        }
    }
    if {!$found} {
        error "$path: no .subckt $name"
    }
    if {[llength $ports] != 4} {
        error "$path: .subckt $name has [llength $ports] ports, not 4 (a1 b1 a2 b2)"
    }
    return [string trim $text]
}

# the peer's own line as a subcircuit, ports in the order a1 b1 a2 b2
proc melt::lossless::peer_subckt {} {
    variable nodes
    set name modal_peer_line
    set circuit [melt::sweep::peer_circuit [melt::sweep::mend_peer]]
    set path [file join [folder] $name.sp]
    melt::write_text $path ".subckt $name [join $nodes]\n$circuit\n.ends $name\n"
    return [list $path $name]
}

# time and node voltages of a run, every node of the bench present
proc melt::lossless::read_nodes {path nodes} {
    set lines [split [string trim [melt::read_text $path "node voltages"]] \n]
    set header [string tolower [words [lindex $lines 0]]]
    if {[lindex $header 0] ne "time"} {
        error "$path: the first column is '[lindex $header 0]', not time"
    }
    set columns {}
    foreach node $nodes {
        set column [lsearch -exact $header [string tolower v($node)]]
        if {$column < 0} {
            error "$path: no column v($node)"
        }
        dict set columns $node $column
    }
    set times {}
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [words $line]
        if {[llength $words] != [llength $header]} {
            error "$path, line $number: [llength $words] fields, not [llength $header]"
        }
        foreach word $words {
            if {![melt::finite $word]} {
                error "$path, line $number: '$word' is not a number"
            }
        }
        lappend times [lindex $words 0]
        dict for {node column} $columns {
            dict lappend values $node [lindex $words $column]
        }
    }
    if {[llength $times] == 0} {
        error "$path: no time points"
    }
    return [dict create times $times values $values]
}

# the CPU time that ngspice gives for its analysis
proc melt::lossless::cpu_time {log} {
    set text [melt::read_text $log "ngspice log"]
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)\s*$} $text -> value]} {
        error "$log: no 'Total analysis time' figure"
    }
    if {![melt::finite $value]} {
        error "$log: the total analysis time '$value' is not a number"
    }
    return $value
}

proc melt::lossless::read_run {job} {
    variable nodes
    melt::ngspice::read_log $job
    set dir [melt::ngspice::folder $job]
    set run [read_nodes [file join $dir nodes.txt] $nodes]
    dict set run cpu [cpu_time [file join $dir ngspice.log]]
    return $run
}

# largest difference of any node at any time, over the source's step
proc melt::lossless::worst_difference {first second amplitude {nodes {}} {step {}}} {
    if {$nodes eq ""} {
        set nodes $melt::lossless::nodes
    }
    if {$step eq ""} {
        set step $melt::lossless::step
    }
    if {!([string is double -strict $amplitude] && $amplitude > 0)} {
        error "the source step '$amplitude' is not above zero"
    }
    set times [dict get $first times]
    if {[llength $times] != [llength [dict get $second times]]} {
        error "the runs have [llength $times] and [llength [dict get $second times]] time points"
    }
    foreach a $times b [dict get $second times] {
        if {abs($a - $b) > 1e-6 * $step} {
            error "the runs are on different time grids: $a s against $b s"
        }
    }
    set worst [dict create difference -1.0]
    foreach node $nodes {
        foreach time $times a [dict get $first values $node] b [dict get $second values $node] {
            set difference [expr {abs($a - $b)}]
            if {$difference > [dict get $worst difference]} {
                set worst [dict create difference $difference node $node time $time]
            }
        }
    }
    dict set worst share [expr {[dict get $worst difference] / $amplitude}]
    return $worst
}

# the peer bench run with the peer's own line and with the subcircuit in its
# place; the worst node difference and each run's CPU time
proc melt::lossless::playback {path name} {
    variable nodes
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "subcircuit name '$name' is not a plain identifier"
    }
    set text [subckt_text $path $name]
    set peer [melt::sweep::mend_peer]
    set drive [drive $peer]
    set model lossless_model_$name
    set jobs [dict create \
        lossless_peer [bench_deck "peer bench, modal-decomposition line" [dict get $drive lines] \
            [melt::sweep::peer_circuit $peer]] \
        $model [bench_deck "peer bench, line replaced by $name" [dict get $drive lines] \
            "$text\nXline [join $nodes] $name"]]
    melt::ngspice::run $jobs
    set reference [read_run lossless_peer]
    set replaced [read_run $model]
    set worst [worst_difference $reference $replaced [dict get $drive amplitude]]
    return [dict merge $worst [dict create peer_cpu [dict get $reference cpu] model_cpu [dict get $replaced cpu]]]
}

# the fit of least worst error
proc melt::lossless::least_error {fits} {
    if {[llength $fits] == 0} {
        error "no fit to choose from"
    }
    set best {}
    foreach fit $fits {
        if {$best eq "" || [dict get $fit error] < [dict get $best error]} {
            set best $fit
        }
    }
    return $best
}

proc melt::lossless::vectfit {frequencies matrices order} {
    variable relocations
    melt::fit::core
    return [meltcore::vectfit $frequencies $matrices $order $relocations]
}

# one order of the conventional fit and its worst error over Y
proc melt::lossless::fit_order {fitter data order} {
    if {[catch {{*}$fitter [dict get $data frequencies] [dict get $data matrices] $order} fit]} {
        error "conventional fit of order $order: $fit"
    }
    if {[catch {dict get $fit errors} errors] || [llength $errors] == 0} {
        error "conventional fit of order $order gives no errors"
    }
    foreach value $errors {
        if {![melt::finite $value] || $value < 0} {
            error "conventional fit of order $order gives the error '$value'"
        }
    }
    return [dict merge $fit [dict create order $order error [tcl::mathfunc::max {*}$errors]]]
}

# conventional fit of Y at its least order within the bound; the error
# need not fall steadily between two coarse orders, so the orders between
# are stepped through one at a time rather than bisected
proc melt::lossless::fit_orders {data {fitter melt::lossless::vectfit}} {
    variable orders
    variable fit_bound
    set previous 0
    foreach order $orders {
        if {![string is integer -strict $order] || $order <= $previous} {
            error "the orders '$orders' of the conventional fit are not rising positive integers"
        }
        set previous $order
    }

    # coarse pass
    set fits {}
    set missed {}
    set passed {}
    foreach order $orders {
        set fit [fit_order $fitter $data $order]
        lappend fits $fit
        if {[dict get $fit error] < $fit_bound} {
            set passed $order
            break
        }
        set missed $order
    }

    # fine pass
    if {$passed ne "" && $missed ne ""} {
        for {set order [expr {$missed + 1}]} {$order < $passed} {incr order} {
            set fit [fit_order $fitter $data $order]
            lappend fits $fit
            if {[dict get $fit error] < $fit_bound} {
                break
            }
        }
    }

    set best {}
    foreach fit $fits {
        if {[dict get $fit error] < $fit_bound && ([dict size $best] == 0 || [dict get $fit order] < [dict get $best order])} {
            set best $fit
        }
    }
    set within [expr {[dict size $best] > 0}]
    if {!$within} {
        set best [least_error $fits]
    }
    set tried [lmap fit $fits { dict filter $fit key order error converged iterations }]
    return [dict merge $best [dict create tried $tried within $within]]
}

proc melt::lossless::number {value} {
    return [format %.17g $value]
}

# poles and residues as terms: a real pole, or a complex pair by its member
# of positive imaginary part, whose conjugate must follow it
proc melt::lossless::terms {model size} {
    foreach key {poles residues D E} {
        if {![dict exists $model $key]} {
            error "the rational model has no $key"
        }
    }
    set poles [dict get $model poles]
    set residues [dict get $model residues]
    if {[llength $poles] != [llength $residues]} {
        error "the rational model has [llength $poles] poles and [llength $residues] residues"
    }
    foreach key {D E} {
        if {![melt::fit::complex_matrix [dict get $model $key]] || [llength [dict get $model $key]] != $size} {
            error "$key of the rational model is not a $size x $size matrix of {re im}"
        }
    }
    set terms {}
    for {set k 0} {$k < [llength $poles]} {incr k} {
        set pole [lindex $poles $k]
        set residue [lindex $residues $k]
        if {![melt::fit::complex_matrix $residue] || [llength $residue] != $size} {
            error "residue [expr {$k + 1}] is not a $size x $size matrix of {re im}"
        }
        lassign $pole re im
        if {![melt::finite $re] || ![melt::finite $im]} {
            error "pole [expr {$k + 1}] '$pole' is not a complex number"
        }
        if {$re > 0} {
            error "pole [expr {$k + 1}] ($re, $im) lies in the right half plane"
        }
        if {$im == 0} {
            foreach row $residue {
                foreach value $row {
                    if {[lindex $value 1] != 0} {
                        error "pole [expr {$k + 1}] is real but its residue is complex"
                    }
                }
            }
            lappend terms [list real $re 0.0 $residue]
            continue
        }
        set partner [lindex $poles $k+1]
        if {$im < 0 || [lindex $partner 0] != $re || [lindex $partner 1] != -$im} {
            error "pole [expr {$k + 1}] ($re, $im) is not followed by its conjugate"
        }
        lappend terms [list pair $re $im $residue]
        incr k
    }
    return $terms
}

# an ngspice subcircuit of Y(s) = D + s E + sum R_k / (s - p_k): each pole
# and driving port j has the states x = a v_j / (s - p) on nodes with a
# capacitor 1/a, a real pole one node, a pair the real and imaginary parts
proc melt::lossless::realise {model name ports {header {}}} {
    variable least_scale
    if {$header eq ""} {
        set header $ports
    }
    if {[lsort $header] ne [lsort $ports] || [llength [lsort -unique $ports]] != [llength $ports]} {
        error "the subcircuit ports '$header' are not the ports '$ports' of Y"
    }
    set size [llength $ports]
    set terms [terms $model $size]
    set fastest 0.0
    foreach term $terms {
        lassign $term kind re im
        set fastest [expr {max($fastest, hypot($re, $im))}]
    }
    set floor [expr {$least_scale * $fastest}]
    set lines [list ".subckt $name [join $header]"]

    # constant term
    set D [dict get $model D]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            set value [lindex $D $i $j 0]
            if {$value != 0} {
                lappend lines "gd[expr {$i + 1}]_[expr {$j + 1}] [lindex $ports $i] 0 [lindex $ports $j] 0 [number $value]"
            }
        }
    }

    # proportional term: capacitors for its symmetric part
    set E [dict get $model E]
    for {set i 0} {$i < $size} {incr i} {
        set ground 0.0
        for {set j 0} {$j < $size} {incr j} {
            set ground [expr {$ground + ([lindex $E $i $j 0] + [lindex $E $j $i 0]) / 2.0}]
        }
        if {$ground != 0} {
            lappend lines "ce[expr {$i + 1}]_[expr {$i + 1}] [lindex $ports $i] 0 [number $ground]"
        }
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set value [expr {-([lindex $E $i $j 0] + [lindex $E $j $i 0]) / 2.0}]
            if {$value != 0} {
                lappend lines "ce[expr {$i + 1}]_[expr {$j + 1}] [lindex $ports $i] [lindex $ports $j] [number $value]"
            }
        }
    }

    # antisymmetric part: the current of a capacitor driven by a copy of the
    # port voltage, mirrored into the other ports
    for {set j 0} {$j < $size} {incr j} {
        set column {}
        set largest 0.0
        for {set i 0} {$i < $size} {incr i} {
            set value [expr {([lindex $E $i $j 0] - [lindex $E $j $i 0]) / 2.0}]
            lappend column $value
            set largest [expr {max($largest, abs($value))}]
        }
        if {$largest == 0} {
            continue
        }
        set port [expr {$j + 1}]
        lappend lines "eed$port ed$port 0 [lindex $ports $j] 0 1" "cd$port ed$port md$port [number $largest]" \
            "vd$port md$port 0 0"
        for {set i 0} {$i < $size} {incr i} {
            set value [lindex $column $i]
            if {$value != 0} {
                lappend lines "fe[expr {$i + 1}]_$port [lindex $ports $i] 0 vd$port [number [expr {$value / $largest}]]"
            }
        }
    }

    # poles
    for {set j 0} {$j < $size} {incr j} {
        set driver [lindex $ports $j]
        set state 0
        foreach term $terms {
            lassign $term kind re im residue
            set scale [expr {max(hypot($re, $im), $floor)}]
            if {$scale == 0} {
                set scale 1.0
            }
            set first x[expr {$j + 1}]_[incr state]
            lappend lines "c$first $first 0 [number [expr {1.0 / $scale}]]"
            if {$re != 0} {
                lappend lines "gl$first $first 0 $first 0 [number [expr {-$re / $scale}]]"
            }
            lappend lines "gi$first 0 $first $driver 0 1"
            if {$kind eq "real"} {
                for {set i 0} {$i < $size} {incr i} {
                    set value [lindex $residue $i $j 0]
                    if {$value != 0} {
                        lappend lines "go[expr {$i + 1}]_$first [lindex $ports $i] 0 $first 0 [number [expr {$value / $scale}]]"
                    }
                }
                continue
            }
            set second x[expr {$j + 1}]_[incr state]
            lappend lines "c$second $second 0 [number [expr {1.0 / $scale}]]"
            if {$re != 0} {
                lappend lines "gl$second $second 0 $second 0 [number [expr {-$re / $scale}]]"
            }
            lappend lines "gc$first $first 0 $second 0 [number [expr {$im / $scale}]]" \
                "gc$second 0 $second $first 0 [number [expr {$im / $scale}]]"
            for {set i 0} {$i < $size} {incr i} {
                lassign [lindex $residue $i $j] real imaginary
                if {$real != 0} {
                    lappend lines "go[expr {$i + 1}]_$first [lindex $ports $i] 0 $first 0 [number [expr {2.0 * $real / $scale}]]"
                }
                if {$imaginary != 0} {
                    lappend lines "go[expr {$i + 1}]_$second [lindex $ports $i] 0 $second 0 [number [expr {-2.0 * $imaginary / $scale}]]"
                }
            }
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Y of a written subcircuit from an ngspice AC analysis: each port driven
# in turn with the others shorted, one analysis a frequency
proc melt::lossless::ac_response {text name ports header frequencies job} {
    set size [llength $ports]
    set sources {}
    set currents {}
    for {set k 1} {$k <= $size} {incr k} {
        lappend sources "vport$k [lindex $ports $k-1] 0 DC 0 AC 0"
        lappend currents i(vport$k)
    }
    set steps {}
    for {set k 1} {$k <= $size} {incr k} {
        lappend steps "alter vport$k acmag = 1"
        foreach frequency $frequencies {
            set value [melt::deck::number $frequency]
            lappend steps "ac lin 1 $value $value" "wrdata column$k.txt [join $currents]"
        }
        lappend steps "alter vport$k acmag = 0"
    }
    set deck [melt::deck::fill [melt::deck::template rational_ac] [dict create \
        TITLE "* AC response of $name" CIRCUIT "[string trim $text]\nXmodel [join $header] $name" \
        SOURCES [join $sources \n] STEPS [join $steps \n]]]
    melt::ngspice::run [dict create $job $deck]
    melt::ngspice::read_log $job

    set entries {}
    for {set k 1} {$k <= $size} {incr k} {
        set path [file join [melt::ngspice::folder $job] column$k.txt]
        set lines [split [string trim [melt::read_text $path "AC column"]] \n]
        if {[llength $lines] != [llength $frequencies]} {
            error "$path: [llength $lines] lines for [llength $frequencies] frequencies"
        }
        foreach line $lines frequency $frequencies {
            set words [words $line]
            if {[llength $words] != 3 * $size} {
                error "$path: garbled line '$line'"
            }
            foreach word $words {
                if {![melt::finite $word]} {
                    error "$path: '$word' is not a number in line '$line'"
                }
            }
            if {abs([lindex $words 0] - $frequency) > 1e-6 * $frequency} {
                error "$path: frequency [lindex $words 0] Hz where $frequency Hz was asked"
            }
            for {set row 0} {$row < $size} {incr row} {
                set at [expr {3 * $row + 1}]
                dict set entries $frequency $row [expr {$k - 1}] \
                    [list [expr {-[lindex $words $at]}] [expr {-[lindex $words $at+1]}]]
            }
        }
    }
    set result {}
    foreach frequency $frequencies {
        set matrix {}
        for {set row 0} {$row < $size} {incr row} {
            set values {}
            for {set column 0} {$column < $size} {incr column} {
                lappend values [dict get $entries $frequency $row $column]
            }
            lappend matrix $values
        }
        lappend result $matrix
    }
    return $result
}

# worst difference of the written subcircuit from its model, as a share of
# the model's largest entry at each frequency
proc melt::lossless::realise_error {model text name ports header frequencies job} {
    set worst 0.0
    foreach frequency $frequencies found [ac_response $text $name $ports $header $frequencies $job] {
        set exact [melt::fit::rational_at $model $frequency]
        set share [expr {[melt::fit::difference $found $exact] / [melt::fit::largest $exact]}]
        set worst [expr {max($worst, $share)}]
    }
    return $worst
}

# the peer's Y fitted without delay extraction, realised and played back
proc melt::lossless::conventional {} {
    variable ports
    variable header
    variable realise_bound
    set data [melt::sweep::read_touchstone [melt::sweep::peer_touchstone_path]]
    if {[dict get $data ports] != [llength $ports]} {
        error "the peer's Y has [dict get $data ports] ports, not [llength $ports]"
    }
    set fit [fit_orders $data]
    set name conventional_line
    set text [realise $fit $name $ports $header]
    set path [file join [folder] $name.sp]
    melt::write_text $path $text

    set frequencies [dict get $data frequencies]
    set check [list [lindex $frequencies 0] [lindex $frequencies [expr {[llength $frequencies] / 2}]] [lindex $frequencies end]]
    set realised [realise_error $fit $text $name $ports $header $check lossless_conventional_ac]
    if {$realised > $realise_bound} {
        error [format "%s: the written subcircuit departs from its fit by %.3g of the largest entry in AC" $path $realised]
    }
    set result [playback $path $name]
    return [dict merge $result [dict create order [dict get $fit order] error [dict get $fit error] \
        converged [dict get $fit converged] within [dict get $fit within] tried [dict get $fit tried] \
        realised $realised path $path]]
}
