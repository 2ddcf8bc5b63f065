source [file join [file dirname [file normalize [info script]]] setup.tcl]

# a project root of its own, with the cells of tests/cases
proc case_root {name cells pending} {
    set root [temporary $name]
    file mkdir [file join $root config] [file join $root cells] [file join $root signoff]
    file link -symbolic [file join $root decks] [file join [file dirname $::tests] decks]
    set channel [open [file join $root config cells.csv] w]
    puts $channel "cell,function,output"
    foreach cell $cells {
        puts $channel "$cell,!A,Y"
        set source [file join $::cases $cell.spice]
        if {[file exists $source]} {
            file copy $source [file join $root cells $cell.spice]
        }
    }
    close $channel
    set channel [open [file join $root signoff pending] w]
    puts -nonewline $channel $pending
    close $channel
    set ::melt::root $root
    set ::melt::build [file join $root build]
    return $root
}
set project $::melt::root

test arcs-inverter {an inverter input is negative unate} -body {
    melt::cells::arcs {!A} {A}
} -result {{pin A sense negative_unate side {}}}

test arcs-nand {each NAND input is negative unate with the other input high} -body {
    melt::cells::arcs {!(A&B)} {A B}
} -result {{pin A sense negative_unate side {B 1}} {pin B sense negative_unate side {A 1}}}

test arcs-and-or {a positive function with its side state} -body {
    melt::cells::arcs {A|B} {A B}
} -result {{pin A sense positive_unate side {B 0}} {pin B sense positive_unate side {A 0}}}

test arcs-xor {an exclusive or is non unate} -body {
    lmap arc [melt::cells::arcs {A^B} {A B}] { dict get $arc sense }
} -result {non_unate non_unate}

test netlist-multiplier {a multiplier is refused} -body {
    case_root multiplier {melt_multiplier} ""
    melt::cells::read_netlist melt_multiplier
} -cleanup {
    set ::melt::root $project
} -returnCodes error -match glob -result {cell melt_multiplier: multiplier in *}

test netlist-device {a device other than the two core transistors is refused} -body {
    case_root hvt {melt_hvt} ""
    melt::cells::read_netlist melt_hvt
} -cleanup {
    set ::melt::root $project
} -returnCodes error -result {cell melt_hvt: device sky130_fd_pr__pfet_01v8_hvt is not one of sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8}

test netlist-missing {a cell with no netlist fails} -body {
    case_root absent {melt_absent} ""
    melt::cells::describe melt_absent
} -cleanup {
    set ::melt::root $project
} -returnCodes error -match glob -result {cell melt_absent: netlist * cannot be read}

test netlist-inverter {pins and gate area of melt_inv_2} -body {
    set netlist [melt::cells::read_netlist melt_inv_2]
    list [dict get $netlist pins] [format %.4f [dict get $netlist area]]
} -result [list {A VGND VNB VPB VPWR Y} [format %.4f [expr {2 * (0.65 + 1.0) * 0.15}]]]

test bracket-crossing {the top load is interpolated in log load and log transition} -body {
    format %.4g [melt::cells::bracket {1.0 4.0 16.0} {0.5 1.0 2.0} 1.5]
} -result [format %.4g [expr {4.0 * pow(4.0, log(1.5) / log(2.0))}]]

test bracket-just-past {a target just past the last transition fails} -body {
    melt::cells::bracket {1.0 4.0} {0.5 1.0} 1.0001
} -returnCodes error -match glob -result {output transition never reaches *}

test bracket-at-end {a target equal to the last transition is found} -body {
    melt::cells::bracket {1.0 4.0} {0.5 1.0} 1.0
} -result 4.0

test transition-larger {the slower output edge is taken, in either order} -body {
    list [melt::cells::transition {rise_transition 2.0 fall_transition 1.0}] \
         [melt::cells::transition {rise_transition 1.0 fall_transition 2.0}]
} -result {2.0 2.0}

test max-load-least {max_capacitance takes the least top load of the arcs, in either order} -body {
    list [melt::flow::max_load {arcs {{loads {1 2 5}} {loads {1 3}}}}] \
         [melt::flow::max_load {arcs {{loads {1 3}} {loads {1 2 5}}}}]
} -result {3 3}

test verilog-expression {the Liberty function in Verilog} -body {
    melt::verilog::expression {!(A&B)|C}
} -result {~(A&B)|C}

test deck-follows-netlist {a changed netlist changes the deck, so an old job is not taken again} -body {
    set root [case_root stale {melt_inv_1} ""]
    file copy [file join $project cells melt_inv_1.spice] [file join $root cells melt_inv_1.spice]
    set levels [melt::cells::levels [melt::flow::header]]
    set cell [melt::cells::describe melt_inv_1]
    set arc [lindex [dict get $cell arcs] 0]
    set before [melt::cells::job_deck $cell $arc $levels {{1e-11 1e-15}} 1e3 1e3]
    file mkdir [melt::ngspice::folder old]
    foreach {file text} [list deck.sp $before ngspice.log "MELTEND\n"] {
        set channel [open [file join [melt::ngspice::folder old] $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    set path [file join $root cells melt_inv_1.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {w=0.65 w=0.75} $text]
    close $channel
    set after [melt::cells::job_deck $cell $arc $levels {{1e-11 1e-15}} 1e3 1e3]
    list [melt::ngspice::done old $before] [melt::ngspice::done old $after] [string match *w=0.75* $after]
} -cleanup {
    set ::melt::root $project
    set ::melt::build [file join $project build]
} -result {1 0 1}

test step-stops-on-missing {a measurement that is missing stops the step and writes no table} -body {
    case_root broken {melt_broken} ""
    set code [catch {melt::flow::char melt_broken} message]
    list $code [regexp {^job melt_broken_A_search0, point \d+: .*\(log .*ngspice.log\)$} $message] \
        [file exists [melt::flow::char_path melt_broken]]
} -cleanup {
    set ::melt::root $project
    set ::melt::build [file join $project build]
} -result {1 1 0}

# a characterised cell of two points an axis, its worst error as given
proc small_cell {name ratio} {
    set table {{1e-11 2e-11} {3e-11 4e-11}}
    set arc [dict create pin A sense negative_unate side {} slews {1e-11 1e-10} loads {1e-15 1e-14} \
        cell_rise $table cell_fall $table rise_transition $table fall_transition $table \
        worst [dict create ratio $ratio table cell_rise slew 3e-11 load 3e-15 simulated 2e-11 interpolated 2.06e-11] \
        centre [dict create ratio 0.1] sessions 1 simulated 8 top 1e-14 \
        capacitance {rise 2e-15 fall 2e-15 slew 1e-11 load 1e-15}]
    set cell [dict create name $name pins {A VGND VNB VPB VPWR Y} inputs A output Y function !A \
        arcs [list $arc] area 0.25]
    set path [melt::flow::char_path $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $cell
    close $channel
}

test lib-left-out-unlisted {a cell that misses and is not in the pending list stops the library} -body {
    case_root unlisted {melt_good melt_miss} ""
    small_cell melt_good 0.5
    small_cell melt_miss 1.2
    set code [catch {melt::flow::lib} message]
    list $code [string match "*melt:liberty:melt_miss/tt/present*" $message]
} -cleanup {
    set ::melt::root $project
    set ::melt::build [file join $project build]
} -result {1 1}

test lib-left-out-listed {a listed cell that misses is left out of the library} -body {
    case_root listed {melt_good melt_miss} "melt:liberty:melt_miss/tt/present  misses\n"
    small_cell melt_good 0.5
    small_cell melt_miss 1.2
    melt::flow::lib
    set channel [open [file join $::melt::build lib melt_tt_025C_1v80.lib]]
    set text [read $channel]
    close $channel
    list [regexp {cell \("melt_good"\)} $text] [regexp {melt_miss} $text]
} -cleanup {
    set ::melt::root $project
    set ::melt::build [file join $project build]
} -result {1 0}

test lib-just-past {a cell just past the bound is left out and one at the bound is kept} -body {
    case_root edge {melt_at melt_past} "melt:liberty:melt_past/tt/present  misses\n"
    small_cell melt_at 1.0
    small_cell melt_past 1.0001
    melt::flow::lib
    set channel [open [file join $::melt::build lib melt_tt_025C_1v80.lib]]
    set text [read $channel]
    close $channel
    list [regexp {cell \("melt_at"\)} $text] [regexp {melt_past} $text]
} -cleanup {
    set ::melt::root $project
    set ::melt::build [file join $project build]
} -result {1 0}

# simulated figures on a bilinear surface, with one midpoint moved
proc surface_known {slews loads moved shift} {
    set known {}
    set all_slews [concat $slews [melt::table::midpoints $slews]]
    set all_loads [concat $loads [melt::table::midpoints $loads]]
    foreach s $all_slews {
        foreach c $all_loads {
            set value [expr {100e-12 + 0.5 * $s + 1e3 * $c + 1e12 * $s * $c}]
            foreach table [melt::cells::table_names] {
                dict set known [list $s $c] $table $value
            }
            if {[list $s $c] eq $moved} {
                dict set known [list $s $c] cell_fall [expr {$value + $shift}]
            }
        }
    }
    return $known
}

test interval-errors-slew {a moved slew midpoint flags its own slew interval, in either place} -body {
    set slews {1e-11 1e-10 1e-9}
    set loads {1e-15 1e-14 1e-13}
    set mids [melt::table::midpoints $slews]
    set first [melt::cells::interval_errors $slews $loads [surface_known $slews $loads [list [lindex $mids 0] 1e-14] 5e-12]]
    set second [melt::cells::interval_errors $slews $loads [surface_known $slews $loads [list [lindex $mids 1] 1e-14] 5e-12]]
    list [melt::table::worst [lindex $first 0]] [melt::table::worst [lindex $second 0]] \
         [expr {[tcl::mathfunc::max {*}[lindex $first 1]] < 1e-6}] [dict get [lindex $first 2] table]
} -result {0 1 1 cell_fall}

test interval-errors-load {a moved load midpoint flags its own load interval, in either place} -body {
    set slews {1e-11 1e-10 1e-9}
    set loads {1e-15 1e-14 1e-13}
    set mids [melt::table::midpoints $loads]
    set first [melt::cells::interval_errors $slews $loads [surface_known $slews $loads [list 1e-10 [lindex $mids 1]] 5e-12]]
    set second [melt::cells::interval_errors $slews $loads [surface_known $slews $loads [list 1e-10 [lindex $mids 0]] 5e-12]]
    list [melt::table::worst [lindex $first 1]] [melt::table::worst [lindex $second 1]] \
         [expr {[tcl::mathfunc::max {*}[lindex $first 0]] < 1e-6}]
} -result {1 0 1}

test interval-errors-centre {a moved centre is reported apart and steers nothing} -body {
    set slews {1e-11 1e-10 1e-9}
    set loads {1e-15 1e-14 1e-13}
    set centre [list [lindex [melt::table::midpoints $slews] 0] [lindex [melt::table::midpoints $loads] 0]]
    set errors [melt::cells::interval_errors $slews $loads [surface_known $slews $loads $centre 5e-12]]
    list [expr {[tcl::mathfunc::max {*}[lindex $errors 0] {*}[lindex $errors 1]] < 1e-6}] \
         [expr {[dict get [lindex $errors 3] ratio] > 1.0}]
} -result {1 1}

test lib-garbled {a garbled characterisation file fails and writes no library} -body {
    case_root garbled {melt_good} ""
    file mkdir [file join $::melt::build char]
    set channel [open [melt::flow::char_path melt_good] w]
    puts $channel "name melt_good arcs"
    close $channel
    set code [catch {melt::flow::lib} message]
    list $code $message [file exists [file join $::melt::build lib melt_tt_025C_1v80.lib]]
} -cleanup {
    set ::melt::root $project
    set ::melt::build [file join $project build]
} -match glob -result {1 {cell melt_good: * is garbled} 0}

finish
