namespace eval melt::cells {
    variable supplies {VGND VNB VPB VPWR}

    # own cells are drawn on the two core devices; the kit cells of the
    # validation library are read from the kit's netlist as they are
    variable libraries {
        melt {config cells.csv name melt_tt_025C_1v80 source own
              devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}}
        kit {config kit_cells.csv name melt_kit_tt_025C_1v80 source kit
             devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt}}
    }

    # grid and refinement rules
    variable slew_low 10e-12
    variable slew_high 1.5e-9
    variable load_low 0.5e-15
    variable start_points 7
    variable most_points 16
    variable relative 0.025
    variable absolute 1e-12

    # each round that goes on adds a point to an axis
    variable most_rounds [expr {2 * ($most_points - $start_points) + 1}]
    variable search_loads {2e-15 6e-15 2e-14 6e-14 2e-13 6e-13 2e-12 6e-12}
    variable search_factors {{0.7 0.85 1.0 1.15 1.4} {0.96 0.98 1.0 1.02 1.04}}
    variable search_fast 1e3
    variable search_slow 3e4

    # three-state arcs: the pull on a released output
    variable pull_resistance 1e3
    variable release_share 0.1

    # the output current must have fallen within this time after the release
    # ramp, or the measurement is missing and the step stops
    variable release_window 300e-12

    # the release step has this floor, because a finer one at fast slews
    # costs minutes of ngspice time
    variable release_step 0.3e-12
}

proc melt::cells::library_of {library} {
    variable libraries
    if {![dict exists $libraries $library]} {
        error "unknown library $library; one of [join [dict keys $libraries] {, }]"
    }
    return [dict get $libraries $library]
}

# cells of one library (melt or kit), or of both when none is named
proc melt::cells::config {{library {}}} {
    variable libraries
    set names [expr {$library eq "" ? [dict keys $libraries] : [list $library]}]
    set cells {}
    foreach name $names {
        set path [file join $::melt::root config [dict get [library_of $name] config]]
        foreach row [melt::read_csv $path {cell function output three_state} "cell list"] {
            dict with row {}
            if {[dict exists $cells $cell]} {
                error "$path: cell $cell is listed twice"
            }
            dict set cells $cell [dict create function $function output $output \
                three_state $three_state library $name]
        }
    }
    return $cells
}

proc melt::cells::entry {name} {
    set config [config]
    if {![dict exists $config $name]} {
        error "cell $name is not listed in config/cells.csv or config/kit_cells.csv"
    }
    return [dict get $config $name]
}

# own or kit
proc melt::cells::source_of {name} {
    return [dict get [library_of [dict get [entry $name] library]] source]
}

proc melt::cells::kit_netlist_path {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [melt::kit]
    return [file join $env(PDK_ROOT) $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc melt::cells::netlist_path {name} {
    if {[source_of $name] eq "kit"} {
        return [kit_netlist_path]
    }
    return [file join $::melt::root cells $name.spice]
}

# the lines of one subcircuit; an own netlist holds that subcircuit alone
proc melt::cells::subcircuit {name} {
    set path [netlist_path $name]
    if {![file readable $path]} {
        error "cell $name: netlist $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set own [expr {[source_of $name] eq "own"}]
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $trimmed -> subckt]} {
            if {$subckt eq $name} {
                set inside 1
            } elseif {$own} {
                error "cell $name: netlist defines $subckt"
            }
        }
        if {$inside} {
            lappend lines $trimmed
            if {[regexp -nocase {^\.ends} $trimmed]} {
                break
            }
        }
    }
    if {[llength $lines] == 0} {
        error "cell $name: no .subckt $name in $path"
    }
    if {![regexp -nocase {^\.ends} [lindex $lines end]]} {
        error "cell $name: .subckt $name has no .ends in $path"
    }
    return $lines
}

# the netlist goes into the deck as text, so that a changed netlist changes
# the deck and a finished job of the old netlist is not taken again
proc melt::cells::netlist_text {name} {
    set path [netlist_path $name]
    if {[source_of $name] eq "own"} {
        set channel [open $path]
        set text [string trim [read $channel]]
        close $channel
        return $text
    }
    return [join [subcircuit $name] \n]
}

# a SPICE number with its scale suffix
proc melt::cells::spice_number {text} {
    set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $suffixes [string tolower $suffix]]}]
}

# pins from the subcircuit line; only the library's devices, no multiplier
proc melt::cells::read_netlist {name} {
    set devices [dict get [library_of [dict get [entry $name] library]] devices]
    set path [netlist_path $name]
    set pins {}
    set area 0.0
    foreach line [subcircuit $name] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> subckt rest]} {
            set pins $rest
        } elseif {[regexp -nocase {^x} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set model [lindex $words 5]
            if {$model ni $devices} {
                error "cell $name: device $model is not one of [join $devices {, }]"
            }
            if {[regexp -nocase {\mm\s*=} $line]} {
                error "cell $name: multiplier in '$line'; draw separate instances"
            }
            if {![regexp {\mw=(\S+)} $line -> width] || ![regexp {\ml=(\S+)} $line -> length]} {
                error "cell $name: no width or length in '$line'"
            }
            if {[catch {set area [expr {$area + [spice_number $width] * [spice_number $length]}]} message]} {
                error "cell $name: $message in '$line'"
            }
        } elseif {$line ne "" && ![regexp {^[*.]} $line]} {
            error "cell $name: element other than a device in '$line'"
        }
    }
    if {$pins eq ""} {
        error "cell $name: no pins on the .subckt line in $path"
    }
    return [dict create pins $pins area $area]
}

proc melt::cells::expression {function} {
    set text [string map {! "!" & "&&" | "||" * "&&" + "||"} $function]
    return [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $text {$\1}]
}

proc melt::cells::evaluate {function values} {
    dict with values {}
    return [expr [expression $function]]
}

proc melt::cells::states {pins} {
    set states {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        set index 0
        foreach pin $pins {
            dict set values $pin [expr {($code >> $index) & 1}]
            incr index
        }
        lappend states $values
    }
    return $states
}

proc melt::cells::released {three_state values} {
    if {$three_state eq ""} {
        return 0
    }
    return [evaluate $three_state $values]
}

# the arcs of each input: combinational where the output stays driven, with
# its sense and a side state that lets the input through, and
# three_state_enable and three_state_disable where the input releases the
# output, with the data that drive it high and low
proc melt::cells::arcs {function inputs {three_state {}}} {
    set arcs {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set positive 0
        set negative 0
        set sides {}
        set release {}
        set high_side {}
        set low_side {}
        foreach side [states $others] {
            set low [dict replace $side $pin 0]
            set high [dict replace $side $pin 1]
            set low_released [released $three_state $low]
            set high_released [released $three_state $high]
            if {!$low_released && !$high_released} {
                if {[evaluate $function $low] != [evaluate $function $high]} {
                    if {[evaluate $function $high]} { set positive 1 } else { set negative 1 }
                    lappend sides $side
                }
            } elseif {$low_released != $high_released} {
                set release $high_released
                set driven [expr {$high_released ? $low : $high}]
                if {[evaluate $function $driven]} {
                    if {$high_side eq ""} { set high_side [list $side] }
                } else {
                    if {$low_side eq ""} { set low_side [list $side] }
                }
            }
        }
        if {$positive || $negative} {
            if {$positive && $negative} {
                set sense non_unate
            } elseif {$positive} {
                set sense positive_unate
            } else {
                set sense negative_unate
            }
            lappend arcs [dict create pin $pin type combinational sense $sense \
                side [lindex $sides 0] sides $sides]
        }
        if {$release ne ""} {
            if {$high_side eq "" || $low_side eq ""} {
                error "input $pin releases the output, but no data drive it both high and low"
            }
            set enable [expr {$release ? "negative_unate" : "positive_unate"}]
            set disable [expr {$release ? "positive_unate" : "negative_unate"}]
            foreach type {three_state_enable three_state_disable} sense [list $enable $disable] {
                lappend arcs [dict create pin $pin type $type sense $sense release $release \
                    high_side [lindex $high_side 0] low_side [lindex $low_side 0]]
            }
        }
    }
    return $arcs
}

# each arc's name in job names and in the work list
proc melt::cells::arc_id {arc} {
    switch -- [dict get $arc type] {
        combinational { return [dict get $arc pin] }
        three_state_enable { return [dict get $arc pin]_enable }
        three_state_disable { return [dict get $arc pin]_disable }
    }
    error "unknown arc type [dict get $arc type]"
}

proc melt::cells::describe {name} {
    variable supplies
    set entry [entry $name]
    set netlist [read_netlist $name]
    set output [dict get $entry output]
    set pins [dict get $netlist pins]
    foreach pin [concat $supplies [list $output]] {
        if {$pin ni $pins} {
            error "cell $name: pin $pin is not in the netlist"
        }
    }
    set inputs {}
    foreach pin $pins {
        if {$pin ni $supplies && $pin ne $output} {
            lappend inputs $pin
        }
    }
    set function [dict get $entry function]
    set three_state [dict get $entry three_state]
    if {[catch {arcs $function $inputs $three_state} arcs]} {
        error "cell $name: $arcs"
    }
    if {[llength $arcs] == 0} {
        error "cell $name: no input switches $output"
    }

    # only one side state is taken for an arc, so a second one would need a `when`
    foreach arc $arcs {
        if {[dict exists $arc sides] && [llength [dict get $arc sides]] > 1} {
            error "cell $name: input [dict get $arc pin] switches $output at [llength [dict get $arc sides]]\
                side states, and arcs with a `when` for each are not built"
        }
    }
    return [dict create name $name pins $pins inputs $inputs output $output \
        function $function three_state $three_state library [dict get $entry library] \
        arcs $arcs area [dict get $netlist area]]
}

# slews and thresholds in seconds and volts
proc melt::cells::levels {header} {
    set vdd [dict get $header nom_voltage]
    set levels [dict create vdd $vdd temp [dict get $header nom_temperature]]
    foreach edge {rise fall} {
        dict set levels in_$edge [expr {$vdd * [dict get $header input_threshold_pct_$edge] / 100.0}]
        dict set levels out_$edge [expr {$vdd * [dict get $header output_threshold_pct_$edge] / 100.0}]
        dict set levels low_$edge [expr {$vdd * [dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
        dict set levels high_$edge [expr {$vdd * [dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    }

    # the input ramp is straight, and its share between the slew thresholds
    # takes the derate into account
    foreach edge {rise fall} {
        dict set levels share_$edge [expr {([dict get $header slew_upper_threshold_pct_$edge]
            - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0 / [dict get $header slew_derate_from_library]}]
    }
    dict set levels derate [dict get $header slew_derate_from_library]
    dict set levels max_transition [expr {[dict get $header default_max_transition] * [dict get $header time_scale]}]
    return $levels
}

proc melt::cells::connect {cell arc {output out}} {
    set inputs {}
    foreach pin [dict get $cell inputs] {
        dict set inputs $pin [expr {$pin eq [dict get $arc pin] ? "in" : [string tolower side_$pin]}]
    }
    return [pin_nodes $cell $output $inputs]
}

# the nodes of a cell instance in the order of its pins: supplies, the
# output node and a node for each input
proc melt::cells::pin_nodes {cell output inputs} {
    set nodes {}
    foreach pin [dict get $cell pins] {
        switch -- $pin {
            VGND - VNB { lappend nodes vss }
            VPB - VPWR { lappend nodes vdd }
            default {
                if {$pin eq [dict get $cell output]} {
                    lappend nodes $output
                } elseif {[dict exists $inputs $pin]} {
                    lappend nodes [dict get $inputs $pin]
                } else {
                    error "cell [dict get $cell name]: pin $pin is not connected"
                }
            }
        }
    }
    return [join $nodes]
}

proc melt::cells::sides {arc vdd} {
    set lines {}
    dict for {pin level} [dict get $arc side] {
        set value [expr {$level ? $vdd : 0}]
        lappend lines "V[string toupper $pin] [string tolower side_$pin] 0 $value"
    }
    return [join $lines \n]
}

# the data pins as sources, and the alter lines that set them to the levels
# that drive the output high and low, for a deck that runs each edge in its
# own transient
proc melt::cells::data_levels {arc vdd} {
    set sources {}
    set high {}
    set low {}
    dict for {pin level} [dict get $arc high_side] {
        set source V[string toupper $pin]
        lappend sources "$source [string tolower side_$pin] 0 0"
        lappend high "  alter [string tolower $source] dc = [expr {$level ? $vdd : 0}]"
        lappend low "  alter [string tolower $source] dc = [expr {[dict get $arc low_side $pin] ? $vdd : 0}]"
    }
    return [dict create SIDES [join $sources \n] HIGH_DATA [join $high \n] LOW_DATA [join $low \n]]
}

# the time step follows the expected output edge, which is no faster than
# the fast slope (output transition per farad), a tenth of the input ramp
# or 3 ps; the slow slope sets the settling time
proc melt::cells::timing {levels slew load fast slow} {
    set ramp [expr {$slew / [dict get $levels share_rise]}]
    set fall_ramp [expr {$slew / [dict get $levels share_fall]}]
    set hold [expr {max($ramp, $fall_ramp) + 1e-9 + 8.0 * $slow * $load}]
    set edge [expr {max($fast * $load, min($ramp, $fall_ramp) / 10.0, 3e-12)}]
    return [dict create rise $ramp fall $fall_ramp hold $hold step [expr {$edge / 40.0}]]
}

proc melt::cells::common_fields {cell arc levels points vectors title} {
    return [dict create \
        TITLE "* [dict get $cell name] $title" \
        MODELS [melt::ngspice::models] \
        NETLIST [netlist_text [dict get $cell name]] \
        TEMP [dict get $levels temp] VDD [dict get $levels vdd] \
        CELL [dict get $cell name] \
        VECTORS [join $vectors \n] POINTS [llength $points]]
}

proc melt::cells::job_deck {cell arc levels points fast slow} {
    switch -- [dict get $arc type] {
        combinational { return [combinational_deck $cell $arc $levels $points $fast $slow] }
        three_state_enable { return [enable_deck $cell $arc $levels $points $fast $slow] }
        three_state_disable { return [disable_deck $cell $arc $levels $points $fast $slow] }
    }
    error "unknown arc type [dict get $arc type]"
}

proc melt::cells::combinational_deck {cell arc levels points fast slow} {
    set vdd [dict get $levels vdd]
    set start 50e-12
    set names {slews holds loads steps stops middles}
    foreach name $names { set $name {} }
    foreach point $points {
        lassign $point slew load
        set times [timing $levels $slew $load $fast $slow]
        set ramp [dict get $times rise]
        set fall_ramp [dict get $times fall]
        set hold [dict get $times hold]
        lappend slews $slew
        lappend holds $hold
        lappend loads $load
        lappend middles [expr {$start + $ramp + $hold}]
        lappend stops [expr {$start + $ramp + $hold + $fall_ramp + $hold}]
        lappend steps [dict get $times step]
    }
    set vectors {}
    foreach name $names {
        lappend vectors [melt::deck::vector $name [set $name]]
    }

    # output edges follow the input for a positive arc and oppose it otherwise
    if {[dict get $arc sense] eq "positive_unate"} {
        lassign {rise fall} first second
    } else {
        lassign {fall rise} first second
    }
    set edge {rise RISE fall FALL}
    set fields [common_fields $cell $arc $levels $points $vectors "arc from [dict get $arc pin]"]
    dict set fields START $start
    dict set fields RISE_SHARE [dict get $levels share_rise]
    dict set fields FALL_SHARE [dict get $levels share_fall]
    dict set fields SIDES [sides $arc $vdd]
    dict set fields CONNECT [connect $cell $arc]
    dict set fields IN_RISE [dict get $levels in_rise]
    dict set fields IN_FALL [dict get $levels in_fall]
    dict set fields FIRST_EDGE [dict get $edge $first]
    dict set fields SECOND_EDGE [dict get $edge $second]
    dict set fields FIRST_THRESHOLD [dict get $levels out_$first]
    dict set fields SECOND_THRESHOLD [dict get $levels out_$second]
    foreach {order direction} [list FIRST $first SECOND $second] {
        if {$direction eq "rise"} {
            dict set fields ${order}_FROM [dict get $levels low_rise]
            dict set fields ${order}_TO [dict get $levels high_rise]
        } else {
            dict set fields ${order}_FROM [dict get $levels high_fall]
            dict set fields ${order}_TO [dict get $levels low_fall]
        }
    }
    return [melt::deck::fill [melt::deck::template arc] $fields]
}

# the edges of the pin that releases the output: the enabling edge falls
# where a high level releases
proc melt::cells::release_edges {arc} {
    if {[dict get $arc release]} {
        return {fall rise}
    }
    return {rise fall}
}

# each enabling edge in its own transient from the disabled steady state:
# the operating point with the enable pin released, the data at the level that
# the output goes to and the output held at the rail that it leaves, let go a
# tenth of the hold time before the edge; the first transient, to the high
# rail, goes on through the releasing edge for the pin's charge
proc melt::cells::enable_deck {cell arc levels points fast slow} {
    set vdd [dict get $levels vdd]
    set let_go 50e-12
    lassign [release_edges $arc] enabling releasing
    set names {enable_ramps release_ramps starts seconds loads steps stops}
    foreach name $names { set $name {} }
    foreach point $points {
        lassign $point slew load
        set times [timing $levels $slew $load $fast $slow]
        set enable_ramp [dict get $times $enabling]
        set release_ramp [dict get $times $releasing]
        set hold [dict get $times hold]
        set start [expr {$let_go + 0.1 * $hold}]
        set second [expr {$start + $enable_ramp + $hold}]
        lappend enable_ramps $enable_ramp
        lappend release_ramps $release_ramp
        lappend starts $start
        lappend seconds $second
        lappend loads $load
        lappend steps [dict get $times step]
        lappend stops [expr {$second + $release_ramp + $hold}]
    }
    set vectors {}
    foreach name $names {
        lappend vectors [melt::deck::vector $name [set $name]]
    }
    set fields [common_fields $cell $arc $levels $points $vectors "three_state_enable from [dict get $arc pin]"]
    set fields [dict merge $fields [data_levels $arc $vdd]]
    dict set fields LET_GO $let_go
    dict set fields RELEASED [expr {[dict get $arc release] ? $vdd : 0}]
    dict set fields DRIVEN [expr {[dict get $arc release] ? 0 : $vdd}]
    dict set fields CONNECT [connect $cell $arc]
    dict set fields IN_ENABLE [dict get $levels in_$enabling]
    dict set fields ENABLE_EDGE [string toupper $enabling]
    dict set fields OUT_RISE [dict get $levels out_rise]
    dict set fields OUT_FALL [dict get $levels out_fall]
    dict set fields LOW_RISE [dict get $levels low_rise]
    dict set fields HIGH_RISE [dict get $levels high_rise]
    dict set fields HIGH_FALL [dict get $levels high_fall]
    dict set fields LOW_FALL [dict get $levels low_fall]
    return [melt::deck::fill [melt::deck::template enable] $fields]
}

# the device that joins the output's stacks to a supply pin, as the vector of
# its drain current in a deck where the cell is X1; the kit's device models
# are subcircuits around one device named m and the model's name
proc melt::cells::rail_device {cell supply} {
    set topology [melt::stages::topology $cell]
    set output [dict get $cell output]
    set found {}
    foreach stage [dict get $topology stages] {
        if {$output ni [dict get $stage fed]} {
            continue
        }
        foreach device [dict get $topology devices] {
            if {[dict get $device name] in [dict get $stage devices]
                    && $supply in [list [dict get $device drain] [dict get $device source]]} {
                lappend found $device
            }
        }
    }
    if {[llength $found] != 1} {
        error "cell [dict get $cell name]: [llength $found] devices join the stacks of [dict get $cell output] to $supply, not one"
    }
    set device [lindex $found 0]
    return "@m.x1.[string tolower [dict get $device name]].m[string tolower [dict get $device model]]\[id\]"
}

# released from high into a pull to the low rail, then from low into a pull
# to the high rail, each from its own operating point; the time step follows
# the enable pin and not the load, because the release is as fast as the
# driver's gates whatever the load holds
proc melt::cells::disable_deck {cell arc levels points fast slow} {
    variable pull_resistance
    variable release_share
    variable release_window
    variable release_step
    set vdd [dict get $levels vdd]
    set start 50e-12
    lassign [release_edges $arc] enabling releasing
    set names {release_ramps loads steps stops}
    foreach name $names { set $name {} }
    foreach point $points {
        lassign $point slew load
        set times [timing $levels $slew 0 $fast $slow]
        set release_ramp [dict get $times $releasing]
        lappend release_ramps $release_ramp
        lappend loads $load
        lappend steps [expr {max([dict get $times step], $release_step)}]
        lappend stops [expr {$start + $release_ramp + $release_window}]
    }
    set vectors {}
    foreach name $names {
        lappend vectors [melt::deck::vector $name [set $name]]
    }
    set fields [common_fields $cell $arc $levels $points $vectors "three_state_disable from [dict get $arc pin]"]
    set fields [dict merge $fields [data_levels $arc $vdd]]
    dict set fields START $start
    dict set fields RELEASED [expr {[dict get $arc release] ? $vdd : 0}]
    dict set fields DRIVEN [expr {[dict get $arc release] ? 0 : $vdd}]
    dict set fields CONNECT [connect $cell $arc pin]
    dict set fields PULL $pull_resistance
    dict set fields SHARE $release_share
    dict set fields IN_RELEASE [dict get $levels in_$releasing]
    dict set fields RELEASE_EDGE [string toupper $releasing]
    dict set fields RAIL_FIRST [rail_device $cell VPWR]
    dict set fields RAIL_SECOND [rail_device $cell VGND]
    return [melt::deck::fill [melt::deck::template disable] $fields]
}

# the released output driven by a ramp, charge over swing; the data are
# held at the level that drives the output low
proc melt::cells::off_deck {cell arc levels slew} {
    set vdd [dict get $levels vdd]
    set start 50e-12
    set times [timing $levels $slew 0 0 0]
    set risen [expr {$start + [dict get $times rise]}]
    set middle [expr {$risen + [dict get $times hold]}]
    set fallen [expr {$middle + [dict get $times fall]}]
    set stop [expr {$fallen + [dict get $times hold]}]
    set lines [list "VIN in 0 [expr {[dict get $arc release] ? $vdd : 0}]"]
    dict for {pin level} [dict get $arc low_side] {
        lappend lines "V[string toupper $pin] [string tolower side_$pin] 0 [expr {$level ? $vdd : 0}]"
    }
    set fields [common_fields $cell $arc $levels {{}} {} "[dict get $cell output] released by [dict get $arc pin]"]
    dict set fields SIDES [join $lines \n]
    dict set fields CONNECT [connect $cell $arc]
    foreach {field value} [list START $start RISEN $risen MIDDLE $middle FALLEN $fallen STOP $stop \
            STEP [dict get $times step]] {
        dict set fields $field [melt::deck::number $value]
    }
    return [melt::deck::fill [melt::deck::template off_pin] $fields]
}

proc melt::cells::job_name {cell arc round} {
    return "[dict get $cell name]_[arc_id $arc]_$round"
}

# the figures of one point, by Liberty's names
proc melt::cells::figures {arc result levels} {
    set derate [dict get $levels derate]
    switch -- [dict get $arc type] {
        combinational {
            if {[dict get $arc sense] eq "positive_unate"} {
                lassign {rise fall} first second
            } else {
                lassign {fall rise} first second
            }
            return [dict create \
                cell_$first [dict get $result delay_first] \
                cell_$second [dict get $result delay_second] \
                ${first}_transition [expr {[dict get $result slew_first] / $derate}] \
                ${second}_transition [expr {[dict get $result slew_second] / $derate}] \
                charge_rise [expr {-[dict get $result charge_first]}] \
                charge_fall [dict get $result charge_second]]
        }
        three_state_enable {
            lassign [release_edges $arc] enabling releasing
            set charges [dict create $enabling [dict get $result charge_first] $releasing [dict get $result charge_second]]
            return [dict create \
                cell_rise [dict get $result delay_first] \
                cell_fall [dict get $result delay_second] \
                rise_transition [expr {[dict get $result slew_first] / $derate}] \
                fall_transition [expr {[dict get $result slew_second] / $derate}] \
                charge_rise [expr {-[dict get $charges rise]}] \
                charge_fall [dict get $charges fall]]
        }
        three_state_disable {
            return [dict create \
                cell_fall [dict get $result delay_first] \
                cell_rise [dict get $result delay_second] \
                peak_fall [dict get $result peak_first] \
                peak_rise [expr {-[dict get $result peak_second]}]]
        }
    }
    error "unknown arc type [dict get $arc type]"
}

proc melt::cells::measured_names {arc} {
    if {[dict get $arc type] eq "three_state_disable"} {
        return {delay_first delay_second peak_first peak_second}
    }
    return {delay_first delay_second slew_first slew_second charge_first charge_second}
}

# runs one round of points for every (cell, arc), keyed by cell and arc
proc melt::cells::simulate {work levels round} {
    set jobs {}
    dict for {key item} $work {
        set deck [job_deck [dict get $item cell] [dict get $item arc] $levels [dict get $item points] \
            [dict get $item fast] [dict get $item slow]]
        dict set jobs [job_name [dict get $item cell] [dict get $item arc] $round] $deck
    }
    melt::ngspice::run $jobs
    set answers {}
    dict for {key item} $work {
        set arc [dict get $item arc]
        set job [job_name [dict get $item cell] $arc $round]
        set results [melt::ngspice::results $job [llength [dict get $item points]] [measured_names $arc]]
        set index 0
        foreach point [dict get $item points] {
            dict set answers $key $point [figures $arc [dict get $results $index] $levels]
            incr index
        }
    }
    return $answers
}

# off-state capacitance of each released output, rise and fall apart
proc melt::cells::off_capacitance {cells levels slew} {
    set jobs {}
    set arcs {}
    dict for {name cell} $cells {
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc type] eq "three_state_enable"} {
                dict set jobs ${name}_[dict get $cell output]_off [off_deck $cell $arc $levels $slew]
                dict set arcs $name $arc
            }
        }
    }
    if {[dict size $jobs] == 0} {
        return {}
    }
    melt::ngspice::run $jobs
    set vdd [dict get $levels vdd]
    set found {}
    dict for {name arc} $arcs {
        set job ${name}_[dict get $cells $name output]_off
        set result [dict get [melt::ngspice::results $job 1 {charge_first charge_second}] 0]
        dict set found $name [dict create \
            rise [expr {-[dict get $result charge_first] / $vdd}] \
            fall [expr {[dict get $result charge_second] / $vdd}] slew $slew]
    }
    return $found
}

proc melt::cells::table_names {{arc {}}} {
    if {$arc ne "" && [dict get $arc type] eq "three_state_disable"} {
        return {cell_rise cell_fall}
    }
    return {cell_rise cell_fall rise_transition fall_transition}
}

# largest output transition at a point
proc melt::cells::transition {figures} {
    return [expr {max([dict get $figures rise_transition], [dict get $figures fall_transition])}]
}

# load at which the slower output transition at the smallest slew reaches
# the default maximum; log-linear between the bracketing loads
proc melt::cells::bracket {loads transitions target} {
    foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] \
            below [lrange $transitions 0 end-1] above [lrange $transitions 1 end] {
        if {$below <= $target && $above >= $target} {
            if {$above == $below} {
                return $low
            }
            set share [expr {(log($target) - log($below)) / (log($above) - log($below))}]
            return [expr {exp(log($low) + $share * (log($high) - log($low)))}]
        }
    }
    error "output transition never reaches [format %.3g $target] s over loads [join $loads { }]"
}

proc melt::cells::grid_points {slews loads} {
    set points {}
    set slew_mids [melt::table::midpoints $slews]
    set load_mids [melt::table::midpoints $loads]
    foreach s [concat $slews $slew_mids] {
        foreach c [concat $loads $load_mids] {
            lappend points [list $s $c]
        }
    }
    return $points
}

# errors of each slew interval at the load points and of each load interval
# at the slew points, as shares of the bound; the centres of the cells are
# simulated too and their worst error is kept for the report
proc melt::cells::interval_errors {slews loads known {tables {}}} {
    variable relative
    variable absolute
    set slew_errors [lrepeat [expr {[llength $slews] - 1}] 0.0]
    set load_errors [lrepeat [expr {[llength $loads] - 1}] 0.0]
    set worst [dict create ratio 0.0]
    set centre [dict create ratio 0.0]
    set slew_mids [melt::table::midpoints $slews]
    set load_mids [melt::table::midpoints $loads]
    if {$tables eq ""} {
        set tables [table_names]
    }
    foreach table $tables {
        set values [grid_values $slews $loads $known $table]
        foreach s [concat $slews $slew_mids] {
            foreach c [concat $loads $load_mids] {
                set on_slew [expr {$s in $slews}]
                set on_load [expr {$c in $loads}]
                if {$on_slew && $on_load} {
                    continue
                }
                set simulated [dict get $known [list $s $c] $table]
                set interpolated [melt::table::bilinear $slews $loads $values $s $c]
                set ratio [melt::table::error_ratio $interpolated $simulated $relative $absolute]
                set found [dict create ratio $ratio table $table slew $s load $c \
                    simulated $simulated interpolated $interpolated]
                if {!$on_slew && !$on_load} {
                    if {$ratio > [dict get $centre ratio]} {
                        set centre $found
                    }
                    continue
                }
                if {$on_load} {
                    set i [melt::table::locate $slews $s]
                    lset slew_errors $i [expr {max([lindex $slew_errors $i], $ratio)}]
                } else {
                    set j [melt::table::locate $loads $c]
                    lset load_errors $j [expr {max([lindex $load_errors $j], $ratio)}]
                }
                if {$ratio > [dict get $worst ratio]} {
                    set worst $found
                }
            }
        }
    }
    return [list $slew_errors $load_errors $worst $centre]
}

proc melt::cells::grid_values {slews loads known table} {
    set values {}
    foreach s $slews {
        set row {}
        foreach c $loads {
            lappend row [dict get $known [list $s $c] $table]
        }
        lappend values $row
    }
    return $values
}

proc melt::cells::characterise {names header} {
    variable slew_low
    variable slew_high
    variable load_low
    variable start_points
    variable most_points
    variable most_rounds
    variable search_loads
    variable search_factors
    variable search_fast
    variable search_slow
    set levels [levels $header]
    set target [dict get $levels max_transition]

    set work {}
    set described {}
    foreach name $names {
        set cell [describe $name]
        dict set described $name $cell
        foreach arc [dict get $cell arcs] {
            dict set work [list $name [arc_id $arc]] [dict create cell $cell arc $arc \
                points {} fast $search_fast slow $search_slow sessions 0 simulated 0 known {}]
        }
    }

    # top load: the output transition at the smallest slew reaches the default
    # maximum; a disable arc has no transition and takes its cell's least top
    set searched {}
    dict for {key item} $work {
        if {[dict get $item arc type] ne "three_state_disable"} {
            lappend searched $key
        }
    }
    set rounds [concat [list {}] $search_factors]
    set tops {}
    for {set round 0} {$round < [llength $rounds]} {incr round} {
        set search {}
        foreach key $searched {
            set item [dict get $work $key]
            set points {}
            if {$round == 0} {
                set loads $search_loads
            } else {
                set loads {}
                foreach factor [lindex $rounds $round] {
                    lappend loads [expr {[dict get $tops $key] * $factor}]
                }

                # the first round's top gives the slope, so that later rounds
                # settle and step as the grid will, not for the weakest cell
                set slope [expr {$target / [dict get $tops $key]}]
                dict set item fast $slope
                dict set item slow $slope
            }
            foreach c $loads { lappend points [list $slew_low $c] }
            dict set search $key [dict replace $item points $points]
        }
        set answers [simulate $search $levels search$round]
        dict for {key item} $search {
            set loads {}
            set transitions {}
            foreach point [dict get $item points] {
                lappend loads [lindex $point 1]
                lappend transitions [transition [dict get $answers $key $point]]
            }
            dict set work $key sessions [expr {[dict get $work $key sessions] + 1}]
            dict set work $key simulated [expr {[dict get $work $key simulated] + [llength $loads]}]
            dict set tops $key [bracket $loads $transitions $target]
        }
    }
    dict for {key item} $work {
        if {$key in $searched} {
            continue
        }
        set least {}
        foreach other $searched {
            if {[lindex $other 0] eq [lindex $key 0]} {
                lappend least [dict get $tops $other]
            }
        }
        if {[llength $least] == 0} {
            error "cell [lindex $key 0]: a disable arc needs another arc for its load axis"
        }
        dict set tops $key [tcl::mathfunc::min {*}$least]
    }
    dict for {key top} $tops {
        set top [format %.3g $top]
        dict set work $key top $top
        dict set work $key slews [melt::table::geometric $slew_low $slew_high $start_points]
        dict set work $key loads [melt::table::geometric $load_low $top $start_points]
        dict set work $key fast [expr {$target / $top}]
        dict set work $key slow [expr {$target / $top}]
    }

    # grid, midpoints, and one more point on each axis per round where needed
    set open [dict keys $work]
    for {set round 0} {[llength $open] > 0} {incr round} {
        if {$round >= $most_rounds} {
            error "grid refinement did not settle in $most_rounds rounds"
        }
        set batch {}
        foreach key $open {
            set item [dict get $work $key]
            set points {}
            foreach point [grid_points [dict get $item slews] [dict get $item loads]] {
                if {![dict exists $item known $point]} {
                    lappend points $point
                }
            }
            dict set item points $points
            dict set batch $key $item
        }
        set answers [simulate $batch $levels grid$round]
        set still {}
        foreach key $open {
            dict for {point figures} [dict get $answers $key] {
                dict set work $key known $point $figures
            }
            dict set work $key sessions [expr {[dict get $work $key sessions] + 1}]
            dict set work $key simulated [expr {[dict get $work $key simulated] + [llength [dict get $batch $key points]]}]
            set slews [dict get $work $key slews]
            set loads [dict get $work $key loads]
            lassign [interval_errors $slews $loads [dict get $work $key known] \
                [table_names [dict get $work $key arc]]] slew_errors load_errors worst centre
            dict set work $key worst $worst
            dict set work $key centre $centre
            set new_slews [melt::table::refine $slews $slew_errors $most_points]
            set new_loads [melt::table::refine $loads $load_errors $most_points]
            if {$new_slews ne $slews || $new_loads ne $loads} {
                dict set work $key slews $new_slews
                dict set work $key loads $new_loads
                lappend still $key
            }
        }
        set open $still
    }

    # the released output at the middle slew of the starting grid
    set middle_slew [lindex [melt::table::geometric $slew_low $slew_high $start_points] [expr {$start_points / 2}]]
    set off [off_capacitance $described $levels $middle_slew]

    # pin capacitance at the grid point nearest the middle of both axes
    set cells {}
    dict for {key item} $work {
        lassign $key name id
        set slews [dict get $item slews]
        set loads [dict get $item loads]
        set middle [list [lindex $slews [expr {[llength $slews] / 2}]] [lindex $loads [expr {[llength $loads] / 2}]]]
        set figures [dict get $item known $middle]
        set vdd [dict get $levels vdd]
        set cell [dict get $item cell]
        set arc [dict get $item arc]
        foreach table [table_names $arc] {
            dict set arc $table [grid_values $slews $loads [dict get $item known] $table]
        }
        dict set arc slews $slews
        dict set arc loads $loads
        dict set arc worst [dict get $item worst]
        dict set arc centre [dict get $item centre]
        dict set arc sessions [dict get $item sessions]
        dict set arc simulated [dict get $item simulated]
        dict set arc top [dict get $item top]
        if {[dict exists $figures charge_rise]} {
            dict set arc capacitance [dict create \
                rise [expr {[dict get $figures charge_rise] / $vdd}] \
                fall [expr {[dict get $figures charge_fall] / $vdd}] \
                slew [lindex $middle 0] load [lindex $middle 1]]
        }
        if {![dict exists $cells $name]} {
            dict set cells $name $cell
            dict set cells $name arcs {}
            dict set cells $name ways [ways $cell]
            if {[dict exists $off $name]} {
                dict set cells $name output_capacitance [dict get $off $name]
            }
        }
        dict with cells $name {
            lappend arcs $arc
        }
    }
    return $cells
}

# every way of switching the output: from one input state to another in
# which the output is driven to the other level, any number of inputs
# switching together; a released output is taken at the rail it leaves,
# and a release itself drives no current into the net, so it is no way
proc melt::cells::ways {cell} {
    set function [dict get $cell function]
    set three_state [dict get $cell three_state]
    set inputs [dict get $cell inputs]
    set ways {}
    foreach from [states $inputs] {
        foreach to [states $inputs] {
            if {$from eq $to || [released $three_state $to]} {
                continue
            }
            set level [evaluate $function $to]
            if {[released $three_state $from]} {
                set kind enable
            } elseif {[evaluate $function $from] != $level} {
                set kind drive
            } else {
                continue
            }
            set switching {}
            set held {}
            foreach pin $inputs {
                if {[dict get $from $pin] != [dict get $to $pin]} {
                    lappend switching $pin [expr {[dict get $to $pin] ? "rise" : "fall"}]
                } else {
                    lappend held $pin [dict get $to $pin]
                }
            }
            lappend ways [dict create switching $switching held $held \
                output [expr {$level ? "rise" : "fall"}] kind $kind]
        }
    }
    return $ways
}

# a list of ways that later steps take the worst of must hold every way
proc melt::cells::check_ways {cell ways} {
    set missing {}
    foreach way [melt::cells::ways $cell] {
        if {$way ni $ways} {
            lappend missing [way_text $way]
        }
    }
    if {[llength $missing] > 0} {
        error "cell [dict get $cell name]: the ways of switching the output lack [join $missing {; }]"
    }
    foreach way $ways {
        if {$way ni [melt::cells::ways $cell]} {
            error "cell [dict get $cell name]: [way_text $way] does not switch the output"
        }
    }
    return [llength $ways]
}

proc melt::cells::way_text {way} {
    set words {}
    foreach {pin edge} [dict get $way switching] {
        lappend words "$pin $edge"
    }
    set text [join $words " and "]
    if {[dict size [dict get $way held]] > 0} {
        set levels {}
        dict for {pin level} [dict get $way held] {
            lappend levels "$pin=$level"
        }
        append text " with [join $levels {, }]"
    }
    if {[dict get $way kind] eq "enable"} {
        append text ", output enabled from the other rail"
    }
    return "$text: output [dict get $way output]s"
}
