namespace eval melt::cells {
    variable devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
    variable supplies {VGND VNB VPB VPWR}

    # grid and refinement rules
    variable slew_low 10e-12
    variable slew_high 1.5e-9
    variable load_low 0.5e-15
    variable start_points 7
    variable most_points 12
    variable relative 0.025
    variable absolute 1e-12
    variable most_rounds 12
    variable search_loads {2e-15 6e-15 2e-14 6e-14 2e-13 6e-13 2e-12 6e-12}
    variable search_factors {{0.7 0.85 1.0 1.15 1.4} {0.96 0.98 1.0 1.02 1.04}}
    variable search_fast 1e3
    variable search_slow 3e4
}

proc melt::cells::config {} {
    set path [file join $::melt::root config cells.csv]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "cell,function,output"} {
        error "$path: the first line must be 'cell,function,output'"
    }
    set cells {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 3} {
            error "$path: garbled line '$line'"
        }
        lassign $fields name function output
        dict set cells $name [dict create function $function output $output]
    }
    return $cells
}

proc melt::cells::netlist_path {name} {
    return [file join $::melt::root cells $name.spice]
}

# the netlist goes into the deck as text, so that a changed netlist changes
# the deck and a finished job of the old netlist is not taken again
proc melt::cells::netlist_text {name} {
    set channel [open [netlist_path $name]]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

# pins from the subcircuit line; only the two core devices, no multiplier
proc melt::cells::read_netlist {name} {
    variable devices
    set path [netlist_path $name]
    if {![file readable $path]} {
        error "cell $name: netlist $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pins {}
    set area 0.0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> subckt rest]} {
            if {$subckt ne $name} {
                error "cell $name: netlist defines $subckt"
            }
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
            if {![regexp {\mw=([0-9.]+)} $line -> width] || ![regexp {\ml=([0-9.]+)} $line -> length]} {
                error "cell $name: no width or length in '$line'"
            }
            set area [expr {$area + $width * $length}]
        }
    }
    if {$pins eq ""} {
        error "cell $name: no .subckt line in $path"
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

# sense of each input, and a side state that lets it through
proc melt::cells::arcs {function inputs} {
    set arcs {}
    set count [llength $inputs]
    foreach pin $inputs {
        set positive 0
        set negative 0
        set side {}
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set values {}
            set index 0
            foreach other $inputs {
                dict set values $other [expr {($code >> $index) & 1}]
                incr index
            }
            if {[dict get $values $pin]} {
                continue
            }
            set low [evaluate $function $values]
            dict set values $pin 1
            set high [evaluate $function $values]
            if {$low != $high} {
                if {$high} { set positive 1 } else { set negative 1 }
                if {$side eq ""} {
                    set side [dict remove $values $pin]
                    if {$side eq ""} { set side {none {}} }
                }
            }
        }
        if {$positive && $negative} {
            set sense non_unate
        } elseif {$positive} {
            set sense positive_unate
        } elseif {$negative} {
            set sense negative_unate
        } else {
            continue
        }
        if {[dict exists $side none]} { set side {} }
        lappend arcs [dict create pin $pin sense $sense side $side]
    }
    return $arcs
}

proc melt::cells::describe {name} {
    variable supplies
    set config [config]
    if {![dict exists $config $name]} {
        error "cell $name is not listed in config/cells.csv"
    }
    set netlist [read_netlist $name]
    set output [dict get $config $name output]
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
    set function [dict get $config $name function]
    set arcs [arcs $function $inputs]
    if {[llength $arcs] == 0} {
        error "cell $name: no input switches $output"
    }
    return [dict create name $name pins $pins inputs $inputs output $output \
        function $function arcs $arcs area [dict get $netlist area]]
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

proc melt::cells::connect {cell arc} {
    set nodes {}
    foreach pin [dict get $cell pins] {
        switch -- $pin {
            VGND - VNB { lappend nodes vss }
            VPB - VPWR { lappend nodes vdd }
            default {
                if {$pin eq [dict get $cell output]} {
                    lappend nodes out
                } elseif {$pin eq [dict get $arc pin]} {
                    lappend nodes in
                } else {
                    lappend nodes [string tolower side_$pin]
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

# the time step follows the expected output edge, which is no faster than
# the fast slope (output transition per farad), a tenth of the input ramp
# or 3 ps; the slow slope sets the settling time
proc melt::cells::job_deck {cell arc levels points fast slow} {
    set vdd [dict get $levels vdd]
    set start 50e-12
    set names {slews holds loads steps stops middles}
    foreach name $names { set $name {} }
    foreach point $points {
        lassign $point slew load
        set ramp [expr {$slew / [dict get $levels share_rise]}]
        set fall_ramp [expr {$slew / [dict get $levels share_fall]}]
        set hold [expr {max($ramp, $fall_ramp) + 1e-9 + 8.0 * $slow * $load}]
        set edge [expr {max($fast * $load, min($ramp, $fall_ramp) / 10.0, 3e-12)}]
        lappend slews $slew
        lappend holds $hold
        lappend loads $load
        lappend middles [expr {$start + $ramp + $hold}]
        lappend stops [expr {$start + $ramp + $hold + $fall_ramp + $hold}]
        lappend steps [expr {$edge / 40.0}]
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
    set fields [dict create \
        TITLE "* [dict get $cell name] arc from [dict get $arc pin]" \
        MODELS [melt::ngspice::models] CORNER tt \
        NETLIST [netlist_text [dict get $cell name]] \
        TEMP [dict get $levels temp] VDD $vdd START $start \
        RISE_SHARE [dict get $levels share_rise] FALL_SHARE [dict get $levels share_fall] \
        SIDES [sides $arc $vdd] \
        CONNECT [connect $cell $arc] CELL [dict get $cell name] \
        VECTORS [join $vectors \n] POINTS [llength $points] \
        IN_RISE [dict get $levels in_rise] IN_FALL [dict get $levels in_fall] \
        FIRST_EDGE [dict get $edge $first] SECOND_EDGE [dict get $edge $second] \
        FIRST_THRESHOLD [dict get $levels out_$first] SECOND_THRESHOLD [dict get $levels out_$second]]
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

proc melt::cells::job_name {cell arc round} {
    return "[dict get $cell name]_[dict get $arc pin]_$round"
}

# the figures of one point, by Liberty's names
proc melt::cells::figures {arc result levels} {
    set derate [dict get $levels derate]
    set vdd [dict get $levels vdd]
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

proc melt::cells::measured_names {} {
    return {delay_first delay_second slew_first slew_second charge_first charge_second}
}

# runs one round of points for every (cell, arc), keyed by cell and arc pin
proc melt::cells::simulate {work levels round} {
    set jobs {}
    dict for {key item} $work {
        lassign $key name pin
        set deck [job_deck [dict get $item cell] [dict get $item arc] $levels [dict get $item points] \
            [dict get $item fast] [dict get $item slow]]
        dict set jobs [job_name [dict get $item cell] [dict get $item arc] $round] $deck
    }
    melt::ngspice::run $jobs
    set answers {}
    dict for {key item} $work {
        set job [job_name [dict get $item cell] [dict get $item arc] $round]
        set results [melt::ngspice::results $job [llength [dict get $item points]] [measured_names]]
        set index 0
        foreach point [dict get $item points] {
            dict set answers $key $point [figures [dict get $item arc] [dict get $results $index] $levels]
            incr index
        }
    }
    return $answers
}

proc melt::cells::table_names {} {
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
proc melt::cells::interval_errors {slews loads known} {
    variable relative
    variable absolute
    set slew_errors [lrepeat [expr {[llength $slews] - 1}] 0.0]
    set load_errors [lrepeat [expr {[llength $loads] - 1}] 0.0]
    set worst [dict create ratio 0.0]
    set centre [dict create ratio 0.0]
    set slew_mids [melt::table::midpoints $slews]
    set load_mids [melt::table::midpoints $loads]
    foreach table [table_names] {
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
    foreach name $names {
        set cell [describe $name]
        foreach arc [dict get $cell arcs] {
            dict set work [list $name [dict get $arc pin]] [dict create cell $cell arc $arc \
                points {} fast $search_fast slow $search_slow sessions 0 simulated 0 known {}]
        }
    }

    # top load: the output transition at the smallest slew reaches the default maximum
    set rounds [concat [list {}] $search_factors]
    set tops {}
    for {set round 0} {$round < [llength $rounds]} {incr round} {
        set search {}
        dict for {key item} $work {
            set points {}
            if {$round == 0} {
                set loads $search_loads
            } else {
                set loads {}
                foreach factor [lindex $rounds $round] {
                    lappend loads [expr {[dict get $tops $key] * $factor}]
                }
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
            lassign [interval_errors $slews $loads [dict get $work $key known]] slew_errors load_errors worst centre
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

    # pin capacitance at the grid point nearest the middle of both axes
    set cells {}
    dict for {key item} $work {
        lassign $key name pin
        set slews [dict get $item slews]
        set loads [dict get $item loads]
        set middle [list [lindex $slews [expr {[llength $slews] / 2}]] [lindex $loads [expr {[llength $loads] / 2}]]]
        set figures [dict get $item known $middle]
        set vdd [dict get $levels vdd]
        set cell [dict get $item cell]
        set arc [dict get $item arc]
        foreach table [table_names] {
            dict set arc $table [grid_values $slews $loads [dict get $item known] $table]
        }
        dict set arc slews $slews
        dict set arc loads $loads
        dict set arc worst [dict get $item worst]
        dict set arc centre [dict get $item centre]
        dict set arc sessions [dict get $item sessions]
        dict set arc simulated [dict get $item simulated]
        dict set arc top [dict get $item top]
        dict set arc capacitance [dict create \
            rise [expr {[dict get $figures charge_rise] / $vdd}] \
            fall [expr {[dict get $figures charge_fall] / $vdd}] \
            slew [lindex $middle 0] load [lindex $middle 1]]
        if {![dict exists $cells $name]} {
            dict set cells $name $cell
            dict set cells $name arcs {}
        }
        dict with cells $name {
            lappend arcs $arc
        }
    }
    return $cells
}
