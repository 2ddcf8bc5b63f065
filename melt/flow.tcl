namespace eval melt {
    variable build [file join $root build]
    variable library melt_tt_025C_1v80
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

proc melt::flow::cell_names {} {
    return [dict keys [melt::cells::config]]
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
proc melt::flow::lib {} {
    set header [header]
    set kept {}
    set missing {}
    set characterised {}
    foreach name [cell_names] {
        set cell [load_cell $name]
        lappend characterised $cell
        set misses {}
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc worst ratio] > 1.0} {
                lappend misses [melt::report::miss $arc]
            }
        }
        if {[llength $misses] > 0} {
            dict set missing "melt:liberty:$name/$::melt::corner/present" [join $misses {; }]
            continue
        }
        dict set cell max_capacitance [expr {[max_load $cell] / [dict get $header capacitance_scale]}]
        set cell [scale_cell $cell $header]
        lappend kept $cell
        melt::verilog::write [file join $::melt::build verilog $name.v] [melt::verilog::text $cell]
    }

    set comment "$::melt::library: written by `melt lib` (make) from MELT's own ngspice runs; thresholds, units and conditions follow the header of the kit's sky130_fd_sc_hd tt_025C_1v80 library"
    set path [file join $::melt::build lib $::melt::library.lib]
    melt::liberty::write $path [melt::liberty::text $header $::melt::library $kept $comment]
    melt::report::write_cells [file join $::melt::build reports cells.md] $characterised $missing
    check_missing $missing
    puts "wrote $path ([llength $kept] cells)"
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
        foreach table [melt::cells::table_names] {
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

    # pin capacitance from the arc of that pin
    dict set cell capacitance {}
    foreach arc $arcs {
        foreach edge {rise fall} {
            dict set cell capacitance [dict get $arc pin] $edge [expr {[dict get $arc capacitance $edge] / $load}]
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
        error "cells left out of the library are not in signoff/pending:\n[join $absent \n]"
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
        lib { melt::flow::lib }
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
            error "usage: melt \[all | char CELL... | lib | jobs STEP\]"
        }
    }
}
