namespace eval melt::sweep {
    # RC nets: their eigenvalue phase grows as the square root of frequency
    variable rc_grid {dec 40 1e6 200e9}

    variable ports 4

    # the lossless peer: a step of at most 1 / (8 tau), 8 MHz for its 15.58 ns
    variable lossless_grid {lin 250 4e6 1e9}

    # the peer's near ends (conductors 1 and 2) and far ends
    variable peer_ports {2 17 9 10}

    # the peer's source and terminations, which the sweep replaces by its ports
    variable peer_drop {VS RS RL RFE RNE}
}

proc melt::sweep::analysis {grid} {
    lassign $grid kind count start stop
    if {$kind ni {dec lin} || [llength $grid] != 4} {
        error "sweep grid '$grid' is not {dec|lin COUNT START STOP}"
    }
    foreach value [list $count $start $stop] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sweep grid '$grid' holds '$value', which is not a positive number"
        }
    }
    if {$stop <= $start} {
        error "sweep grid '$grid' stops before it starts"
    }
    return "ac $kind $count $start $stop"
}

# one session: each port in turn driven by 1 V, the others shorted
proc melt::sweep::deck {title circuit nodes grid} {
    if {[llength $nodes] != 4} {
        error "a sweep takes 4 port nodes, not [llength $nodes]"
    }
    set fields [dict create TITLE "* $title" CIRCUIT $circuit ANALYSIS [analysis $grid]]
    foreach node $nodes index {1 2 3 4} {
        dict set fields PORT$index $node
    }
    return [melt::deck::fill [melt::deck::template sweep] $fields]
}

# the circuit of an extracted net; ports are near ends first, victim first
proc melt::sweep::net_circuit {name} {
    set path [melt::nets::netlist_path $name]
    melt::nets::read_netlist $path
    return [list "[string trim [melt::read_text $path]]\nXNET p1 p3 p2 p4 $name" {p1 p2 p3 p4}]
}

# Y from the four columns that a session leaves: the current into port k
# when port j is driven is minus the current of its source
proc melt::sweep::read_columns {dir} {
    variable ports
    set frequencies {}
    set matrices {}
    for {set column 0} {$column < $ports} {incr column} {
        set path [file join $dir column[expr {$column + 1}].txt]
        set lines [split [string trim [melt::read_text $path "sweep column"]] \n]
        if {$column == 0} {
            set count [llength $lines]
        } elseif {[llength $lines] != $count} {
            error "$path: [llength $lines] frequencies, not $count as in column 1"
        }
        set index 0
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 3 * $ports} {
                error "$path: garbled line '$line'"
            }
            foreach word $words {
                if {![melt::finite $word]} {
                    error "$path: '$word' is not a number in line '$line'"
                }
            }
            set frequency [lindex $words 0]
            for {set row 0} {$row < $ports} {incr row} {
                if {[lindex $words [expr {3 * $row}]] != $frequency} {
                    error "$path: the vectors of line '$line' are at different frequencies"
                }
            }
            if {$column == 0} {
                lappend frequencies $frequency
            } elseif {abs($frequency - [lindex $frequencies $index]) > 1e-9 * $frequency} {
                error "$path: frequency $frequency where column 1 has [lindex $frequencies $index]"
            }
            for {set row 0} {$row < $ports} {incr row} {
                set re [expr {-[lindex $words [expr {3 * $row + 1}]]}]
                set im [expr {-[lindex $words [expr {3 * $row + 2}]]}]
                dict set entries $index $row $column [list $re $im]
            }
            incr index
        }
    }
    for {set index 0} {$index < $count} {incr index} {
        set matrix {}
        for {set row 0} {$row < $ports} {incr row} {
            set values {}
            for {set column 0} {$column < $ports} {incr column} {
                lappend values [dict get $entries $index $row $column]
            }
            lappend matrix $values
        }
        lappend matrices $matrix
    }
    return [dict create frequencies $frequencies matrices $matrices]
}

# Touchstone 1.0, Y in siemens (reference 1 ohm), real and imaginary parts
proc melt::sweep::touchstone_text {data comment} {
    set lines [list "! $comment" "# HZ Y RI R 1"]
    foreach frequency [dict get $data frequencies] matrix [dict get $data matrices] {
        set first 1
        foreach row $matrix {
            set words [expr {$first ? [list [format %.17g $frequency]] : [list " "]}]
            foreach value $row {
                lappend words [format %.17g [lindex $value 0]] [format %.17g [lindex $value 1]]
            }
            lappend lines [join $words " "]
            set first 0
        }
    }
    return "[join $lines \n]\n"
}

proc melt::sweep::read_touchstone {path} {
    if {![regexp {\.y(\d+)p$} $path -> ports]} {
        error "$path: a Touchstone file of Y data must end in .yNp"
    }
    set text [melt::read_text $path Touchstone]
    set option {}
    set numbers {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$option ne ""} {
                error "$path, line $number: a second option line"
            }
            set option [string toupper [regexp -all -inline {\S+} [string range $line 1 end]]]
            if {$option ne {HZ Y RI R 1}} {
                error "$path, line $number: option line '# [join $option]', not '# HZ Y RI R 1'"
            }
            continue
        }
        if {$option eq ""} {
            error "$path, line $number: data before the option line"
        }
        foreach word [regexp -all -inline {\S+} $line] {
            if {![melt::finite $word]} {
                error "$path, line $number: '$word' is not a number"
            }
            lappend numbers $word
        }
    }
    if {$option eq ""} {
        error "$path: no option line"
    }
    set size [expr {1 + 2 * $ports * $ports}]
    if {[llength $numbers] == 0 || [llength $numbers] % $size != 0} {
        error "$path: [llength $numbers] numbers do not make whole frequencies of $ports ports ($size numbers each)"
    }
    set frequencies {}
    set matrices {}
    for {set first 0} {$first < [llength $numbers]} {incr first $size} {
        set frequency [lindex $numbers $first]
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            error "$path: frequency $frequency does not rise"
        }
        lappend frequencies $frequency
        set matrix {}
        for {set row 0} {$row < $ports} {incr row} {
            set values {}
            for {set column 0} {$column < $ports} {incr column} {
                set at [expr {$first + 1 + 2 * ($row * $ports + $column)}]
                lappend values [list [lindex $numbers $at] [lindex $numbers $at+1]]
            }
            lappend matrix $values
        }
        lappend matrices $matrix
    }
    return [dict create frequencies $frequencies matrices $matrices ports $ports]
}

proc melt::sweep::touchstone_path {name} {
    return [file join [melt::nets::folder $name] $name.y4p]
}

proc melt::sweep::job_name {name} {
    return sweep_$name
}

# one session a net, every kept net unless some are named
proc melt::sweep::run {names} {
    variable rc_grid
    if {[llength $names] == 0} {
        set names [melt::nets::kept]
    }
    set jobs {}
    foreach name $names {
        if {$name ni [melt::nets::kept]} {
            error "net $name is not among the nets that passed the resistance check of `melt nets`"
        }
        lassign [net_circuit $name] circuit ports
        dict set jobs [job_name $name] [deck "AC sweep of $name" $circuit $ports $rc_grid]
    }
    melt::ngspice::run $jobs
    foreach name $names {
        set job [job_name $name]
        melt::ngspice::read_log $job
        set data [read_columns [melt::ngspice::folder $job]]
        set path [touchstone_path $name]
        melt::write_text $path [touchstone_text $data "$name, Y of victim and neighbour, near ends (ports 1, 2) then far ends (ports 3, 4), from ngspice ([join $rc_grid])"]
        puts "wrote $path ([llength [dict get $data frequencies]] frequencies)"
    }
}

proc melt::sweep::lossless_folder {} {
    return [file join $::melt::build lossless]
}

# the modal-decomposition peer, copied from the reference's scan into
# tests/fixtures/ and mended by its patch
proc melt::sweep::mend_peer {} {
    if {[auto_execok patch] eq ""} {
        error "patch is not on PATH"
    }
    set fixtures [file join $::melt::root tests fixtures]
    set copy [file join $fixtures modal_peer.cir]
    set mending [file join $fixtures modal_peer.patch]
    foreach path [list $copy $mending] {
        if {![file readable $path]} {
            error "lossless peer: $path cannot be read"
        }
    }
    set path [file join [lossless_folder] modal_peer.cir]
    file mkdir [lossless_folder]
    file delete -force $path
    if {[catch {exec patch -s -o $path $copy < $mending} message]} {
        error "lossless peer: $mending does not apply to $copy: $message"
    }
    return $path
}

# the line of the peer alone: no title, source, terminations or analysis
proc melt::sweep::peer_circuit {path} {
    variable peer_drop
    set lines {}
    set first 1
    foreach line [split [melt::read_text $path "lossless peer"] \n] {
        if {$first} {
            set first 0
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "*" || [string index $line 0] eq "."} {
            continue
        }
        if {[string toupper [lindex $words 0]] in $peer_drop} {
            continue
        }
        lappend lines [string trim $line]
    }
    if {[llength $lines] == 0} {
        error "$path: no elements"
    }
    return [join $lines \n]
}

proc melt::sweep::peer_touchstone_path {{grid {}}} {
    return [file join [lossless_folder] modal_peer.y4p]
}

# Y of the peer's four ports on a grid, written as Touchstone
proc melt::sweep::run_peer {{grid {}} {path {}} {job sweep_modal_peer}} {
    variable lossless_grid
    variable peer_ports
    if {$grid eq ""} {
        set grid $lossless_grid
    }
    if {$path eq ""} {
        set path [peer_touchstone_path]
    }
    set circuit [peer_circuit [mend_peer]]
    melt::ngspice::run [dict create $job [deck "AC sweep of the modal-decomposition peer" $circuit $peer_ports $grid]]
    melt::ngspice::read_log $job
    set data [read_columns [melt::ngspice::folder $job]]
    melt::write_text $path [touchstone_text $data "modal-decomposition peer, Y of conductors 1 and 2, near ends (nodes 2, 17) then far ends (nodes 9, 10), from ngspice ([join $grid])"]
    puts "wrote $path ([llength [dict get $data frequencies]] frequencies)"
    return $path
}
