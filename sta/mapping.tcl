namespace eval melt::mapping {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable top melt_mapping
    variable design [file join $root sta mapping.v]
    # statistics ahead of the cells
    variable counts {wires {wire bits} {public wires} {public wire bits} ports {port bits}
        memories {memory bits} processes}
}

# yosys from the project root
proc melt::mapping::yosys {commands log} {
    variable root
    set here [pwd]
    set saved [expr {[info exists ::env(TMPDIR)] ? [list $::env(TMPDIR)] : {}}]
    set ::env(TMPDIR) /tmp
    cd $root
    try {
        set code [catch {exec yosys -p $commands 2>@1} output options]
        if {$code != 0 && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "yosys could not be run: $output"
        }
    } finally {
        cd $here
        if {$saved eq ""} {
            unset ::env(TMPDIR)
        } else {
            set ::env(TMPDIR) [lindex $saved 0]
        }
    }
    file mkdir [file dirname $log]
    set channel [open $log w]
    puts $channel $output
    close $channel
    return [list $code $output]
}

# refuse paths the command line cannot carry, since yosys splits it at blanks and
# semicolons and keeps quotes in words
proc melt::mapping::word {path} {
    if {[regexp {[\s"';]} $path]} {
        error "path '$path' holds a blank, a quote or a semicolon, which Yosys's command line cannot carry"
    }
    return $path
}

# error lines of yosys and abc
proc melt::mapping::failure {output} {
    set errors [regexp -all -inline -line -nocase {^.*(?:error|cannot be used).*$} $output]
    if {[llength $errors] == 0} {
        return "no line tells of an error"
    }
    return [join [lmap line $errors {string trim $line}] "; "]
}

# mapping run
proc melt::mapping::map {library netlist log} {
    set library [file normalize $library]
    set netlist [file normalize $netlist]
    file mkdir [file dirname $netlist]
    file delete $netlist
    lassign [yosys "tcl sta/synth.tcl [word $library] [word $netlist]" $log] code output
    if {$code != 0} {
        error "yosys mapping on $library failed: [failure $output] (log $log)"
    }
    return $output
}

# warning lines in any case
proc melt::mapping::warnings {text} {
    return [regexp -all -inline -line -nocase {^.*warning.*$} $text]
}

proc melt::mapping::check_log {text} {
    set lines [warnings $text]
    if {[llength $lines] > 0} {
        error "the Yosys log has [llength $lines] warning line(s): [join $lines { | }]"
    }
}

# cell counts of the last statistics
proc melt::mapping::statistics {text {module {}}} {
    variable top
    variable counts
    if {$module eq ""} {
        set module $top
    }
    set lines [split $text \n]
    set starts [lsearch -all -regexp $lines "^=== [string map {. \\.} $module] ===\\s*$"]
    if {[llength $starts] == 0} {
        error "the Yosys log has no statistics of module $module"
    }
    set total ""
    set cells {}
    set state header
    # column heads, then counts
    foreach line [lrange $lines [expr {[lindex $starts end] + 1}] end] {
        if {$state eq "header" && [regexp {^\s*(\+-|\|)} $line]} {
            continue
        }
        if {[string trim $line] eq ""} {
            if {$state eq "header"} {
                continue
            }
            break
        }
        # count, stat -liberty area, name
        if {![regexp {^\s*(\d+)\s+(?:(?:-|[0-9][0-9.eE+-]*)\s+)?(\S.*?)\s*$} $line -> count name]} {
            error "statistics of $module: line '[string trim $line]' cannot be read"
        }
        if {$state ne "cells"} {
            set state counts
            if {$name eq "cells"} {
                set total $count
                set state cells
            } elseif {$name ni $counts} {
                error "statistics of $module: line '[string trim $line]' cannot be read"
            }
            continue
        }
        if {[regexp {\s} $name] || [dict exists $cells $name]} {
            error "statistics of $module: line '[string trim $line]' cannot be read"
        }
        dict set cells $name $count
    }
    if {$total eq ""} {
        error "statistics of $module: no cells line"
    }
    set sum 0
    dict for {name count} $cells {
        incr sum $count
    }
    if {$sum != $total} {
        error "statistics of $module: the cell types add up to $sum, not the $total cells listed"
    }
    return [dict create total $total cells $cells]
}

# instances of the written netlist
proc melt::mapping::instances {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line {^module\s+(\S+)\s*\(} $text]} {
        error "netlist $netlist holds no module"
    }
    set cells {}
    foreach line [split $text \n] {
        if {[regexp {^\s*assign\s+(.*?)\s*=\s*(.*?)\s*;\s*$} $line -> left right]} {
            if {![regexp {^(?:\\?[A-Za-z_][\w$]*(?:\s*\[\d+(?::\d+)?\])?|\d+'[bh][0-9a-fA-FxzXZ]+)$} $right]} {
                error "netlist $netlist computes logic outside the cells: $line"
            }
        } elseif {[regexp {^\s*(\\?[A-Za-z_][\w$]*)\s+(\\?[^\s(]+)\s*\(} $line -> type name]
                && $type ne "module"} {
            dict incr cells $type
        }
    }
    return $cells
}

# melt cells with a nand2 and an inverter
proc melt::mapping::check_cells {stats} {
    set cells [dict get $stats cells]
    if {[dict get $stats total] == 0} {
        error "the mapped design has no cells"
    }
    set foreign [lsearch -all -inline -not -glob [dict keys $cells] melt_*]
    if {[llength $foreign] > 0} {
        error "the mapped design holds cells that are not MELT cells: [join $foreign {, }]"
    }
    if {![dict exists $cells melt_nand2_1]} {
        error "the mapped design uses no melt_nand2_1"
    }
    if {[llength [lsearch -all -glob [dict keys $cells] melt_inv_*]] == 0} {
        error "the mapped design uses no inverter"
    }
}

# log check
proc melt::mapping::check {text} {
    check_log $text
    set stats [statistics $text]
    check_cells $stats
    return [dict get $stats cells]
}

# map, check and prove
proc melt::mapping::run {library folder models} {
    set netlist [file join $folder mapped.v]
    set log [map $library $netlist [file join $folder mapping.log]]
    set cells [check $log]
    prove $netlist $models [file join $folder prove.log]
    return $cells
}

# proof against the design
proc melt::mapping::prove {netlist models log {against {}}} {
    variable top
    variable design
    if {$against eq ""} {
        set against $design
    }
    set gate [list [word [file normalize $netlist]]]
    if {[llength $models] == 0} {
        error "no Verilog model of the cells is given"
    }
    foreach model $models {
        if {![file readable $model]} {
            error "Verilog model $model cannot be read"
        }
        lappend gate [word [file normalize $model]]
    }
    # read the models with -specify, as yosys parses their polarised path delays only so,
    # and delete the timing cells it makes of them, which drive nothing and have no sat model
    set commands [join [list \
        "read_verilog [word [file normalize $against]]" \
        "hierarchy -check -top $top" "proc" "rename $top gold" "design -stash gold" \
        "read_verilog -specify [join $gate { }]" "delete t:\$specify2 t:\$specify3 t:\$specrule" \
        "hierarchy -check -top $top" "proc" "flatten" "rename $top gate" "design -stash gate" \
        "design -copy-from gold -as gold gold" "design -copy-from gate -as gate gate" \
        "miter -equiv -flatten -make_assert gold gate miter" "hierarchy -top miter" \
        "sat -verify -prove-asserts -show-ports miter"] "; "]
    # leave this log unchecked for warnings, since yosys warns as it turns the real delays into strings
    lassign [yosys $commands $log] code output
    if {$code != 0} {
        error "the mapped netlist $netlist is not proved equal to $against: [failure $output] (log $log)"
    }
    if {![regexp -line {^SAT proof finished - no model found: SUCCESS!} $output]} {
        error "the proof of $netlist against $against did not report success (log $log)"
    }
}
