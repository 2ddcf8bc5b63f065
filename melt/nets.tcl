namespace eval melt::nets {
    variable columns {net layer length_um width_um spacing_um neighbour_width_um use}

    # Magic's layer and plane for each routing layer
    variable layers {met1 metal1 met2 metal2}

    # taps every 5 um, or every length / 50 where that is longer
    variable tap_pitch 5.0
    variable most_segments 50

    # sky130A's internal grid in Magic, in um
    variable grid 0.005

    # the largest deviation of a segment resistance from sheet resistance
    # times length over width
    variable resistance_bound 0.02
}

proc melt::nets::config_path {} {
    return [file join $::melt::root nets nets.csv]
}

proc melt::nets::config {{path {}}} {
    variable columns
    variable layers
    if {$path eq ""} {
        set path [config_path]
    }
    set nets {}
    foreach row [melt::read_csv $path $columns "net list"] {
        dict with row {}
        set name $net
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "$path: net name '$name' is not a plain lower-case name"
        }
        if {[dict exists $nets $name]} {
            error "$path: net $name is listed twice"
        }
        if {![dict exists $layers $layer]} {
            error "$path: net $name is on layer '$layer', not one of [join [dict keys $layers] {, }]"
        }
        foreach field {length_um width_um spacing_um neighbour_width_um} {
            set value [set $field]
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: net $name has $field '$value', which is not a positive number"
            }
        }
        if {$use ni {fit verify}} {
            error "$path: net $name has use '$use', not fit or verify"
        }
        dict set nets $name [dict create name $name layer $layer length $length_um width $width_um \
            spacing $spacing_um neighbour_width $neighbour_width_um use $use]
    }
    if {[dict size $nets] == 0} {
        error "$path: no nets"
    }
    return $nets
}

proc melt::nets::entry {name} {
    set nets [config]
    if {![dict exists $nets $name]} {
        error "net $name is not listed in [config_path]"
    }
    return [dict get $nets $name]
}

# x of every tap in um, near end first, each on Magic's grid
proc melt::nets::taps {length} {
    variable tap_pitch
    variable most_segments
    variable grid
    set count [expr {min($most_segments, int(floor($length / $tap_pitch + 1e-9)))}]
    if {$count < 1} {
        error "a net of $length um is shorter than one tap pitch ($tap_pitch um)"
    }
    set taps {}
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$length * $index / double($count)}]
        set steps [expr {$x / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "a net of $length um puts tap $index at $x um, off the grid of $grid um"
        }
        lappend taps [expr {round($steps) * $grid}]
    }
    return $taps
}

proc melt::nets::folder {name} {
    return [file join $::melt::build nets $name]
}

proc melt::nets::netlist_path {name} {
    return [file join [folder $name] $name.spice]
}

proc melt::nets::spef_path {name} {
    return [file join [folder $name] $name.spef]
}

proc melt::nets::verilog_path {name} {
    return [file join [folder $name] $name.v]
}

# a file of the kit's Magic set-up, such as sky130A.magicrc or sky130A.tech
proc melt::nets::magic_file {suffix what} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) [melt::kit] libs.tech magic [melt::kit].$suffix]
    if {![file readable $path]} {
        error "kit [melt::kit]: Magic $what $path cannot be read"
    }
    return $path
}

proc melt::nets::magic_rc {} {
    return [magic_file magicrc "start-up file"]
}

proc melt::nets::tech_path {} {
    return [magic_file tech "technology file"]
}

# Magic runs in the net's folder on a script that sets the net's variables
# and then sources nets/draw.tcl
proc melt::nets::prepare {net} {
    variable layers
    variable grid
    set name [dict get $net name]
    set dir [folder $name]
    file delete -force $dir
    file mkdir $dir
    set lines [list \
        [list set net $name] \
        [list set layer [dict get $layers [dict get $net layer]]] \
        [list set width [dict get $net width]] \
        [list set spacing [dict get $net spacing]] \
        [list set neighbour_width [dict get $net neighbour_width]] \
        [list set taps [taps [dict get $net length]]] \
        [list set inset $grid] \
        [list source [file join $::melt::root nets draw.tcl]]]
    set channel [open [file join $dir draw.tcl] w]
    puts $channel [join $lines \n]
    close $channel
    return $dir
}

proc melt::nets::finished {name channel} {
    variable running
    variable failed
    fconfigure $channel -blocking 1
    read $channel
    if {[catch {close $channel}]} {
        lappend failed $name
    }
    incr running -1
}

proc melt::nets::watch {name channel} {
    read $channel
    if {[eof $channel]} {
        finished $name $channel
    }
}

# one Magic a net, at most MELT_JOBS at once
proc melt::nets::extract {names} {
    variable running
    variable failed
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set rc [magic_rc]
    set queue {}
    foreach name $names {
        set dir [prepare [entry $name]]
        lappend queue $name
    }
    set limit [melt::ngspice::cores]
    set running 0
    set failed {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set command "cd [folder $name] && magic -dnull -noconsole -rcfile $rc draw.tcl\
                </dev/null > magic.log 2>&1"
            set channel [open |[list sh -c $command] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list melt::nets::watch $name $channel]
            incr running
        }
        vwait melt::nets::running
    }
    foreach name $names {
        set log [file join [folder $name] magic.log]
        if {$name in $failed} {
            error "net $name: Magic exited with an error (log $log)"
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {![regexp -line {^MELTEND$} $text]} {
            error "net $name: Magic stopped before the end of its script (log $log)"
        }
        foreach suffix {ext res.ext} {
            if {![file exists [file join [folder $name] $name.$suffix]]} {
                error "net $name: Magic wrote no $name.$suffix (log $log)"
            }
        }
    }
}

proc melt::nets::number {path line text} {
    if {![string is double -strict $text]} {
        error "$path: '$text' is not a number in line '$line'"
    }
    return $text
}

# the scale line: resistance times rscale in milliohm, capacitance times
# cscale in attofarad
proc melt::nets::scale_line {path line words} {
    if {[llength $words] != 4} {
        error "$path: garbled scale line '$line'"
    }
    foreach word [lrange $words 1 end] {
        number $path $line $word
    }
    return [dict create r [lindex $words 1] c [lindex $words 2] l [lindex $words 3]]
}

# each line of an .ext or .res.ext file with its words, blank lines left out
proc melt::nets::ext_lines {path} {
    set lines {}
    foreach line [split [melt::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {set words [lrange $line 0 end]}]} {
            error "$path: garbled line '$line'"
        }
        lappend lines $line $words
    }
    return $lines
}

# nodes with their capacitance to substrate and the coupling capacitances,
# in farads; the lines that a drawn wire does not give are refused
proc melt::nets::read_ext {path} {
    set scale {}
    set nodes {}
    set couplings {}
    set style {}
    set classes {}
    foreach {line words} [ext_lines $path] {
        switch -- [lindex $words 0] {
            timestamp - version - tech - port - equiv {}
            style {
                set style [lindex $words 1]
            }
            scale {
                set scale [scale_line $path $line $words]
            }
            resistclasses {
                set classes [expr {[llength $words] - 1}]
            }
            node {
                if {$classes eq "" || [llength $words] != 7 + 2 * $classes || $scale eq ""} {
                    error "$path: garbled node line '$line'"
                }
                set capacitance [number $path $line [lindex $words 3]]
                dict set nodes [lindex $words 1] [expr {$capacitance * [dict get $scale c] * 1e-18}]
            }
            substrate {
                if {[llength $words] < 3} {
                    error "$path: garbled substrate line '$line'"
                }
            }
            cap {
                if {[llength $words] != 4 || $scale eq ""} {
                    error "$path: garbled cap line '$line'"
                }
                set capacitance [number $path $line [lindex $words 3]]
                lappend couplings [list [lindex $words 1] [lindex $words 2] \
                    [expr {$capacitance * [dict get $scale c] * 1e-18}]]
            }
            default {
                error "$path: unexpected line '$line'"
            }
        }
    }
    if {$scale eq ""} {
        error "$path: no scale line"
    }
    if {$style eq ""} {
        error "$path: no style line"
    }
    return [dict create style $style nodes $nodes couplings $couplings]
}

# rnodes and the resistors between them, in ohms
proc melt::nets::read_res_ext {path} {
    set scale {}
    set rnodes {}
    set resistors {}
    foreach {line words} [ext_lines $path] {
        switch -- [lindex $words 0] {
            scale {
                set scale [scale_line $path $line $words]
            }
            rnode {
                if {[llength $words] != 7} {
                    error "$path: garbled rnode line '$line'"
                }
                foreach word [lrange $words 2 end] {
                    number $path $line $word
                }
                dict set rnodes [lindex $words 1] [dict create x [lindex $words 4] y [lindex $words 5]]
            }
            resist {
                if {[llength $words] != 4 || $scale eq ""} {
                    error "$path: garbled resist line '$line'"
                }
                set value [number $path $line [lindex $words 3]]
                lappend resistors [list [lindex $words 1] [lindex $words 2] \
                    [expr {$value * [dict get $scale r] / 1000.0}]]
            }
            default {
                error "$path: unexpected line '$line'"
            }
        }
    }
    if {$scale eq ""} {
        error "$path: no scale line"
    }
    if {[llength $resistors] == 0} {
        error "$path: no resistors"
    }
    return [dict create rnodes $rnodes resistors $resistors]
}

# the lines of the technology file's extract section that apply to one
# extraction style, such as ngspice(), each as its words
proc melt::nets::style_lines {path style} {
    if {![regexp {^([^()]+)\(([^()]*)\)$} $style -> base variant]} {
        error "extraction style '$style' is not of the form NAME(VARIANT)"
    }
    set text [melt::read_text $path]
    set section 0
    set active 0
    set in_style 0
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$section} {
            if {$line eq "extract"} {
                set section 1
            }
            continue
        }
        if {$line eq "end"} {
            break
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            style {
                set in_style [expr {[lindex $words 1] eq $base}]
                set active $in_style
                if {$in_style && [lindex $words 2] eq "variants"} {
                    set active [expr {"($variant)" in [split [lindex $words 3] ,]}]
                }
            }
            variants {
                set list [lindex $words 1]
                set active [expr {$in_style && ($list eq "*" || "($variant)" in [split $list ,])}]
            }
            default {
                if {$active} {
                    lappend found $words
                }
            }
        }
    }
    if {!$section} {
        error "$path: no extract section"
    }
    return $found
}

# sheet resistance in ohms per square of a plane in one extraction style,
# such as ngspice(); the technology file gives milliohms per square
proc melt::nets::sheet_resistance {path style plane} {
    set found {}
    foreach words [style_lines $path $style] {
        if {[lindex $words 0] eq "resist" && [llength $words] >= 3
                && [regexp {/(\w+)$} [lindex $words 1] -> on] && $on eq $plane} {
            lappend found [lindex $words 2]
        }
    }
    if {[llength $found] != 1} {
        error "$path: style $style gives [llength $found] sheet resistances for $plane, not one"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || $value <= 0} {
        error "$path: the sheet resistance of $plane in style $style is '$value'"
    }
    return [expr {$value / 1000.0}]
}

# capacitances of a plane over the substrate in one extraction style, in SI
# units: the lines `defaultareacap TYPES PLANE VALUE` (aF/um2),
# `defaultperimeter TYPES PLANE VALUE` (aF/um of each edge) and
# `defaultsidewall TYPES PLANE VALUE [OFFSET]` (VALUE / (spacing + OFFSET)
# aF/um to a parallel wire); each must stand exactly once, and the style must
# say `units microns`.  In sky130A.tech these are the lines under #metal1 and
# #metal2 of the nominal capacitances (variants (),(orig),(si)) for ngspice()
proc melt::nets::substrate_capacitance {path style plane} {
    set lines [style_lines $path $style]
    if {{units microns} ni [lmap words $lines { join $words " " }]} {
        error "$path: style $style does not give its capacitances in microns (units microns)"
    }
    set result {}
    foreach {keyword key counts scale} {defaultareacap area 4 1e-6 defaultperimeter perimeter 4 1e-12
            defaultsidewall sidewall {4 5} 1e-18} {
        set found {}
        foreach words $lines {
            if {[lindex $words 0] eq $keyword && [lindex $words 2] eq $plane} {
                lappend found $words
            }
        }
        if {[llength $found] != 1} {
            error "$path: style $style gives [llength $found] $keyword lines for $plane, not one"
        }
        set words [lindex $found 0]
        set line [join $words " "]
        if {[llength $words] ni $counts} {
            error "$path: '$line' is not $keyword TYPES PLANE and [expr {[lindex $counts end] > 4 ? "a value and an offset" : "a value"}]"
        }
        foreach value [lrange $words 3 end] {
            if {![string is double -strict $value] || $value < 0} {
                error "$path: '$line' holds '$value', which is not a number of zero or more"
            }
        }
        set value [lindex $words 3]
        if {!($value > 0)} {
            error "$path: '$line' gives no capacitance"
        }
        dict set result $key [expr {$value * $scale}]
        if {$key eq "sidewall"} {
            dict set result offset [expr {[llength $words] == 5 ? [lindex $words 4] * 1e-6 : 0.0}]
        }
    }
    return $result
}

# per-metre figures of a wire from the technology file alone: sheet
# resistance over width, ground capacitance between the area term and the
# area term with both fringes, and the sidewall coupling at its spacing
proc melt::nets::hand_line {path style layer width_um spacing_um} {
    variable layers
    if {![dict exists $layers $layer]} {
        error "layer '$layer' is not one of [join [dict keys $layers] {, }]"
    }
    foreach value [list $width_um $spacing_um] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "a wire of width '$width_um' um and spacing '$spacing_um' um is not drawn"
        }
    }
    set plane [dict get $layers $layer]
    set sheet [sheet_resistance $path $style $plane]
    set capacitance [substrate_capacitance $path $style $plane]
    set width [expr {$width_um * 1e-6}]
    set area [expr {[dict get $capacitance area] * $width}]
    return [dict create resistance [expr {$sheet / $width}] \
        ground_low $area ground_high [expr {$area + 2.0 * [dict get $capacitance perimeter]}] \
        coupling [expr {[dict get $capacitance sidewall] / ($spacing_um * 1e-6 + [dict get $capacitance offset])}] \
        sheet $sheet capacitance $capacitance]
}

# share of the wire that each tap stands for: half of each segment beside it
proc melt::nets::tap_shares {taps} {
    set length [expr {[lindex $taps end] - [lindex $taps 0]}]
    set shares {}
    set last [expr {[llength $taps] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set share 0.0
        if {$index > 0} {
            set share [expr {$share + ([lindex $taps $index] - [lindex $taps $index-1]) / 2.0}]
        }
        if {$index < $last} {
            set share [expr {$share + ([lindex $taps $index+1] - [lindex $taps $index]) / 2.0}]
        }
        lappend shares [expr {$share / $length}]
    }
    return $shares
}

# the node of an .ext file that holds a label, by its name or an equiv line
proc melt::nets::ext_node {path ext label} {
    if {[dict exists $ext nodes $label]} {
        return $label
    }
    error "$path: no node named $label"
}

# the extracted net: resistors from the .res.ext file, capacitances from
# the .ext file spread over the taps by the length each tap stands for
proc melt::nets::build_netlist {net ext res {paths {}}} {
    set name [dict get $net name]
    set taps [taps [dict get $net length]]
    set count [expr {[llength $taps] - 1}]
    set ext_path [expr {[dict exists $paths ext] ? [dict get $paths ext] : "$name.ext"}]
    set res_path [expr {[dict exists $paths res] ? [dict get $paths res] : "$name.res.ext"}]

    # every tap an rnode, every segment one resistor, and nothing else
    set left [dict get $res resistors]
    set segments {}
    foreach wire {v n} {
        set width [dict get $net [expr {$wire eq "v" ? "width" : "neighbour_width"}]]
        for {set index 0} {$index <= $count} {incr index} {
            if {![dict exists $res rnodes $wire$index]} {
                error "$res_path: no rnode for tap $wire$index of net $name"
            }
        }
        for {set index 1} {$index <= $count} {incr index} {
            set from $wire[expr {$index - 1}]
            set to $wire$index
            set found {}
            set position 0
            foreach resistor $left {
                lassign $resistor a b
                if {($a eq $from && $b eq $to) || ($a eq $to && $b eq $from)} {
                    lappend found $position
                }
                incr position
            }
            if {[llength $found] != 1} {
                error "$res_path: [llength $found] resistors between $from and $to of net $name, not one"
            }
            set ohm [lindex $left [lindex $found 0] 2]
            set left [lreplace $left [lindex $found 0] [lindex $found 0]]
            lappend segments [dict create name R$to from $from to $to ohm $ohm \
                layer [dict get $net layer] \
                l_um [expr {[lindex $taps $index] - [lindex $taps $index-1]}] w_um $width]
        }
    }
    if {[llength $left] > 0} {
        error "$res_path: resistors off the tap chain of net $name: [join $left {; }]"
    }

    # ground and coupling capacitance of each wire
    set victim [ext_node $ext_path $ext v0]
    set neighbour [ext_node $ext_path $ext n0]
    set coupling {}
    foreach pair [dict get $ext couplings] {
        lassign $pair a b farad
        if {[lsort [list $a $b]] eq [lsort [list $victim $neighbour]]} {
            if {$coupling ne ""} {
                error "$ext_path: two coupling capacitances between $victim and $neighbour"
            }
            set coupling $farad
        } else {
            error "$ext_path: coupling capacitance between $a and $b, off the victim and neighbour"
        }
    }
    if {$coupling eq ""} {
        error "$ext_path: no coupling capacitance between $victim and $neighbour"
    }
    foreach node [dict keys [dict get $ext nodes]] {
        if {$node ni [list $victim $neighbour]} {
            error "$ext_path: node $node is neither the victim nor the neighbour of net $name"
        }
    }
    set shares [tap_shares $taps]
    set ground {}
    set couplings {}
    for {set index 0} {$index <= $count} {incr index} {
        set share [lindex $shares $index]
        dict set ground v$index [expr {[dict get $ext nodes $victim] * $share}]
        dict set ground n$index [expr {[dict get $ext nodes $neighbour] * $share}]
        lappend couplings [list v$index n$index [expr {$coupling * $share}]]
    }
    return [dict create name $name layer [dict get $net layer] taps [llength $taps] \
        segments $segments ground $ground coupling $couplings style [dict get $ext style]]
}

proc melt::nets::spice_text {netlist net} {
    set name [dict get $netlist name]
    set last [expr {[dict get $netlist taps] - 1}]
    set lines [list "* $name: [dict get $net layer], [dict get $net length] um at [dict get $net width] um width,\
        neighbour [dict get $net neighbour_width] um at [dict get $net spacing] um spacing, $last segments"]
    lappend lines "* written by melt nets from $name.res.ext (resistors) and $name.ext (capacitances),\
        Magic extraction style [dict get $netlist style]"
    lappend lines ".subckt $name v0 v$last n0 n$last"
    lappend lines ".model [dict get $netlist layer] r"
    foreach segment [dict get $netlist segments] {
        set fields {}
        foreach key {name from to ohm layer l_um w_um} {
            lappend fields [dict get $segment $key]
        }
        lappend lines [format "%s %s %s %.6g %s l=%.6gu w=%.6gu" {*}$fields]
    }
    dict for {node farad} [dict get $netlist ground] {
        lappend lines [format "C%s %s 0 %.6g" $node $node $farad]
    }
    foreach pair [dict get $netlist coupling] {
        lassign $pair a b farad
        lappend lines [format "Cc%s %s %s %.6g" [string range $a 1 end] $a $b $farad]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

proc melt::nets::spice_value {path line text} {
    set value [melt::cells::spice_number $text]
    if {$value eq ""} {
        error "$path: '$text' is not a number in line '$line'"
    }
    return $value
}

# an extracted netlist as written by spice_text, every line accounted for
proc melt::nets::read_netlist {path} {
    set text [melt::read_text $path]
    set name {}
    set layer {}
    set ports {}
    set segments {}
    set ground {}
    set coupling {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$ended} {
            error "$path: line after .ends: '$line'"
        }
        switch -glob -- $first {
            .subckt {
                if {[llength $words] != 6 || $name ne ""} {
                    error "$path: garbled subcircuit line '$line'"
                }
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
            }
            .model {
                if {[llength $words] != 3 || [string tolower [lindex $words 2]] ne "r"} {
                    error "$path: garbled model line '$line'"
                }
                set layer [lindex $words 1]
            }
            .ends {
                if {[llength $words] != 2 || [lindex $words 1] ne $name} {
                    error "$path: the subcircuit $name ends with '$line'"
                }
                set ended 1
            }
            r* {
                if {[llength $words] != 7 || ![regexp {^l=(\S+)$} [lindex $words 5] -> l]
                        || ![regexp {^w=(\S+)$} [lindex $words 6] -> w]} {
                    error "$path: garbled resistor line '$line'"
                }
                lappend segments [dict create name [lindex $words 0] from [lindex $words 1] \
                    to [lindex $words 2] ohm [spice_value $path $line [lindex $words 3]] \
                    layer [lindex $words 4] \
                    l_um [expr {[spice_value $path $line $l] * 1e6}] \
                    w_um [expr {[spice_value $path $line $w] * 1e6}]]
            }
            cc* {
                if {[llength $words] != 4} {
                    error "$path: garbled capacitor line '$line'"
                }
                lappend coupling [list [lindex $words 1] [lindex $words 2] \
                    [spice_value $path $line [lindex $words 3]]]
            }
            c* {
                if {[llength $words] != 4 || [lindex $words 2] ne "0"} {
                    error "$path: garbled capacitor line '$line'"
                }
                dict set ground [lindex $words 1] [spice_value $path $line [lindex $words 3]]
            }
            default {
                error "$path: unexpected line '$line'"
            }
        }
    }
    if {$name eq "" || !$ended} {
        error "$path: no complete subcircuit"
    }
    if {[llength $segments] == 0} {
        error "$path: no resistors"
    }
    foreach segment $segments {
        if {[dict get $segment layer] ne $layer} {
            error "$path: resistor [dict get $segment name] is on [dict get $segment layer], not the model $layer"
        }
    }
    set taps [expr {[llength [lsearch -all -glob [dict keys $ground] v*]]}]
    return [dict create name $name layer $layer ports $ports taps $taps segments $segments \
        ground $ground coupling $coupling]
}

# worst relative deviation of a segment resistance from sheet resistance
# times length over width, with the segment that gives it
proc melt::nets::deviation {netlist sheet} {
    set worst {}
    foreach segment [dict get $netlist segments] {
        dict with segment {
            if {$w_um <= 0 || $l_um <= 0} {
                error "net [dict get $netlist name]: segment $name has length $l_um um and width $w_um um"
            }
            set expected [expr {$sheet * $l_um / $w_um}]
            set relative [expr {($ohm - $expected) / $expected}]
        }
        if {$worst eq "" || abs($relative) > abs([dict get $worst relative])} {
            set worst [dict create segment [dict get $segment name] relative $relative \
                ohm [dict get $segment ohm] expected $expected]
        }
    }
    return $worst
}

proc melt::nets::sheet_of {netlist style} {
    variable layers
    return [sheet_resistance [tech_path] $style [dict get $layers [dict get $netlist layer]]]
}

proc melt::nets::totals {netlist} {
    set resistance 0.0
    foreach segment [dict get $netlist segments] {
        if {[string match -nocase rv* [dict get $segment name]]} {
            set resistance [expr {$resistance + [dict get $segment ohm]}]
        }
    }
    set ground 0.0
    dict for {node farad} [dict get $netlist ground] {
        if {[string match v* $node]} {
            set ground [expr {$ground + $farad}]
        }
    }
    set coupling 0.0
    foreach pair [dict get $netlist coupling] {
        set coupling [expr {$coupling + [lindex $pair 2]}]
    }
    return [dict create resistance $resistance ground $ground coupling $coupling]
}

# SPEF of the full net: tap 0 is the driver's pin, the last tap the
# receiver's, and each coupling capacitance stands in both nets
proc melt::nets::spef_text {netlist {program "melt nets"}} {
    set name [dict get $netlist name]
    set last [expr {[dict get $netlist taps] - 1}]
    set lines [list {*SPEF "IEEE 1481-1998"} "*DESIGN \"$name\"" {*DATE "not recorded"} \
        {*VENDOR "MELT"} "*PROGRAM \"$program\"" {*VERSION "0.1"} \
        {*DESIGN_FLOW "NETLIST_TYPE_VERILOG"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 NS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} ""]
    set wires {v {net victim driver drive:Y receiver load:A other n}
               n {net neighbour driver hold:Y receiver load_neighbour:A other v}}
    dict for {wire names} $wires {
        dict with names {}
        set node_names {}
        for {set index 0} {$index <= $last} {incr index} {
            if {$index == 0} {
                set node_name($wire$index) $driver
            } elseif {$index == $last} {
                set node_name($wire$index) $receiver
            } else {
                set node_name($wire$index) $net:$index
            }
        }
    }
    dict for {wire names} $wires {
        dict with names {}
        set total 0.0
        set caps {}
        set count 0
        dict for {node farad} [dict get $netlist ground] {
            if {[string index $node 0] eq $wire} {
                set total [expr {$total + $farad}]
                lappend caps [format "%d %s %.6g" [incr count] $node_name($node) [expr {$farad * 1e15}]]
            }
        }
        foreach pair [dict get $netlist coupling] {
            lassign $pair a b farad
            if {$wire eq "n"} {
                lassign [list $b $a] a b
            }
            set total [expr {$total + $farad}]
            lappend caps [format "%d %s %s %.6g" [incr count] $node_name($a) $node_name($b) [expr {$farad * 1e15}]]
        }
        lappend lines [format "*D_NET %s %.6g" $net [expr {$total * 1e15}]] "*CONN" \
            "*I $driver O *D melt_inv_1" "*I $receiver I *D melt_inv_1" "*CAP" {*}$caps "*RES"
        set count 0
        foreach segment [dict get $netlist segments] {
            if {[string index [dict get $segment from] 0] eq $wire} {
                lappend lines [format "%d %s %s %.6g" [incr count] $node_name([dict get $segment from]) \
                    $node_name([dict get $segment to]) [dict get $segment ohm]]
            }
        }
        lappend lines "*END" ""
    }
    return [join $lines \n]
}

# a driver and a receiver on each wire, so that OpenSTA can read the SPEF
proc melt::nets::verilog_text {name} {
    return [join [list \
        "module $name (in, hold_in, out, out_neighbour);" \
        "  input in, hold_in;" \
        "  output out, out_neighbour;" \
        "  wire victim, neighbour;" \
        "  melt_inv_1 drive (.A(in), .Y(victim));" \
        "  melt_inv_1 hold (.A(hold_in), .Y(neighbour));" \
        "  melt_inv_1 load (.A(victim), .Y(out));" \
        "  melt_inv_1 load_neighbour (.A(neighbour), .Y(out_neighbour));" \
        "endmodule" ""] \n]
}

proc melt::nets::write_views {name} {
    set net [entry $name]
    set dir [folder $name]
    set paths [dict create ext [file join $dir $name.ext] res [file join $dir $name.res.ext]]
    set ext [read_ext [dict get $paths ext]]
    set res [read_res_ext [dict get $paths res]]
    set netlist [build_netlist $net $ext $res $paths]
    melt::write_text [netlist_path $name] [spice_text $netlist $net]
    melt::write_text [spef_path $name] [spef_text $netlist]
    melt::write_text [verilog_path $name] [verilog_text $name]
}

# the resistance check of one built net
proc melt::nets::check {name} {
    set path [netlist_path $name]
    set netlist [read_netlist $path]
    set style [dict get [read_ext [file join [folder $name] $name.ext]] style]
    set sheet [sheet_of $netlist $style]
    set worst [deviation $netlist $sheet]
    return [dict merge $worst [totals $netlist] [dict create name $name sheet $sheet \
        segments [expr {[dict get $netlist taps] - 1}]]]
}

proc melt::nets::pending_key {name} {
    return "melt:spec:resistance_deviation_$name"
}

# nets over the bound, keyed as they stand in signoff/pending
proc melt::nets::misses {checks} {
    variable resistance_bound
    set missing {}
    foreach check $checks {
        set relative [dict get $check relative]
        if {abs($relative) > $resistance_bound} {
            dict set missing [pending_key [dict get $check name]] [format \
                "left out of every later step: segment %s deviates %.2f %% from sheet resistance times length over width (%.4g against %.4g ohm)" \
                [dict get $check segment] [expr {$relative * 100}] [dict get $check ohm] [dict get $check expected]]
        }
    }
    return $missing
}

proc melt::nets::summary_path {} {
    return [file join $::melt::build nets summary.csv]
}

proc melt::nets::write_summary {checks missing} {
    set lines [list "net,segments,resistance_ohm,ground_ff,coupling_ff,deviation_pct,worst_segment,kept"]
    foreach check $checks {
        set name [dict get $check name]
        lappend lines [format "%s,%d,%.6g,%.6g,%.6g,%.4f,%s,%s" $name [dict get $check segments] \
            [dict get $check resistance] [expr {[dict get $check ground] * 1e15}] \
            [expr {[dict get $check coupling] * 1e15}] [expr {[dict get $check relative] * 100}] \
            [dict get $check segment] [expr {[dict exists $missing [pending_key $name]] ? "no" : "yes"}]]
    }
    melt::write_text [summary_path] "[join $lines \n]\n"
}

# nets that passed the resistance check in the last `melt nets`
proc melt::nets::kept {{path {}}} {
    set names {}
    foreach row [read_summary $path] {
        if {[dict get $row kept] eq "yes"} {
            lappend names [dict get $row net]
        }
    }
    return $names
}

# draw and extract the nets and write their views
proc melt::nets::extract_views {names} {
    if {[llength $names] == 0} {
        set names [dict keys [config]]
    }
    extract $names
    foreach name $names {
        write_views $name
    }
}

# extract every net and check its resistances
proc melt::nets::run {} {
    set names [dict keys [config]]
    extract_views $names
    set checks {}
    foreach name $names {
        set check [check $name]
        lappend checks $check
        puts [format "net %s: %d segments, %.2f ohm, worst deviation %.3f %% in %s" $name \
            [dict get $check segments] [dict get $check resistance] \
            [expr {[dict get $check relative] * 100}] [dict get $check segment]]
    }
    set missing [misses $checks]
    write_summary $checks $missing
    melt::flow::check_missing $missing
}

# the nets bench: one figure a net, as the sign-off reads them
proc melt::nets::bench {} {
    foreach name [dict keys [config]] {
        set check [check $name]
        puts [format "resistance_deviation_pct_%s = %.4f" $name [expr {abs([dict get $check relative]) * 100}]]
    }
}

# the net whose worst segment deviates most
proc melt::nets::worst {checks} {
    if {[llength $checks] == 0} {
        error "no nets to compare"
    }
    set worst [lindex $checks 0]
    foreach check [lrange $checks 1 end] {
        if {abs([dict get $check relative]) > abs([dict get $worst relative])} {
            set worst $check
        }
    }
    return $worst
}

proc melt::nets::read_summary {{path {}}} {
    if {$path eq ""} {
        set path [summary_path]
    }
    return [melt::read_csv $path {net segments resistance_ohm ground_ff coupling_ff deviation_pct
        worst_segment kept} "net summary"]
}
