namespace eval melt {
    variable build [file join $root build]
    variable corner tt
}
namespace eval melt::flow {}

proc melt::kit {} {
    if {[info exists ::env(MELT_KIT)] && $::env(MELT_KIT) ne ""} {
        return $::env(MELT_KIT)
    }
    return sky130A
}

proc melt::flow::header {} {
    return [melt::liberty::read_header [melt::liberty::kit_header_path [melt::kit]]]
}

proc melt::flow::cell_names {{library melt}} {
    return [dict keys [melt::cells::config $library]]
}

proc melt::flow::library_name {library} {
    return [dict get [melt::cells::library_of $library] name]
}

proc melt::flow::library_path {library} {
    return [file join $::melt::build lib [library_name $library].lib]
}

proc melt::flow::char_path {name} {
    return [file join $::melt::build char $name.tcl]
}

proc melt::flow::char {names} {
    if {[llength $names] == 0} {
        set names [cell_names]
    }
    set cells [melt::cells::characterise $names [header]]
    dict for {name cell} $cells {
        set path [char_path $name]
        file mkdir [file dirname $path]
        set channel [open $path.partial w]
        puts $channel $cell
        close $channel
        file rename -force $path.partial $path
        puts "cell $name: [summary $cell]"
    }
}

proc melt::flow::summary {cell} {
    set words {}
    foreach arc [dict get $cell arcs] {
        lappend words "[dict get $arc pin] [llength [dict get $arc slews]]x[llength [dict get $arc loads]],\
            worst [format %.2f [dict get $arc worst ratio]] of the bound"
    }
    return [join $words {; }]
}

proc melt::flow::load_cell {name} {
    set path [char_path $name]
    if {![file readable $path]} {
        error "cell $name has not been characterised ($path is missing); run melt char $name"
    }
    set channel [open $path]
    set cell [string trim [read $channel]]
    close $channel
    if {[catch {dict size $cell}] || ![dict exists $cell arcs] || [dict get $cell name] ne $name} {
        error "cell $name: $path is garbled"
    }
    return $cell
}

# a cell whose tables still miss between points stays out and must be listed
# under the name of its sign-off configuration (melt or kit)
proc melt::flow::lib {{library melt}} {
    set header [header]
    set kept {}
    set missing {}
    foreach name [cell_names $library] {
        set cell [load_cell $name]
        lassign [misses $library $cell] cell_missing arcs
        set missing [dict merge $missing $cell_missing]
        if {[llength $arcs] == 0} {
            continue
        }
        dict set cell arcs $arcs
        melt::cells::check_ways $cell [dict get $cell ways]
        dict set cell max_capacitance [expr {[max_load $cell] / [dict get $header capacitance_scale]}]
        lappend kept [scale_cell $cell $header]
    }

    set name [library_name $library]
    if {$library eq "kit"} {
        set comment "$name: written by `melt kit` (make check) from MELT's own ngspice runs of the kit's sky130_fd_sc_hd netlists; a validation library for the comparison with the kit's tables, never shipped"
    } else {
        set comment "$name: written by `melt lib` (make) from MELT's own ngspice runs"
    }
    append comment "; thresholds, units and conditions follow the header of the kit's sky130_fd_sc_hd tt_025C_1v80 library"
    check_missing $missing
    set path [library_path $library]
    melt::liberty::write $path [melt::liberty::text $header $name $kept $comment]
    puts "wrote $path ([llength $kept] cells)"
    if {$library eq "melt"} {
        foreach cell $kept {
            melt::verilog::write [file join $::melt::build verilog [dict get $cell name].v] [melt::verilog::text $cell]
        }
    }
}

# arcs that miss the bound between points, keyed as they stand in
# signoff/pending, and the arcs that are kept; a disable arc that misses is
# left out alone, any other arc takes its cell out with it, because an input
# without its arc would go untimed
proc melt::flow::misses {library cell} {
    set name [dict get $cell name]
    set missing {}
    set kept {}
    set whole {}
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc worst ratio] <= 1.0} {
            lappend kept $arc
        } elseif {[dict get $arc type] eq "three_state_disable"} {
            dict set missing "arc:$library:$name/[melt::cells::arc_id $arc]/$::melt::corner" [melt::report::miss $arc]
        } else {
            lappend whole [melt::report::miss $arc]
        }
    }
    if {[llength $whole] > 0} {
        return [list [dict create "$library:liberty:$name/$::melt::corner/present" [join $whole {; }]] {}]
    }
    return [list $missing $kept]
}

# the validation library: the kit's cells through the same characteriser
proc melt::flow::kit {} {
    char [cell_names kit]
    lib kit
}

proc melt::flow::report {} {
    set cells {}
    set missing {}
    foreach library {melt kit} {
        foreach name [cell_names $library] {
            set cell [load_cell $name]
            dict set cell library $library
            lappend cells $cell
            set missing [dict merge $missing [lindex [misses $library $cell] 0]]
        }
    }
    set reference [file join $::melt::build signoff kit models reference.$::melt::corner.csv]
    set path [file join $::melt::build reports cells.md]
    melt::report::write_cells $path $cells $missing [melt::report::read_reference $reference]
    puts "wrote $path"
    set path [file join $::melt::build reports nets.md]
    melt::report::write_nets $path [melt::nets::config] [melt::nets::read_summary] \
        [melt::direct::read_rows] [hand_average] [melt::fit::width_checks]
    puts "wrote $path"
    set path [file join $::melt::build reports fit.md]
    melt::report::write_fit $path [melt::fit::layer_analyses] [melt::fit::peer_analysis]
    puts "wrote $path"
    set path [file join $::melt::build reports em.md]
    melt::report::write_em $path
    puts "wrote $path"
}

# the average current of the first segment of melt_inv_1 on met1_300 against C V f
proc melt::flow::hand_average {} {
    set cell melt_inv_1
    set net met1_300
    set levels [melt::cells::levels [header]]
    set found {}
    foreach row [melt::direct::read_rows] {
        if {[dict get $row cell] eq $cell && [dict get $row net] eq $net && [dict get $row segment] == 1} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "the direct reference holds [llength $found] first segments of $cell on $net, not one"
    }
    set row [lindex $found 0]
    set receiver [melt::direct::receiver_capacitance]
    set capacitance [melt::direct::charged_capacitance \
        [melt::nets::read_netlist [melt::nets::netlist_path $net]] $receiver]
    set vdd [dict get $levels vdd]
    return [dict create cell $cell net $net slew_ns [dict get $row slew_ns] \
        toggle_mhz [dict get $row toggle_mhz] simulated [dict get $row average_ua] \
        capacitance $capacitance receiver $receiver vdd $vdd \
        estimate [expr {$capacitance * $vdd * [dict get $row toggle_mhz] * 1e6 * 1e6}]]
}

proc melt::flow::max_load {cell} {
    set loads {}
    foreach arc [dict get $cell arcs] {
        lappend loads [lindex [dict get $arc loads] end]
    }
    return [tcl::mathfunc::min {*}$loads]
}

# seconds and farads into the header's units
proc melt::flow::scale_cell {cell header} {
    set time [dict get $header time_scale]
    set load [dict get $header capacitance_scale]
    set arcs {}
    foreach arc [dict get $cell arcs] {
        foreach table [melt::cells::table_names $arc] {
            set rows {}
            foreach row [dict get $arc $table] {
                set scaled {}
                foreach v $row { lappend scaled [expr {$v / $time}] }
                lappend rows $scaled
            }
            dict set arc $table $rows
        }
        set slews {}
        foreach v [dict get $arc slews] { lappend slews [expr {$v / $time}] }
        set loads {}
        foreach v [dict get $arc loads] { lappend loads [expr {$v / $load}] }
        dict set arc slews $slews
        dict set arc loads $loads
        lappend arcs $arc
    }
    dict set cell arcs $arcs

    # pin capacitance from the arcs that measure it, the released output's apart
    dict set cell capacitance {}
    foreach arc $arcs {
        if {![dict exists $arc capacitance]} {
            continue
        }
        foreach edge {rise fall} {
            dict set cell capacitance [dict get $arc pin] $edge [expr {[dict get $arc capacitance $edge] / $load}]
        }
    }
    if {[dict exists $cell output_capacitance]} {
        foreach edge {rise fall} {
            dict set cell output_capacitance $edge [expr {[dict get $cell output_capacitance $edge] / $load}]
        }
    }
    foreach pin [dict get $cell inputs] {
        if {![dict exists $cell capacitance $pin]} {
            error "cell [dict get $cell name]: no arc measures the capacitance of $pin"
        }
    }
    return $cell
}

proc melt::flow::check_missing {missing} {
    if {[dict size $missing] == 0} {
        return
    }
    set path [file join $::melt::root signoff pending]
    set listed {}
    if {[file readable $path]} {
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            lappend listed [lindex [regexp -all -inline {\S+} $line] 0]
        }
        close $channel
    }
    set absent {}
    dict for {key reason} $missing {
        puts "left out: $key  $reason"
        if {$key ni $listed} {
            lappend absent "$key  $reason"
        }
    }
    if {[llength $absent] > 0} {
        error "left out, but not in signoff/pending:\n[join $absent \n]"
    }
}

# runs a step in listing mode: the first round with work left prints its commands
proc melt::flow::jobs {step names} {
    if {$step ne "cells"} {
        error "melt jobs knows the step cells only"
    }
    set melt::ngspice::listing 1
    if {[catch {char $names} message options]} {
        if {$message eq "MELT_LISTED"} {
            return
        }
        return -options $options $message
    }
    puts "# every job of step $step is done"
}

proc melt::main {argv} {
    set command [lindex $argv 0]
    set rest [lrange $argv 1 end]
    switch -- $command {
        char { melt::flow::char $rest }
        lib {
            if {[llength $rest] > 1} {
                error "usage: melt lib \[melt | kit\]"
            }
            melt::flow::lib {*}$rest
        }
        kit { melt::flow::kit }
        extract { melt::nets::extract_views $rest }
        nets {
            if {[llength $rest] > 0} {
                error "usage: melt nets"
            }
            melt::nets::run
        }
        direct {
            if {[llength $rest] > 0} {
                error "usage: melt direct"
            }
            melt::direct::run
        }
        em {
            switch -- $rest {
                direct { melt::direct::em_run }
                compare { melt::em::compared }
                "" { melt::em::run }
                default { error "usage: melt em \[direct | compare\]" }
            }
        }
        reduce {
            if {[llength $rest] > 0} {
                error "usage: melt reduce"
            }
            melt::reduce::run
        }
        macro {
            if {[lindex $rest 0] eq "--touchstone"} {
                if {[llength $rest] != 2} {
                    error "usage: melt macro --touchstone FILE.yNp"
                }
                melt::macro::touchstone [lindex $rest 1]
                return
            }
            melt::macro::run $rest
            if {[llength $rest] == 0} {
                melt::macro::run_peer
            }
        }
        sweep {
            melt::sweep::run $rest
            if {[llength $rest] == 0} {
                melt::sweep::run_peer
            }
        }
        bench {
            switch -- $rest {
                nets { melt::nets::bench }
                fit { melt::fit::fit_bench }
                lossless { melt::fit::lossless_bench }
                lossy { melt::lossy::bench }
                em { melt::em::bench }
                default { error "usage: melt bench nets | fit | lossless | lossy | em" }
            }
        }
        lossy {
            if {[llength $rest] > 0} {
                error "usage: melt lossy"
            }
            melt::lossy::run
        }
        report { melt::flow::report }
        drivers { melt::driver::run $rest }
        jobs {
            if {[llength $rest] < 1} {
                error "usage: melt jobs STEP \[CELL...\]"
            }
            melt::flow::jobs [lindex $rest 0] [lrange $rest 1 end]
        }
        "" - all {
            melt::flow::char {}
            melt::flow::lib
        }
        default {
            error "usage: melt \[all | char CELL... | lib | kit | extract NET... | nets | direct | drivers CELL... | em direct | em compare | sweep NET... | reduce | macro NET... | macro --touchstone FILE.yNp | lossy | bench nets|fit|lossless|lossy|em | report | jobs STEP\]"
        }
    }
}
