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

# wrdata samples: time, TE_B, current out of the pin, drain current of the rail device
proc read_samples {path} {
    if {![file readable $path]} {
        error "waveform $path cannot be read"
    }
    set channel [open $path]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*$}]
    close $channel
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time v(te_b) i(vsense) rail}} {
        error "waveform $path: header '[lindex $lines 0]' is not time v(te_b) i(vsense) rail"
    }
    set samples {}
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 4} {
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

# the former definition, the current out of the pin below a share of its
# peak, is kept to show its jump on the shoulder of the stack node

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

proc pin_delay {samples threshold start} {
    set crossing [rising_crossing $samples $threshold]
    set peak [release_peak $samples $start]
    return [expr {[current_fall $samples $peak 0.1] - $crossing}]
}

# largest rail current before the release
proc driving_current {samples before} {
    set driving 0.0
    foreach row $samples {
        lassign $row t v i rail
        if {$t < $before && $rail > $driving} {
            set driving $rail
        }
    }
    if {$driving <= 0} {
        error "no rail current before $before"
    }
    return $driving
}

proc rail_fall {samples level} {
    set before {}
    foreach row $samples {
        lassign $row t v i rail
        if {$before ne "" && [lindex $before 1] >= $level && $rail < $level} {
            lassign $before t0 rail0
            return [expr {$t0 + ($t - $t0) * ($rail0 - $level) / ($rail0 - $rail)}]
        }
        set before [list $t $rail]
    }
    error "the rail current never falls below [format %.3g $level]"
}

proc disable_delay {samples threshold start} {
    set crossing [rising_crossing $samples $threshold]
    set level [expr {0.1 * [driving_current $samples $start]}]
    return [expr {[rail_fall $samples $level] - $crossing}]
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

set header " time                v(te_b)             i(vsense)           rail               \n"

test samples-read {four columns under their names} -body {
    read_samples [write_case samples_read "$header 0 0 1e-4 1e-4 \n 1e-12 0.5 9e-5 8e-5 \n"]
} -result {{0 0 1e-4 1e-4} {1e-12 0.5 9e-5 8e-5}}

test samples-missing {a missing file fails} -body {
    read_samples [file join [temporary samples_missing] none.txt]
} -returnCodes error -match glob -result {waveform */none.txt cannot be read}

test samples-header {another header fails} -body {
    read_samples [write_case samples_header " time v(te_b) i(vsense) i(vpull)\n 0 0 1e-4 1e-4\n 1e-12 0.5 9e-5 8e-5\n"]
} -returnCodes error -match glob -result {waveform *: header ' time v(te_b) i(vsense) i(vpull)' is not time v(te_b) i(vsense) rail}

test samples-short-line {a line with a column missing fails} -body {
    read_samples [write_case samples_short "$header 0 0 1e-4 1e-4\n 1e-12 0.5 9e-5\n"]
} -returnCodes error -match glob -result {waveform *: garbled line ' 1e-12 0.5 9e-5'}

test samples-garbled {a value that is no number fails} -body {
    read_samples [write_case samples_garbled "$header 0 0 1e-4 1e-4\n 1e-12 0.5 9e-5 -nan\n"]
} -returnCodes error -match glob -result {waveform *: garbled line ' 1e-12 0.5 9e-5 -nan'}

test samples-order {a time that does not grow fails} -body {
    read_samples [write_case samples_order "$header 0 0 1e-4 1e-4\n 1e-12 0.5 9e-5 8e-5\n 1e-12 0.6 8e-5 7e-5\n"]
} -returnCodes error -match glob -result {waveform *: time 1e-12 does not follow 1e-12}

test samples-empty {a header alone fails} -body {
    read_samples [write_case samples_empty $header]
} -returnCodes error -match glob -result {waveform * has fewer than two samples}

# TE_B up over 10 to 30 ps, pin and rail current down over 20 to 40 ps
set ramp {{0 0 1e-4 1e-4} {10e-12 0 1e-4 1e-4} {20e-12 0.9 1e-4 1e-4} {30e-12 1.8 5e-5 5e-5}
    {40e-12 1.8 0 0} {50e-12 1.8 0 0}}

test crossing-middle {TE_B crosses 0.45 V a quarter of the way up} -body {
    format %.3g [rising_crossing $ramp 0.45]
} -result 1.5e-11

test crossing-none {a TE_B that stays low fails} -body {
    rising_crossing $ramp 1.9
} -returnCodes error -result {TE_B never rises through 1.9}

test peak-later {a larger current after a smaller one is the peak} -body {
    release_peak {{0 0 1e-4 0} {1e-12 0 2e-4 0} {2e-12 0 0 0}} 0
} -result {1e-12 2e-4}

test peak-earlier {a larger current before a smaller one is the peak} -body {
    release_peak {{0 0 2e-4 0} {1e-12 0 1e-4 0} {2e-12 0 0 0}} 0
} -result {0 2e-4}

test peak-negative {a current into the pin is taken by its size, either order} -body {
    list [release_peak {{0 0 -1e-4 0} {1e-12 0 -2e-4 0} {2e-12 0 1.5e-4 0}} 0] \
        [release_peak {{0 0 1.5e-4 0} {1e-12 0 -1e-4 0} {2e-12 0 -2e-4 0}} 0]
} -result {{1e-12 -2e-4} {2e-12 -2e-4}}

test peak-window {a current before the release is left out} -body {
    release_peak {{0 0 3e-4 0} {1e-12 0 2e-4 0} {2e-12 0 1e-4 0}} 1e-12
} -result {1e-12 2e-4}

test peak-none {no current at all fails} -body {
    release_peak {{0 0 0 0} {1e-12 0 0 0}} 0
} -returnCodes error -result {no current out of the pin from 0 on}

test fall-tenth {the current falls to a tenth at 38 ps} -body {
    format %.3g [current_fall $ramp [release_peak $ramp 10e-12] 0.1]
} -result 3.8e-11

test fall-negative {a current into the pin falls the same way} -body {
    set negative [lmap row $ramp { lreplace $row 2 2 [expr {-[lindex $row 2]}] }]
    format %.3g [current_fall $negative [release_peak $negative 10e-12] 0.1]
} -result 3.8e-11

test fall-none {a current that stays up fails} -body {
    current_fall {{0 0 1e-4 0} {1e-12 0 9e-5 0} {2e-12 0 5e-5 0}} {0 1e-4} 0.1
} -returnCodes error -result {the current out of the pin never falls below 1e-05}

test driving-later {a larger rail current after a smaller one is the driving current} -body {
    driving_current {{0 0 0 1e-4} {1e-12 0 0 2e-4} {2e-12 0 0 0}} 2e-12
} -result 2e-4

test driving-earlier {a larger rail current before a smaller one is the driving current} -body {
    driving_current {{0 0 0 2e-4} {1e-12 0 0 1e-4} {2e-12 0 0 0}} 2e-12
} -result 2e-4

test driving-window {a rail current from the release on is left out} -body {
    driving_current {{0 0 0 1e-4} {1e-12 0 0 3e-4} {2e-12 0 0 0}} 1e-12
} -result 1e-4

test driving-none {no rail current before the release fails} -body {
    driving_current {{0 0 1e-4 0} {1e-12 0 1e-4 0} {2e-12 0 0 1e-4}} 2e-12
} -returnCodes error -result {no rail current before 2e-12}

test rail-tenth {the rail current falls to a tenth at 38 ps} -body {
    format %.3g [rail_fall $ramp 1e-5]
} -result 3.8e-11

test rail-none {a rail current that stays up fails} -body {
    rail_fall {{0 0 0 1e-4} {1e-12 0 0 9e-5} {2e-12 0 0 5e-5}} 1e-5
} -returnCodes error -result {the rail current never falls below 1e-05}

test rail-just-above {a rail current that ends just above the level fails} -body {
    rail_fall {{0 0 0 1e-4} {1e-12 0 0 1.0001e-5}} 1e-5
} -returnCodes error -result {the rail current never falls below 1e-05}

test delay-ramp {from 20 ps to 38 ps} -body {
    format %.3g [disable_delay $ramp 0.9 10e-12]
} -result 1.8e-11

# the stack node's charge gives the pin current a shoulder of the given share
# of the driving current from 30 to 80 ps, gone by 100 ps, while the rail
# current falls from 20 to 40 ps as in the ramp above
proc shouldered {share} {
    set samples {}
    for {set step 0} {$step <= 120} {incr step} {
        set t [expr {$step * 1e-12}]
        set te [expr {min(1.8, max(0.0, ($step - 10) * 0.09))}]
        set rail [expr {1e-4 * min(1.0, max(0.0, (40 - $step) / 20.0))}]
        set shoulder [expr {$share * 1e-4 * min(1.0, max(0.0, ($step - 20) / 10.0), max(0.0, (100 - $step) / 20.0))}]
        lappend samples [list $t $te [expr {$rail + $shoulder}] $rail]
    }
    return $samples
}

test shoulder-pin-jumps {the pin current's tenth jumps by 42 ps as the shoulder passes a tenth} -body {
    lmap share {0.09 0.11} { format %.3g [pin_delay [shouldered $share] 0.9 10e-12] }
} -result {1.98e-11 6.18e-11}

test shoulder-rail-smooth {the rail current's tenth stays at 18 ps on either side} -body {
    lmap share {0.09 0.11} { format %.3g [disable_delay [shouldered $share] 0.9 10e-12] }
} -result {1.8e-11 1.8e-11}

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

# timing groups of a cell in the written library, by timing_type
proc timing_groups {library cell} {
    set start [string first "cell (\"$cell\")" $library]
    if {$start < 0} {
        error "library has no cell $cell"
    }
    set end [string first "\n    cell (" $library [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $library]
    }
    set text [string range $library $start $end]
    set starts [lmap pair [regexp -all -indices -inline {timing \(\) } $text] { lindex $pair 0 }]
    set groups {}
    foreach first $starts next [concat [lrange $starts 1 end] [string length $text]] {
        set group [string range $text $first [expr {$next - 1}]]
        if {![regexp {timing_type : "([a-z_]+)";} $group -> type]} {
            error "a timing group of $cell has no timing_type"
        }
        dict set groups $type $group
    }
    return $groups
}

test library-disable {the disable arc of melt_ebufn_1 is positive_unate with cell_rise and cell_fall tables and no slew of its own} -body {
    set group [dict get [timing_groups $library melt_ebufn_1] three_state_disable]
    list [regexp {timing_sense : "positive_unate";} $group] [regexp {related_pin : "TE_B";} $group] \
        [regexp {cell_rise \("melt_delay_\d+x\d+"\)} $group] [regexp {cell_fall \("melt_delay_\d+x\d+"\)} $group] \
        [regexp {fall_transition \("scalar"\) \{\s*values\("0"\);} $group] \
        [regexp {rise_transition \("scalar"\) \{\s*values\("0"\);} $group]
} -result {1 1 1 1 1 1}

test library-enable-slew {the enable arc keeps its transition tables} -body {
    set group [dict get [timing_groups $library melt_ebufn_1] three_state_enable]
    list [regexp {fall_transition \("melt_delay_\d+x\d+"\)} $group] [regexp {rise_transition \("melt_delay_\d+x\d+"\)} $group] \
        [regexp {scalar} $group]
} -result {1 1 0}

test timing-groups-no-cell {a cell missing from the library fails} -body {
    timing_groups $library melt_ebufn_2
} -returnCodes error -result {library has no cell melt_ebufn_2}

test timing-groups-untyped {a timing group without its type fails} -body {
    timing_groups "    cell (\"melt_x\")\n        timing () \n            related_pin : \"A\";\n" melt_x
} -returnCodes error -result {a timing group of melt_x has no timing_type}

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

# enabling edges at slow slews and the least loads, where the output moves
# before TE_B reaches its threshold, so the charge on the pull-up stack node
# sets the delay; a run after a drive leaves that node with the charge of the
# last drive, a run from DC at its steady level
proc enable_samples {path} {
    if {![file readable $path]} {
        error "waveform $path cannot be read"
    }
    set channel [open $path]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*$}]
    close $channel
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time v(te_b) v(z) v(x1.pull)}} {
        error "waveform $path: header '[lindex $lines 0]' is not time v(te_b) v(z) v(x1.pull)"
    }
    set samples {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 4 || ![finite [lindex $row 0]] || ![finite [lindex $row 1]]
                || ![finite [lindex $row 2]] || ![finite [lindex $row 3]]} {
            error "waveform $path: garbled line '$line'"
        }
        lappend samples $row
    }
    return $samples
}

proc crossing_after {samples column level from} {
    set before {}
    foreach row $samples {
        set t [lindex $row 0]
        set value [lindex $row $column]
        if {$t >= $from && $before ne ""} {
            lassign $before t0 value0
            if {($value0 - $level) * ($value - $level) <= 0 && $value != $value0} {
                set crossed [expr {$t0 + ($t - $t0) * ($level - $value0) / ($value - $value0)}]
                if {$crossed >= $from} {
                    return $crossed
                }
            }
        }
        set before [list $t $value]
    }
    error "column $column never crosses $level after $from"
}

# the enabling edges from the disabled steady state: the operating point with
# TE_B high, A at the level that Z goes to and Z held at the rail that it
# leaves, let go 0.1 ns before TE_B starts to fall; each edge in its own run
set enable_levels [melt::cells::levels $header]
set steady_start 0.2e-9

proc steady_enable {slew load edge} {
    global vdd enable_levels steady_start
    set ramp [expr {$slew / [dict get $enable_levels share_fall]}]
    set let_go [expr {$steady_start - 0.1e-9}]
    set level [expr {$edge eq "rise" ? $vdd : 0}]
    set rail [expr {$edge eq "rise" ? 0 : $vdd}]
    return [melt::deck::fill [case_text ebufn_enable.sp] [dict create MODELS [melt::ngspice::models] \
        NETLIST [melt::cells::netlist_path melt_ebufn_1] VDD $vdd LOAD $load DATA "0 $level" \
        ENABLE "0 $vdd $steady_start $vdd [expr {$steady_start + $ramp}] 0" RAIL $rail \
        HOLD "0 1 $let_go 1 [expr {$let_go + 1e-12}] 0" STEP 0.25e-12 STOP [expr {$steady_start + $ramp + 0.5e-9}]]]
}

# the delay of a run and the pull-up stack node at the start of the edge
proc enable_figures {name edge start} {
    global enable_levels
    set samples [enable_samples [file join [melt::ngspice::folder $name] enable.txt]]
    set delay [expr {[crossing_after $samples 2 [dict get $enable_levels out_$edge] $start]
        - [crossing_after $samples 1 [dict get $enable_levels in_fall] $start]}]
    set node {}
    foreach row $samples {
        if {[lindex $row 0] <= $start} {
            set node [lindex $row 3]
        }
    }
    return [list $delay $node]
}

# the slowest slew at the least load (a corner of the table), the centre of
# the grid cell next to it (off the grid in both axes, in the last interval of
# the slews), and the README's example point
set enable_table {}
foreach candidate [dict get $cell arcs] {
    if {[dict get $candidate type] eq "three_state_enable"} {
        set enable_table $candidate
    }
}
if {$enable_table eq ""} {
    error "melt_ebufn_1 has no three_state_enable arc"
}
set enable_slews [dict get $enable_table slews]
set enable_loads [dict get $enable_table loads]
set enable_point {1.217e-9 0.5e-15}
set steady_points [list \
    corner [list [lindex $enable_slews end] [lindex $enable_loads 0]] \
    centre [list [expr {sqrt([lindex $enable_slews end-1] * [lindex $enable_slews end])}] \
        [expr {sqrt([lindex $enable_loads 0] * [lindex $enable_loads 1])}]] \
    readme $enable_point]
set steady_jobs {}
dict for {label point} $steady_points {
    foreach edge {rise fall} {
        dict set steady_jobs test_ebufn_steady_${label}_$edge [steady_enable {*}$point $edge]
    }
}
melt::ngspice::run $steady_jobs
set steady {}
dict for {label point} $steady_points {
    foreach edge {rise fall} {
        set name test_ebufn_steady_${label}_$edge
        melt::ngspice::read_log $name
        lassign [enable_figures $name $edge $steady_start] delay node
        set table [melt::table::bilinear $enable_slews $enable_loads [dict get $enable_table cell_$edge] {*}$point]
        dict set steady $label $edge [list $delay $table $node]
        puts "enable from the disabled steady state, $label ([format %.4g [lindex $point 0]] s,\
            [format %.4g [lindex $point 1]] F), Z $edge: run [format %.4g $delay], table [format %.4g $table]"
    }
}

test enable-steady-rise {cell_rise of the enable arc agrees with runs from the disabled steady state within 5 % or 2 ps} -body {
    lmap label {corner centre readme} {
        lassign [dict get $steady $label rise] delay table
        close_enough $table $delay 0.05 2e-12
    }
} -result {1 1 1}

test enable-steady-fall {cell_fall of the enable arc agrees with runs from the disabled steady state within 5 % or 2 ps} -body {
    lmap label {corner centre readme} {
        lassign [dict get $steady $label fall] delay table
        close_enough $table $delay 0.05 2e-12
    }
} -result {1 1 1}

# the README's point after a drive: the cell drives Z low, is released, and A
# rises while Z is held low, with the hold times of the enable deck at slow = 1e4
proc after_drive {name} {
    global vdd enable_levels enable_point
    lassign $enable_point slew load
    set ramp [expr {$slew / [dict get $enable_levels share_fall]}]
    set hold [expr {$ramp + 1e-9 + 8.0 * 1e4 * $load}]
    set released 50e-12
    set start [expr {$released + $ramp + $hold}]
    set let_go [expr {$start - 0.1 * $hold}]
    set change [expr {$released + $ramp + 0.2 * $hold}]
    set deck [melt::deck::fill [case_text ebufn_enable.sp] [dict create MODELS [melt::ngspice::models] \
        NETLIST [melt::cells::netlist_path melt_ebufn_1] VDD $vdd LOAD $load \
        DATA "0 0 $change 0 [expr {$change + 10e-12}] $vdd" \
        ENABLE "0 0 $released 0 [expr {$released + $ramp}] $vdd $start $vdd [expr {$start + $ramp}] 0" RAIL 0 \
        HOLD "0 0 [expr {$released + $ramp + 10e-12}] 0 [expr {$released + $ramp + 11e-12}] 1 $let_go 1 [expr {$let_go + 1e-12}] 0" \
        STEP 0.25e-12 STOP [expr {$start + $ramp + 0.5e-9}]]]
    melt::ngspice::run [dict create $name $deck]
    melt::ngspice::read_log $name
    return [enable_figures $name rise $start]
}

set enable_description [melt::cells::describe melt_ebufn_1]
foreach candidate [dict get $enable_description arcs] {
    if {[dict get $candidate type] eq "three_state_enable"} {
        set enable_arc $candidate
    }
}
set enable_work [dict create [list melt_ebufn_1 steady] [dict create cell $enable_description arc $enable_arc \
    points [list $enable_point] fast 1e4 slow 1e4]]
set enable_deck [dict get [melt::cells::simulate $enable_work $enable_levels steady] \
    [list melt_ebufn_1 steady] $enable_point cell_rise]
lassign [after_drive test_ebufn_enable_history] enable_history history_node
lassign [dict get $steady readme rise] enable_dc - dc_node
puts "first enable at 1.217 ns, 0.5 fF: deck $enable_deck, after a drive $enable_history (stack node\
    [format %.3f $history_node] V), from DC $enable_dc (stack node [format %.3f $dc_node] V)"

test enable-dc {the enabling edge of the deck agrees with a run from DC within 2 % or 1 ps} -body {
    close_enough $enable_deck $enable_dc 0.02 1e-12
} -result 1

test enable-dc-history {a run after a drive is more than 2 ps faster, so a deck that starts there is caught} -body {
    list [expr {$enable_deck - $enable_history > 2e-12}] [expr {$history_node - $dc_node > 0.1}]
} -result {1 1}

test crossing-after-none {a level never crossed after the given time fails} -body {
    crossing_after {{0 0 0} {1e-12 1 0} {2e-12 0 0}} 1 0.5 1.6e-12
} -returnCodes error -result {column 1 never crosses 0.5 after 1.6e-12}

test crossing-after-either {a rise and a fall are both found, the first after the given time} -body {
    list [format %.3g [crossing_after {{0 0} {1e-12 1} {2e-12 0}} 1 0.5 0]] \
        [format %.3g [crossing_after {{0 0} {1e-12 1} {2e-12 0}} 1 0.5 1.2e-12]]
} -result {5e-13 1.5e-12}

test enable-samples-garbled {a garbled line of the enable waveform fails} -body {
    enable_samples [write_case enable_garbled " time v(te_b) v(z) v(x1.pull)\n 0 0 0 0\n 1e-12 0 nan 0\n"]
} -returnCodes error -match glob -result {waveform *: garbled line ' 1e-12 0 nan 0'}

test enable-samples-header {another header fails} -body {
    enable_samples [write_case enable_header " time v(te_b) v(z)\n 0 0 0\n"]
} -returnCodes error -match glob -result {waveform *: header ' time v(te_b) v(z)' is not time v(te_b) v(z) v(x1.pull)}

test disable-orders {the rise is the longer at the middle point and the fall at the slowest slew, so each order is compared} -body {
    list [expr {[dict get $middle rise] - [dict get $middle fall] > 1e-12}] \
        [expr {[dict get $slowest fall] - [dict get $slowest rise] > 1e-12}]
} -result {1 1}

test disable-edges-differ {the two edges differ by more than the tolerance, so an exchange is caught} -body {
    list [close_enough [dict get $second rise] [dict get $second fall] 0.02 1e-12] \
        [close_enough [dict get $second rise] $table_fall 0.02 1e-12] \
        [close_enough [dict get $second fall] $table_rise 0.02 1e-12]
} -result {0 0 0}

finish
