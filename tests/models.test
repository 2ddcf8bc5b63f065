source [file join [file dirname [file normalize [info script]]] setup.tcl]

set ::melt::build [temporary models]

# the small library beside the continuous file that it includes
proc small_library {} {
    set folder [temporary library]
    file copy [file join $::cases models_library.spice] [file join $folder models_library.spice]
    file mkdir [file join $folder continuous]
    set channel [open [file join $folder continuous models_small.spice] w]
    puts $channel ".model small_resistor r"
    close $channel
    return [file join $folder models_library.spice]
}

proc section_text {section} {
    melt::ngspice::include_text [small_library] $section
}

# include writer
test include-section {the .param line and the continuous include are kept, the legacy include is not} -body {
    set library [small_library]
    set lines [split [string trim [melt::ngspice::include_text $library tt]] \n]
    list [string match "\\* written by melt::ngspice::models from $library, section tt:*" [lindex $lines 0]] \
        [lrange $lines 1 end]
} -match glob -result [list 1 [list .param\ corner_factor=1 ".include \"/*/continuous/models_small.spice\""]]

test include-absolute {the continuous include is written with an absolute path to a file that exists} -body {
    set library [small_library]
    regexp -line {^\.include "(.*)"$} [melt::ngspice::include_text $library tt] -> path
    list [file pathtype $path] [expr {$path eq [file normalize [file join [file dirname $library] continuous models_small.spice]]}]
} -result {absolute 1}

test include-missing-section {a section that the library lacks fails with its name} -body {
    section_text ff
} -returnCodes error -match glob -result {*models_library.spice has no section ff}

test include-bare {an .include without a path fails} -body {
    section_text bare
} -returnCodes error -match glob -result {*section bare, line 15: an .include without a path}

test include-quote {an .include whose quote is not closed fails} -body {
    section_text quote
} -returnCodes error -match glob -result {*section quote, line 19: the path of an .include has no closing quote*}

test include-trailing {an .include of two paths fails} -body {
    section_text trailing
} -returnCodes error -match glob -result {*section trailing, line 23: garbled .include*}

test include-outside {an include that is neither continuous nor legacy fails} -body {
    section_text outside
} -returnCodes error -match glob -result {*section outside, line 27: the include '.include sonos/models_small.spice' is neither a continuous model*}

test include-unreadable {a continuous include that cannot be read fails} -body {
    section_text unreadable
} -returnCodes error -match glob -result {*section unreadable, line 31: continuous model */continuous/models_absent.spice cannot be read}

test include-other-kind {a line of another kind inside the section fails} -body {
    section_text option
} -returnCodes error -match glob -result {*section option, line 36: '.option scale=1e-6' is neither a .param line nor an .include}

test include-nested {a .lib line inside a section fails} -body {
    section_text nested
} -returnCodes error -match glob -result {*section nested, line 40: '.lib tt' is neither a .param line nor an .include}

test include-mismatch {a section closed by the .endl of another fails} -body {
    section_text mismatch
} -returnCodes error -match glob -result {*section mismatch: line 45 ends section tt}

test include-open {a section without .endl fails} -body {
    section_text open
} -returnCodes error -match glob -result {*section open: no .endl}

test include-missing-library {a library that cannot be read fails} -body {
    melt::ngspice::include_text [file join $::cases models_absent.spice] tt
} -returnCodes error -match glob -result {model library *models_absent.spice cannot be read}

test include-kit {the kit's tt section gives its continuous models and leaves out corners/ and rescap/} -body {
    set text [melt::ngspice::include_text [melt::ngspice::kit_library] tt]
    list [regexp -all -line {^\.include ".*/continuous/models_fet\.spice"$} $text] \
        [regexp -all -line {^\.include .*/(corners|rescap)/} $text] \
        [regexp -all -line {^\.lib} $text]
} -result {1 0 0}

# include file
test write-once {the include is written once and left alone while its text holds} -body {
    set library [small_library]
    set path [file join [temporary written] tt.spice]
    set first [melt::ngspice::write_include $library tt $path]
    file mtime $path 1000000000
    set second [melt::ngspice::write_include $library tt $path]
    list $first $second [file mtime $path] [glob -nocomplain -directory [file dirname $path] *.partial]
} -result {1 0 1000000000 {}}

test write-changed {a changed section rewrites the include} -body {
    set library [small_library]
    set path [file join [temporary changed] tt.spice]
    melt::ngspice::write_include $library tt $path
    set text [melt::read_text $library]
    melt::write_text $library [string map {corner_factor=1 corner_factor=2} $text]
    list [melt::ngspice::write_include $library tt $path] [regexp -line {^\.param corner_factor=2$} [melt::read_text $path]]
} -result {1 1}

test write-failed {a garbled section leaves the include as it was} -body {
    set library [small_library]
    set path [file join [temporary failed] tt.spice]
    melt::ngspice::write_include $library tt $path
    set before [melt::read_text $path]
    list [catch {melt::ngspice::write_include $library quote $path}] [expr {[melt::read_text $path] eq $before}]
} -result {1 1}

test models-path {the flow's include lies in build/models and is named by the corner} -body {
    set path [melt::ngspice::models]
    list [expr {$path eq [file join $::melt::build models $::melt::corner.spice]}] [file exists $path]
} -result {1 1}

# unknown devices
test runner-unknown-subcircuit {a subcircuit of the legacy discrete part fails through the include, with its name} -body {
    set deck [melt::deck::fill [melt::read_text [file join $::cases models_vpp.sp]] [dict create MODELS [melt::ngspice::models]]]
    melt::ngspice::run [dict create models_vpp $deck]
} -returnCodes error -match glob -result {job models_vpp, point setup: subcircuit sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_shieldl1 is not defined*}

test runner-unknown-model {a model that no file defines fails with its name, not with the error that follows} -body {
    melt::ngspice::parse demo "MELTBEGIN 0\nwarning, can't find model 'sky130_fd_pr__res_nowhere' from line\n    r1 a b 1k sky130_fd_pr__res_nowhere\nError on line 5 or its substitute:\n  r1 a b 1k sky130_fd_pr__res_nowhere\n  unknown parameter (sky130_fd_pr__res_nowhere)\n" demo.log
} -returnCodes error -result {job demo, point 0: model sky130_fd_pr__res_nowhere is not defined; ngspice said 'warning, can't find model 'sky130_fd_pr__res_nowhere' from line' (log demo.log)}

test runner-unknown-parameters {the subcircuit is named when the instance has parameters} -body {
    melt::ngspice::parse demo "Error: unknown subckt: x1 a 0 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_shieldl1 mult=2\n" demo.log
} -returnCodes error -match glob -result {job demo, point setup: subcircuit sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_shieldl1 is not defined*}

test runner-error-continued {an error that ends in a colon carries the element and reason that follow} -body {
    melt::ngspice::parse demo "Error on line 5 or its substitute:\n  c1 a b 1f nowhere\n  unknown parameter (nowhere)\n\nother\n" demo.log
} -returnCodes error -result {job demo, point setup: ngspice said 'Error on line 5 or its substitute: c1 a b 1f nowhere unknown parameter (nowhere)' (log demo.log)}

test runner-error-after-point {an error after a point's results is found and takes the lines after it} -body {
    melt::ngspice::parse demo "MELTBEGIN 0\nMELTPOINT 0 v 1\nError on line 5 or its substitute:\n  c1 a b 1f nowhere\n\nMELTEND\n" demo.log
} -returnCodes error -result {job demo, point 0: ngspice said 'Error on line 5 or its substitute: c1 a b 1f nowhere' (log demo.log)}

# the full section against the include: two loads of the full section, 10 to 20 s
set levels [melt::cells::levels [melt::flow::header]]
set instances {
    melt_inv_1 {X1 in 0 0 vdd vdd out melt_inv_1}
    sky130_fd_sc_hd__ebufn_1 {X1 in 0 0 0 vdd vdd out sky130_fd_sc_hd__ebufn_1}
}

proc equal_deck {cell kind levels instance} {
    set vdd [dict get $levels vdd]
    if {$kind eq "section"} {
        set models ".lib [melt::ngspice::kit_library] $::melt::corner"
    } else {
        set models ".include [melt::ngspice::models]"
    }
    if {[string match *inv* $cell]} {
        lassign {fall rise} first second
    } else {
        lassign {rise fall} first second
    }
    set fields [dict create CELL $cell KIND "the $kind" MODELS $models NETLIST [melt::cells::netlist_path $cell] \
        TEMP [dict get $levels temp] VDD $vdd INSTANCE $instance \
        RISEN [expr {100e-12 + 100e-12 / [dict get $levels share_rise]}] \
        FALLEN [expr {2e-9 + 100e-12 / [dict get $levels share_fall]}] \
        IN_RISE [dict get $levels in_rise] IN_FALL [dict get $levels in_fall]]
    foreach {order direction} [list FIRST $first SECOND $second] {
        dict set fields ${order}_EDGE [string toupper $direction]
        dict set fields ${order}_THRESHOLD [dict get $levels out_$direction]
        if {$direction eq "rise"} {
            dict set fields ${order}_FROM [dict get $levels low_rise]
            dict set fields ${order}_TO [dict get $levels high_rise]
        } else {
            dict set fields ${order}_FROM [dict get $levels high_fall]
            dict set fields ${order}_TO [dict get $levels low_fall]
        }
    }
    return [melt::deck::fill [melt::read_text [file join $::cases models_equal.sp]] $fields]
}

# full digits from print, because echo gives six; meas itself keeps seven
# (it stores its result through %e), so the waveforms are compared as well
proc equal_figures {job} {
    melt::ngspice::read_log $job
    set text [melt::read_text [file join [melt::ngspice::folder $job] ngspice.log]]
    set figures {}
    foreach name {delay_first delay_second slew_first slew_second} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![melt::finite $value]} {
            error "job $job: no figure $name"
        }
        dict set figures $name $value
    }
    return $figures
}

set jobs {}
dict for {cell instance} $instances {
    foreach kind {section include} {
        dict set jobs models_${kind}_$cell [equal_deck $cell $kind $levels $instance]
    }
}

test equal-decks {the two decks differ only in the line that loads the models} -body {
    set differences {}
    dict for {cell instance} $instances {
        set section [split [dict get $jobs models_section_$cell] \n]
        set include [split [dict get $jobs models_include_$cell] \n]
        foreach a $section b $include {
            if {$a ne $b} {
                lappend differences [list [lindex $a 0] [lindex $b 0]]
            }
        }
    }
    set differences
} -result {{* *} {.lib .include} {* *} {.lib .include}}

test equal-figures {delay and slew of melt_inv_1 and the kit's ebufn_1 with the include equal those with the full section} -body {
    melt::ngspice::run $jobs
    set misses {}
    dict for {cell instance} $instances {
        set section [equal_figures models_section_$cell]
        set include [equal_figures models_include_$cell]
        dict for {name value} $section {
            set other [dict get $include $name]
            if {abs($value - $other) > 1e-9 * max(abs($value), abs($other))} {
                lappend misses "$cell $name: $value with the section, $other with the include"
            }
        }
    }
    set misses
} -result {}

test equal-waveforms {the output waveforms with the include equal those with the full section at every time point} -body {
    set misses {}
    set vdd [dict get $levels vdd]
    dict for {cell instance} $instances {
        set section [split [string trim [melt::read_text [file join [melt::ngspice::folder models_section_$cell] output.txt]]] \n]
        set include [split [string trim [melt::read_text [file join [melt::ngspice::folder models_include_$cell] output.txt]]] \n]
        if {[llength $section] != [llength $include] || [llength $section] < 100} {
            lappend misses "$cell: [llength $section] time points with the section, [llength $include] with the include"
            continue
        }
        set worst 0.0
        foreach a $section b $include {
            lassign $a time voltage
            lassign $b other_time other_voltage
            if {abs($time - $other_time) > 1e-9 * max(abs($time), abs($other_time))} {
                lappend misses "$cell: time $time against $other_time"
                break
            }
            set worst [expr {max($worst, abs($voltage - $other_voltage))}]
        }
        if {$worst > 1e-9 * $vdd} {
            lappend misses "$cell: output differs by up to $worst V"
        }
    }
    set misses
} -result {}

finish
