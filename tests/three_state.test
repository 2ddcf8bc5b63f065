source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# reject nan and inf, which tcl takes for numbers and ngspice may write
proc finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc close_enough {value reference relative absolute} {
    expr {abs($value - $reference) <= max($relative * abs($reference), $absolute)}
}

# trapezoidal mean over the swing
proc mean_capacitance {biases capacitances} {
    if {[llength $biases] < 2 || [llength $biases] != [llength $capacitances]} {
        error "capacitance needs two or more bias points, one value each"
    }
    set area 0.0
    foreach low [lrange $biases 0 end-1] high [lrange $biases 1 end] \
            below [lrange $capacitances 0 end-1] above [lrange $capacitances 1 end] {
        foreach value [list $low $high $below $above] {
            if {![finite $value]} {
                error "capacitance: '$value' is not a number"
            }
        }
        if {$high <= $low} {
            error "capacitance: bias $high does not follow $low"
        }
        set area [expr {$area + ($high - $low) * ($below + $above) / 2.0}]
    }
    return [expr {$area / ([lindex $biases end] - [lindex $biases 0])}]
}

# conductance over susceptance
proc loss_share {biases conductances capacitances frequency} {
    set conductance [mean_capacitance $biases $conductances]
    set capacitance [mean_capacitance $biases $capacitances]
    return [expr {abs($conductance) / (2 * acos(-1) * $frequency * $capacitance)}]
}

# capacitances of a released output
proc library_off_capacitance {library cell pin} {
    set start [string first "cell (\"$cell\")" $library]
    if {$start < 0} {
        error "library has no cell $cell"
    }
    set end [string first "\n    cell (" $library [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $library]
    }
    set text [string range $library $start $end]
    set start [string first "pin (\"$pin\")" $text]
    if {$start < 0} {
        error "cell $cell has no pin $pin in the library"
    }
    set text [string range $text $start end]
    set end [string first "timing (" $text]
    if {$end >= 0} {
        set text [string range $text 0 $end]
    }
    if {![regexp {three_state : } $text]} {
        error "pin $pin of $cell is not three-state in the library"
    }
    set found {}
    foreach name {rise_capacitance fall_capacitance capacitance} {
        if {![regexp -line "^\\s*$name : (\[^;\]*);" $text -> value] || ![finite $value]} {
            error "pin $pin of $cell has no readable $name in the library"
        }
        dict set found $name $value
    }
    return $found
}

# wrdata samples
proc read_samples {path} {
    if {![file readable $path]} {
        error "waveform $path cannot be read"
    }
    set channel [open $path]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*$}]
    close $channel
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time v(te_b) i(vsense)}} {
        error "waveform $path: header '[lindex $lines 0]' is not time v(te_b) i(vsense)"
    }
    set samples {}
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 3} {
            error "waveform $path: garbled line '$line'"
        }
        foreach value $row {
            if {![finite $value]} {
                error "waveform $path: garbled line '$line'"
            }
        }
        if {[lindex $row 0] <= $previous} {
            error "waveform $path: time [lindex $row 0] does not follow $previous"
        }
        set previous [lindex $row 0]
        lappend samples $row
    }
    if {[llength $samples] < 2} {
        error "waveform $path has fewer than two samples"
    }
    return $samples
}

proc rising_crossing {samples level} {
    set before [lindex $samples 0]
    foreach row [lrange $samples 1 end] {
        lassign $before t0 v0
        lassign $row t1 v1
        if {$v0 < $level && $v1 >= $level} {
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
        set before $row
    }
    error "TE_B never rises through $level"
}

# largest pin current, either sign
proc release_peak {samples from} {
    set peak {}
    foreach row $samples {
        lassign $row t v i
        if {$t >= $from && ($peak eq "" || abs($i) > abs([lindex $peak 1]))} {
            set peak [list $t $i]
        }
    }
    if {$peak eq "" || [lindex $peak 1] == 0} {
        error "no current out of the pin from $from on"
    }
    return $peak
}

proc current_fall {samples peak share} {
    lassign $peak from current
    set sign [expr {$current > 0 ? 1.0 : -1.0}]
    set level [expr {$share * abs($current)}]
    set before {}
    foreach row $samples {
        lassign $row t v i
        if {$t < $from} {
            continue
        }
        set i [expr {$sign * $i}]
        if {$before ne "" && $i < $level} {
            lassign $before t0 i0
            return [expr {$t0 + ($t - $t0) * ($i0 - $level) / ($i0 - $i)}]
        }
        set before [list $t $i]
    }
    error "the current out of the pin never falls below [format %.3g $level]"
}

proc disable_delay {samples threshold start} {
    set crossing [rising_crossing $samples $threshold]
    set peak [release_peak $samples $start]
    return [expr {[current_fall $samples $peak 0.1] - $crossing}]
}

proc write_case {name text} {
    set path [file join [temporary $name] samples.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# measurement on sample figures
test close-inside {2 % off passes} -body {
    close_enough 1.0199e-10 1e-10 0.02 1e-12
} -result 1

test close-past {just past 2 % fails, either side} -body {
    list [close_enough 1.0201e-10 1e-10 0.02 1e-12] [close_enough 0.9799e-10 1e-10 0.02 1e-12]
} -result {0 0}

test close-absolute {below 50 ps the limit is 1 ps} -body {
    list [close_enough 20.99e-12 20e-12 0.02 1e-12] [close_enough 21.01e-12 20e-12 0.02 1e-12]
} -result {1 0}

test close-double {a factor of 2 either way fails} -body {
    list [close_enough 2.0 1.0 0.03 0] [close_enough 0.5 1.0 0.03 0]
} -result {0 0}

test mean-line {a straight C(V) gives its middle value} -body {
    format %.6g [mean_capacitance {0 0.6 1.2 1.8} {2e-15 1.8e-15 1.6e-15 1.4e-15}]
} -result 1.7e-15

test mean-step {a step halfway gives the mean of both sides} -body {
    format %.3g [mean_capacitance {0 0.9 0.9001 1.8} {2e-15 2e-15 1e-15 1e-15}]
} -result 1.5e-15

test mean-short {one bias point fails} -body {
    mean_capacitance {0} {1e-15}
} -returnCodes error -result {capacitance needs two or more bias points, one value each}

test mean-unequal {a missing value fails} -body {
    mean_capacitance {0 0.9 1.8} {1e-15 1e-15}
} -returnCodes error -result {capacitance needs two or more bias points, one value each}

test mean-garbled {a value that is no number fails} -body {
    mean_capacitance {0 0.9 1.8} {1e-15 nan 1e-15}
} -returnCodes error -result {capacitance: 'nan' is not a number}

test mean-order {biases out of order fail} -body {
    mean_capacitance {0 1.8 0.9} {1e-15 1e-15 1e-15}
} -returnCodes error -result {capacitance: bias 0.9 does not follow 1.8}

test loss-share {conductance of a tenth of the susceptance} -body {
    format %.3f [loss_share {0 1.8} {6.283185e-8 6.283185e-8} {1e-15 1e-15} 1e8]
} -result 0.100

set sample_library {    cell ("melt_ebufn_1") {
        pin ("Z") {
            direction : "output";
            three_state : "TE_B";
            capacitance : 0.00125;
            rise_capacitance : 0.0012;
            fall_capacitance : 0.0013;
            max_capacitance : 0.1;
            timing () {
                capacitance : 9;
            }
        }
    }
    cell ("melt_inv_1") {
}
}

test library-read {the three capacitances of the released pin} -body {
    library_off_capacitance $sample_library melt_ebufn_1 Z
} -result {rise_capacitance 0.0012 fall_capacitance 0.0013 capacitance 0.00125}

test library-no-cell {a missing cell fails} -body {
    library_off_capacitance $sample_library melt_ebufn_2 Z
} -returnCodes error -result {library has no cell melt_ebufn_2}

test library-no-pin {a missing pin fails} -body {
    library_off_capacitance $sample_library melt_ebufn_1 Y
} -returnCodes error -result {cell melt_ebufn_1 has no pin Y in the library}

test library-driven {a pin that is not three-state fails} -body {
    library_off_capacitance [string map {three_state direction} $sample_library] melt_ebufn_1 Z
} -returnCodes error -result {pin Z of melt_ebufn_1 is not three-state in the library}

test library-garbled {an unreadable capacitance fails} -body {
    library_off_capacitance [string map {"fall_capacitance : 0.0013" "fall_capacitance : 1.3 fF"} $sample_library] melt_ebufn_1 Z
} -returnCodes error -result {pin Z of melt_ebufn_1 has no readable fall_capacitance in the library}

test library-missing {a missing capacitance fails} -body {
    library_off_capacitance [string map {"rise_capacitance : 0.0012;" ""} $sample_library] melt_ebufn_1 Z
} -returnCodes error -result {pin Z of melt_ebufn_1 has no readable rise_capacitance in the library}

set header " time                v(te_b)             i(vsense)          \n"

test samples-read {three columns under their names} -body {
    read_samples [write_case samples_read "$header 0 0 1e-4 \n 1e-12 0.5 9e-5 \n"]
} -result {{0 0 1e-4} {1e-12 0.5 9e-5}}

test samples-missing {a missing file fails} -body {
    read_samples [file join [temporary samples_missing] none.txt]
} -returnCodes error -match glob -result {waveform */none.txt cannot be read}

test samples-header {another header fails} -body {
    read_samples [write_case samples_header " time v(te_b) i(vpull)\n 0 0 1e-4\n 1e-12 0.5 9e-5\n"]
} -returnCodes error -match glob -result {waveform *: header ' time v(te_b) i(vpull)' is not time v(te_b) i(vsense)}

test samples-short-line {a line with a column missing fails} -body {
    read_samples [write_case samples_short "$header 0 0 1e-4\n 1e-12 0.5\n"]
} -returnCodes error -match glob -result {waveform *: garbled line ' 1e-12 0.5'}

test samples-garbled {a value that is no number fails} -body {
    read_samples [write_case samples_garbled "$header 0 0 1e-4\n 1e-12 0.5 -nan\n"]
} -returnCodes error -match glob -result {waveform *: garbled line ' 1e-12 0.5 -nan'}

test samples-order {a time that does not grow fails} -body {
    read_samples [write_case samples_order "$header 0 0 1e-4\n 1e-12 0.5 9e-5\n 1e-12 0.6 8e-5\n"]
} -returnCodes error -match glob -result {waveform *: time 1e-12 does not follow 1e-12}

test samples-empty {a header alone fails} -body {
    read_samples [write_case samples_empty $header]
} -returnCodes error -match glob -result {waveform * has fewer than two samples}

# TE_B up over 10 to 30 ps, current down over 20 to 40 ps
set ramp {{0 0 1e-4} {10e-12 0 1e-4} {20e-12 0.9 1e-4} {30e-12 1.8 5e-5} {40e-12 1.8 0} {50e-12 1.8 0}}

test crossing-middle {TE_B crosses 0.45 V a quarter of the way up} -body {
    format %.3g [rising_crossing $ramp 0.45]
} -result 1.5e-11

test crossing-none {a TE_B that stays low fails} -body {
    rising_crossing $ramp 1.9
} -returnCodes error -result {TE_B never rises through 1.9}

test peak-later {a larger current after a smaller one is the peak} -body {
    release_peak {{0 0 1e-4} {1e-12 0 2e-4} {2e-12 0 0}} 0
} -result {1e-12 2e-4}

test peak-earlier {a larger current before a smaller one is the peak} -body {
    release_peak {{0 0 2e-4} {1e-12 0 1e-4} {2e-12 0 0}} 0
} -result {0 2e-4}

test peak-negative {a current into the pin is taken by its size, either order} -body {
    list [release_peak {{0 0 -1e-4} {1e-12 0 -2e-4} {2e-12 0 1.5e-4}} 0] \
        [release_peak {{0 0 1.5e-4} {1e-12 0 -1e-4} {2e-12 0 -2e-4}} 0]
} -result {{1e-12 -2e-4} {2e-12 -2e-4}}

test peak-window {a current before the release is left out} -body {
    release_peak {{0 0 3e-4} {1e-12 0 2e-4} {2e-12 0 1e-4}} 1e-12
} -result {1e-12 2e-4}

test peak-none {no current at all fails} -body {
    release_peak {{0 0 0} {1e-12 0 0}} 0
} -returnCodes error -result {no current out of the pin from 0 on}

test fall-tenth {the current falls to a tenth at 38 ps} -body {
    format %.3g [current_fall $ramp [release_peak $ramp 10e-12] 0.1]
} -result 3.8e-11

test fall-negative {a current into the pin falls the same way} -body {
    set negative [lmap row $ramp { lreplace $row 2 2 [expr {-[lindex $row 2]}] }]
    format %.3g [current_fall $negative [release_peak $negative 10e-12] 0.1]
} -result 3.8e-11

test fall-none {a current that stays up fails} -body {
    current_fall {{0 0 1e-4} {1e-12 0 9e-5} {2e-12 0 5e-5}} {0 1e-4} 0.1
} -returnCodes error -result {the current out of the pin never falls below 1e-05}

test delay-ramp {from 20 ps to 38 ps} -body {
    format %.3g [disable_delay $ramp 0.9 10e-12]
} -result 1.8e-11

# characterised cell and library
set header [melt::flow::header]
set vdd [dict get $header nom_voltage]
set channel [open [melt::flow::library_path melt]]
set library [read $channel]
close $channel
set cell [melt::flow::load_cell melt_ebufn_1]
set arc {}
foreach candidate [dict get $cell arcs] {
    if {[dict get $candidate type] eq "three_state_disable"} {
        set arc $candidate
    }
}
if {$arc eq ""} {
    error "melt_ebufn_1 has no three_state_disable arc"
}

# released output, admittance at 100 MHz
set frequency 1e8
set steps 36
set deck [melt::deck::fill [case_text ebufn_off_ac.sp] [dict create MODELS [melt::ngspice::models] \
    NETLIST [melt::cells::netlist_path melt_ebufn_1] VDD $vdd STEPS $steps FREQUENCY $frequency]]
melt::ngspice::run [dict create test_ebufn_off_ac $deck]
set admittance [melt::ngspice::results test_ebufn_off_ac [expr {$steps + 1}] {bias conductance capacitance}]
foreach name {biases conductances capacitances} { set $name {} }
dict for {index point} $admittance {
    lappend biases [dict get $point bias]
    lappend conductances [dict get $point conductance]
    lappend capacitances [dict get $point capacitance]
}
set off [expr {[mean_capacitance $biases $capacitances] / [dict get $header capacitance_scale]}]

# release at one grid point, each edge in its own transient
set ramp_share [expr {[dict get $header slew_derate_from_library] * 100.0
    / ([dict get $header slew_upper_threshold_pct_rise] - [dict get $header slew_lower_threshold_pct_rise])}]
set threshold [expr {$vdd * [dict get $header input_threshold_pct_rise] / 100.0}]
set start 50e-12

proc second_disable {name row column} {
    global arc ramp_share threshold start vdd
    set slew [lindex [dict get $arc slews] $row]
    set load [lindex [dict get $arc loads] $column]
    set ramp [expr {$slew * $ramp_share}]
    set deck [melt::deck::fill [case_text ebufn_disable.sp] [dict create MODELS [melt::ngspice::models] \
        NETLIST [melt::cells::netlist_path melt_ebufn_1] VDD $vdd LOAD $load START $start \
        RISEN [expr {$start + $ramp}] STOP [expr {$start + $ramp + 1e-9}] STEP 0.25e-12]]
    melt::ngspice::run [dict create $name $deck]
    melt::ngspice::read_log $name
    set second [dict create slew $slew load $load]
    foreach edge {fall rise} {
        set samples [read_samples [file join [melt::ngspice::folder $name] $edge.txt]]
        dict set second $edge [disable_delay $samples $threshold $start]
        dict set second table_$edge [lindex [dict get $arc cell_$edge] $row $column]
    }
    puts "disable at slew $slew, load $load: cell_rise table [dict get $second table_rise],\
        second [dict get $second rise]; cell_fall table [dict get $second table_fall], second [dict get $second fall]"
    return $second
}

# mid-table, and the slowest slew at the middle load
set middle_row [expr {[llength [dict get $arc slews]] / 2}]
set middle_column [expr {[llength [dict get $arc loads]] / 2}]
set middle [second_disable test_ebufn_disable $middle_row $middle_column]
set slowest [second_disable test_ebufn_disable_slowest [expr {[llength [dict get $arc slews]] - 1}] $middle_column]
set second $middle
set table_rise [dict get $middle table_rise]
set table_fall [dict get $middle table_fall]
catch {library_off_capacitance $library melt_ebufn_1 Z} figures
puts "off capacitance: AC [format %.5g $off], characterised [dict get $cell output_capacitance], library $figures"

# weigh the real part over the whole swing, since the pin is lossy only near 1.1 V
# where N1 of the driver turns off
test off-ac-loss {the real part over the swing is below 2 % of the imaginary part} -body {
    expr {[loss_share $biases $conductances $capacitances $frequency] < 0.02}
} -result 1

test off-ac-grid {every other bias point alone moves the mean by less than 0.5 %} -body {
    set coarse [mean_capacitance [lmap {bias skipped} $biases {set bias}] [lmap {value skipped} $capacitances {set value}]]
    close_enough [expr {$coarse / [dict get $header capacitance_scale]}] $off 0.005 0
} -result 1

test off-capacitance-char {rise and fall of the characterised cell agree with the AC mean within 3 %} -body {
    lmap edge {rise fall} {
        close_enough [expr {[dict get $cell output_capacitance $edge] / [dict get $header capacitance_scale]}] $off 0.03 0
    }
} -result {1 1}

test off-capacitance {rise, fall and mean capacitance of Z agree with the AC mean within 3 %} -body {
    lmap {name value} [library_off_capacitance $library melt_ebufn_1 Z] {
        close_enough $value $off 0.03 0
    }
} -result {1 1 1}

test off-capacitance-double {twice or half the AC mean would be caught} -body {
    set library_value [dict get [library_off_capacitance $library melt_ebufn_1 Z] capacitance]
    list [close_enough $library_value [expr {2 * $off}] 0.03 0] [close_enough $library_value [expr {$off / 2}] 0.03 0]
} -result {0 0}

test disable-fall {cell_fall of the disable arc agrees with the second run within 2 % or 1 ps} -body {
    close_enough [dict get $second fall] $table_fall 0.02 1e-12
} -result 1

test disable-rise {cell_rise of the disable arc agrees with the second run within 2 % or 1 ps} -body {
    close_enough [dict get $second rise] $table_rise 0.02 1e-12
} -result 1

test disable-slowest {both edges at the slowest slew agree with the second run within 2 % or 1 ps} -body {
    lmap edge {rise fall} {
        close_enough [dict get $slowest $edge] [dict get $slowest table_$edge] 0.02 1e-12
    }
} -result {1 1}

# a point on the shoulder of the output current, where a 0.7 ps step once moved cell_fall by 2.2 ps
test disable-shoulder {on the shoulder the characteriser's deck agrees with the second run within 2 % or 1 ps} -body {
    set point {4.2010657171802386e-11 4.9834615386591393e-14}
    set cell_description [melt::cells::describe melt_ebufn_1]
    set disable {}
    foreach candidate [dict get $cell_description arcs] {
        if {[dict get $candidate type] eq "three_state_disable"} {
            set disable $candidate
        }
    }

    # the release step follows the enable pin alone, so the slopes of the load do not matter here
    set work [dict create [list melt_ebufn_1 shoulder] [dict create cell $cell_description arc $disable \
        points [list $point] fast 1e4 slow 1e4]]
    set deck [dict get [melt::cells::simulate $work [melt::cells::levels $header] shoulder] \
        [list melt_ebufn_1 shoulder] $point]
    set slew [lindex $point 0]
    set load [lindex $point 1]
    set ramp [expr {$slew * $ramp_share}]
    set text [melt::deck::fill [case_text ebufn_disable.sp] [dict create MODELS [melt::ngspice::models] \
        NETLIST [melt::cells::netlist_path melt_ebufn_1] VDD $vdd LOAD $load START $start \
        RISEN [expr {$start + $ramp}] STOP [expr {$start + $ramp + 1e-9}] STEP 0.25e-12]]
    melt::ngspice::run [dict create test_ebufn_disable_shoulder $text]
    melt::ngspice::read_log test_ebufn_disable_shoulder
    set results {}
    foreach edge {fall rise} {
        set samples [read_samples [file join [melt::ngspice::folder test_ebufn_disable_shoulder] $edge.txt]]
        set delay [disable_delay $samples $threshold $start]
        puts "shoulder $edge: deck [dict get $deck cell_$edge], second $delay"
        lappend results [close_enough $delay [dict get $deck cell_$edge] 0.02 1e-12]
    }
    set results
} -result {1 1}

test disable-edges-differ {the two edges differ by more than the tolerance, so an exchange is caught} -body {
    list [close_enough [dict get $second rise] [dict get $second fall] 0.02 1e-12] \
        [close_enough [dict get $second rise] $table_fall 0.02 1e-12] \
        [close_enough [dict get $second fall] $table_rise 0.02 1e-12]
} -result {0 0 0}

finish
