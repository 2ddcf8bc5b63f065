source [file join [file dirname [file normalize [info script]]] setup.tcl]

# a project root of its own, with the cells of tests/cases
proc case_root {name cells pending} {
    set root [temporary $name]
    file mkdir [file join $root config] [file join $root cells] [file join $root signoff]
    file link -symbolic [file join $root decks] [file join [file dirname $::tests] decks]
    set channel [open [file join $root config cells.csv] w]
    puts $channel "cell,function,output,three_state"
    foreach cell $cells {
        puts $channel "$cell,!A,Y,"
        set source [file join $::cases $cell.spice]
        if {[file exists $source]} {
            file copy $source [file join $root cells $cell.spice]
        }
    }
    close $channel
    set channel [open [file join $root config kit_cells.csv] w]
    puts $channel "cell,function,output,three_state"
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
} -result {{pin A type combinational sense negative_unate side {} sides {{}}}}

test arcs-nand {each NAND input is negative unate with the other input high} -body {
    melt::cells::arcs {!(A&B)} {A B}
} -result {{pin A type combinational sense negative_unate side {B 1} sides {{B 1}}} {pin B type combinational sense negative_unate side {A 1} sides {{A 1}}}}

test arcs-and-or {a positive function with its side state} -body {
    melt::cells::arcs {A|B} {A B}
} -result {{pin A type combinational sense positive_unate side {B 0} sides {{B 0}}} {pin B type combinational sense positive_unate side {A 0} sides {{A 0}}}}

test arcs-three-state-low {a low enable gives a combinational arc, then enable on its fall and disable on its rise} -body {
    lmap arc [melt::cells::arcs {A} {A TE_B} {TE_B}] {
        list [dict get $arc pin] [dict get $arc type] [dict get $arc sense] \
            [expr {[dict exists $arc side] ? [dict get $arc side] : [list [dict get $arc high_side] [dict get $arc low_side]]}]
    }
} -result {{A combinational positive_unate {TE_B 0}} {TE_B three_state_enable negative_unate {{A 1} {A 0}}} {TE_B three_state_disable positive_unate {{A 1} {A 0}}}}

test arcs-three-state-high {a high enable and an inverting output swap both senses and the data} -body {
    lmap arc [melt::cells::arcs {!A} {A TE} {!TE}] {
        list [dict get $arc type] [dict get $arc sense] \
            [expr {[dict exists $arc side] ? [dict get $arc side] : [list [dict get $arc high_side] [dict get $arc low_side]]}]
    }
} -result {{combinational negative_unate {TE 1}} {three_state_enable positive_unate {{A 0} {A 1}}} {three_state_disable negative_unate {{A 0} {A 1}}}}

test release-edges {the enabling edge is the fall of a pin that releases when high} -body {
    list [melt::cells::release_edges {release 1}] [melt::cells::release_edges {release 0}]
} -result {{fall rise} {rise fall}}

test figures-disable {the release from high is cell_fall and the release from low is cell_rise} -body {
    set figures [melt::cells::figures {type three_state_disable} \
        {delay_first 1e-11 delay_second 3e-11 peak_first 1e-4 peak_second -2e-4} {derate 1.0}]
    list [dict get $figures cell_fall] [dict get $figures cell_rise] [dict get $figures peak_rise]
} -result {1e-11 3e-11 0.0002}

test figures-disable-reversed {the same with the release from low the shorter} -body {
    set figures [melt::cells::figures {type three_state_disable} \
        {delay_first 3e-11 delay_second 1e-11 peak_first 2e-4 peak_second -1e-4} {derate 1.0}]
    list [dict get $figures cell_fall] [dict get $figures cell_rise] [dict get $figures peak_rise]
} -result {3e-11 1e-11 0.0001}

test rail-device-melt {the rail devices of melt_ebufn_1 are XP0 and XN0} -body {
    set cell [melt::cells::describe melt_ebufn_1]
    list [melt::cells::rail_device $cell VPWR] [melt::cells::rail_device $cell VGND]
} -result {{@m.x1.xp0.msky130_fd_pr__pfet_01v8[id]} {@m.x1.xn0.msky130_fd_pr__nfet_01v8[id]}}

test rail-device-kit {the kit's ebufn_1 has the hvt pfet X3 and the nfet X1} -body {
    set cell [melt::cells::describe sky130_fd_sc_hd__ebufn_1]
    list [melt::cells::rail_device $cell VPWR] [melt::cells::rail_device $cell VGND]
} -result {{@m.x1.x3.msky130_fd_pr__pfet_01v8_hvt[id]} {@m.x1.x1.msky130_fd_pr__nfet_01v8[id]}}

test rail-device-parallel {two pfets of melt_nand2_1 on VPWR are refused} -body {
    melt::cells::rail_device [melt::cells::describe melt_nand2_1] VPWR
} -returnCodes error -result {cell melt_nand2_1: 2 devices join the stacks of Y to VPWR, not one}

test rail-device-none {a supply that no device touches is refused} -body {
    melt::cells::rail_device [melt::cells::describe melt_ebufn_1] VDD
} -returnCodes error -result {cell melt_ebufn_1: 0 devices join the stacks of Z to VDD, not one}

test figures-enable {an enable from a falling pin: rise first, and the pin charge by its own edge} -body {
    set figures [melt::cells::figures {type three_state_enable release 1} \
        {delay_first 1e-11 delay_second 3e-11 slew_first 2e-11 slew_second 4e-11 charge_first 5e-15 charge_second -7e-15} {derate 0.5}]
    list [dict get $figures cell_rise] [dict get $figures cell_fall] [dict get $figures rise_transition] \
        [dict get $figures fall_transition] [dict get $figures charge_fall] [dict get $figures charge_rise]
} -result {1e-11 3e-11 4e-11 8e-11 5e-15 7e-15}

test ways-nand {melt_nand2_1 lists both inputs switching together, in both directions} -body {
    set cell [melt::cells::describe melt_nand2_1]
    set together {}
    foreach way [melt::cells::ways $cell] {
        if {[llength [dict get $way switching]] == 4} {
            lappend together [dict get $way switching] [dict get $way output]
        }
    }
    list [llength [melt::cells::ways $cell]] $together
} -result {6 {{A rise B rise} fall {A fall B fall} rise}}

test ways-single-input-fails {a list of single-input ways of melt_nand2_1 is refused} -body {
    set cell [melt::cells::describe melt_nand2_1]
    set single {}
    foreach way [melt::cells::ways $cell] {
        if {[llength [dict get $way switching]] == 2} {
            lappend single $way
        }
    }
    melt::cells::check_ways $cell $single
} -returnCodes error -result {cell melt_nand2_1: the ways of switching the output lack A rise and B rise: output falls; A fall and B fall: output rises}

test ways-whole-list {the whole list passes, and a way that does not switch the output fails} -body {
    set cell [melt::cells::describe melt_nand2_1]
    set ways [melt::cells::ways $cell]
    set code [catch {melt::cells::check_ways $cell [linsert $ways end \
        {switching {A rise} held {B 0} output fall kind drive}]} message]
    list [melt::cells::check_ways $cell $ways] $code $message
} -result {6 1 {cell melt_nand2_1: A rise with B=0: output falls does not switch the output}}

test ways-three-state {melt_ebufn_1 lists its enables from the other rail, with the data switching too} -body {
    set cell [melt::cells::describe melt_ebufn_1]
    lmap way [melt::cells::ways $cell] { melt::cells::way_text $way }
} -result {{A rise with TE_B=0: output rises} {A fall with TE_B=0: output falls} {TE_B fall with A=0, output enabled from the other rail: output falls} {A rise and TE_B fall, output enabled from the other rail: output rises} {A fall and TE_B fall, output enabled from the other rail: output falls} {TE_B fall with A=1, output enabled from the other rail: output rises}}

test spice-number {scale suffixes of the kit netlists} -body {
    list [melt::cells::spice_number 650000u] [melt::cells::spice_number 1e+06u] \
        [melt::cells::spice_number 0.15] [melt::cells::spice_number 2Meg]
} -result {0.65 1.0 0.15 2000000.0}

test spice-number-garbled {a width that is no number fails} -body {
    melt::cells::spice_number 0.65um
} -returnCodes error -result {not a number: '0.65um'}

test netlist-kit {a kit cell is read from the kit netlist, with its scale suffixes} -body {
    set netlist [melt::cells::read_netlist sky130_fd_sc_hd__nand2_1]
    list [dict get $netlist pins] [format %.4f [dict get $netlist area]] \
        [llength [melt::cells::subcircuit sky130_fd_sc_hd__nand2_1]]
} -result [list {A B VGND VNB VPB VPWR Y} [format %.4f [expr {2 * (0.65 + 1.0) * 0.15}]] 6]

test netlist-kit-absent {a kit cell that the kit netlist lacks fails with the cell named} -body {
    set root [case_root kitless {} ""]
    set channel [open [file join $root config kit_cells.csv] a]
    puts $channel "sky130_fd_sc_hd__nosuch_1,!A,Y,"
    close $channel
    melt::cells::describe sky130_fd_sc_hd__nosuch_1
} -cleanup {
    set ::melt::root $project
} -returnCodes error -match glob -result {cell sky130_fd_sc_hd__nosuch_1: no .subckt sky130_fd_sc_hd__nosuch_1 in *sky130_fd_sc_hd.spice}

test netlist-kit-wrong {a kit that is not installed fails with the cell named} -body {
    set ::env(MELT_KIT) nokit
    melt::cells::describe sky130_fd_sc_hd__inv_1
} -cleanup {
    unset ::env(MELT_KIT)
} -returnCodes error -match glob -result {cell sky130_fd_sc_hd__inv_1: netlist */nokit/* cannot be read}

test netlist-other-subcircuit {an own netlist that defines another subcircuit fails} -body {
    case_root other {melt_other} ""
    melt::cells::describe melt_other
} -cleanup {
    set ::melt::root $project
} -returnCodes error -result {cell melt_other: netlist defines melt_elsewhere}

test netlist-no-subcircuit {an own netlist without its subcircuit fails} -body {
    case_root empty {melt_empty} ""
    melt::cells::describe melt_empty
} -cleanup {
    set ::melt::root $project
} -returnCodes error -match glob -result {cell melt_empty: no .subckt melt_empty in *melt_empty.spice}

test step-garbled-writes-nothing {a garbled netlist stops the step with the cell named, and no library is written} -body {
    case_root garbled_step {melt_hvt} ""
    set code [catch {melt::flow::char melt_hvt} message]
    set lib_code [catch {melt::flow::lib} lib_message]
    list $code [string match {cell melt_hvt: device *} $message] $lib_code $lib_message \
        [file exists [file join $::melt::build lib melt_tt_025C_1v80.lib]]
} -cleanup {
    set ::melt::root $project
    set ::melt::build [file join $project build]
} -match glob -result {1 1 1 {cell melt_hvt has not been characterised *} 0}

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
    set arc [dict create pin A type combinational sense negative_unate side {} slews {1e-11 1e-10} loads {1e-15 1e-14} \
        cell_rise $table cell_fall $table rise_transition $table fall_transition $table \
        worst [dict create ratio $ratio table cell_rise slew 3e-11 load 3e-15 simulated 2e-11 interpolated 2.06e-11] \
        centre [dict create ratio 0.1] sessions 1 simulated 8 top 1e-14 \
        capacitance {rise 2e-15 fall 2e-15 slew 1e-11 load 1e-15}]
    set cell [dict create name $name pins {A VGND VNB VPB VPWR Y} inputs A output Y function !A \
        three_state {} arcs [list $arc] area 0.25]
    dict set cell ways [melt::cells::ways $cell]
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

proc graded_arc {type ratio} {
    dict create pin TE_B type $type worst [dict create ratio $ratio table cell_rise slew 3e-11 load 3e-15 \
        simulated 2e-11 interpolated 2.06e-11]
}

test misses-disable-alone {a disable arc just past the bound leaves only itself out} -body {
    set cell [dict create name melt_tri arcs [list [graded_arc combinational 1.0] \
        [graded_arc three_state_enable 0.5] [graded_arc three_state_disable 1.0001]]]
    lassign [melt::flow::misses melt $cell] missing kept
    list [dict keys $missing] [lmap arc $kept { dict get $arc type }]
} -result {arc:melt:melt_tri/TE_B_disable/tt {combinational three_state_enable}}

test misses-other-arc {any other arc past the bound takes the cell out, whichever comes first} -body {
    set first [dict create name melt_tri arcs [list [graded_arc three_state_enable 1.2] [graded_arc three_state_disable 0.5]]]
    set second [dict create name melt_tri arcs [list [graded_arc three_state_disable 0.5] [graded_arc three_state_enable 1.2]]]
    set results {}
    foreach cell [list $first $second] {
        lassign [melt::flow::misses kit $cell] missing kept
        lappend results [dict keys $missing] [llength $kept] \
            [string match {arc from TE_B (three_state_enable): worst *} [lindex $missing 1]]
    }
    set results
} -result {kit:liberty:melt_tri/tt/present 0 1 kit:liberty:melt_tri/tt/present 0 1}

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
