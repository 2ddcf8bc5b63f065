source [file join [file dirname [file normalize [info script]]] setup.tcl]

melt::fit::core

proc close_to {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# the figure code on made-up waveforms

test figures-triangle {a triangle of 2 mA and 2 ns base in a 10 ns window} -body {
    # peak 2 mA, RMS 2 mA sqrt(2 / 30), average 2 pC over 10 ns
    set found [meltcore::figures {0 1e-9 2e-9 10e-9} {0 2e-3 0 0} 0 10e-9]
    list [format %.6g [dict get $found peak]] [format %.6g [dict get $found rms]] \
        [format %.6g [expr {2e-3 * sqrt(2.0 / 30.0)}]] [format %.6g [dict get $found average]] \
        [format %.6g [dict get $found forward]] [format %.6g [dict get $found backward]]
} -result {0.002 0.000516398 0.000516398 0.0002 2e-12 0}

test figures-pulses {a pulse each way: the larger charge sets the average and the sign of each is kept apart} -body {
    # +1 mA for 2 ns and -3 mA for 1 ns: charges 2 pC forward and 3 pC back
    set times {0 1e-12 2e-9 2.001e-9 4e-9 4.001e-9 5e-9 5.001e-9 10e-9}
    set current {0 1e-3 1e-3 0 0 -3e-3 -3e-3 0 0}
    set found [meltcore::figures $times $current 0 10e-9]
    list [format %.4g [dict get $found peak]] [format %.4g [dict get $found forward]] \
        [format %.4g [dict get $found backward]] [format %.4g [dict get $found average]] \
        [format %.4g [dict get $found rms]] [format %.4g [expr {sqrt((1e-6 * 2e-9 + 9e-6 * 1e-9) / 10e-9)}]]
} -result {0.003 2e-12 3e-12 0.0003 0.001049 0.001049}

test figures-crossing {a current that changes sign inside a step splits its charge at the crossing} -body {
    set found [meltcore::figures {0 2e-9} {1e-3 -1e-3} 0 2e-9]
    list [format %.4g [dict get $found forward]] [format %.4g [dict get $found backward]]
} -result {5e-13 5e-13}

test figures-window {only the window counts, cut inside a step} -body {
    set found [meltcore::figures {0 10e-9} {0 10e-3} 5e-9 10e-9]
    list [format %.4g [dict get $found peak]] [format %.4g [dict get $found forward]]
} -result {0.01 3.75e-11}

test figures-garbled {times out of order, a window off the time points and lists of unequal length fail} -body {
    list [catch {meltcore::figures {0 2e-9 1e-9} {0 1 2} 0 1e-9} one] $one \
        [catch {meltcore::figures {0 1e-9} {0 1} 0 2e-9} two] $two \
        [catch {meltcore::figures {0 1e-9} {0} 0 1e-9} three] $three
} -result {1 {meltcore::figures: the time points are not ascending at 1e-09 s} 1 {meltcore::figures: the window 0 to 2e-09 s does not lie within the time points} 1 {meltcore::figures: 2 time points for 1 currents}}

# the driver table

# I = 1 + 2 g + 3 o + 5 g o on a grid of unequal steps, so that every corner differs
proc table_driver {} {
    set gates {0.0 0.5 1.8}
    set outputs {0.0 1.0 1.8}
    dict create gates $gates outputs $outputs c_out 1e-15 c_miller 0 \
        table [lmap g $gates { lmap o $outputs { expr {1 + 2 * $g + 3 * $o + 5 * $g * $o} } }]
}

test current-bilinear {off the grid in both axes, and in the last interval of each} -body {
    set driver [table_driver]
    set first [meltcore::current $driver 0.25 0.5]
    set last [meltcore::current $driver 1.2 1.4]
    # bilinear is exact for g o terms inside one cell
    list [format %.6g [dict get $first current]] [format %.6g [expr {1 + 0.5 + 1.5 + 5 * 0.125}]] \
        [format %.6g [dict get $last current]] [format %.6g [expr {1 + 2.4 + 4.2 + 5 * 1.2 * 1.4}]] \
        [format %.6g [dict get $last slope]] [format %.6g [expr {3 + 5 * 1.2}]]
} -result {3.625 3.625 16 16 9 9}

test current-past-grid {past the grid the table is held linear from its edge cell} -body {
    set driver [table_driver]
    set below [meltcore::current $driver 0.0 -0.2]
    list [format %.6g [dict get $below current]] [format %.6g [expr {1 + 3 * -0.2}]]
} -result {0.4 0.4}

test current-garbled {a table of the wrong size or a grid out of order fails} -body {
    set driver [table_driver]
    set short [dict replace $driver table [lrange [dict get $driver table] 0 1]]
    set disordered [dict replace $driver gates {0.0 1.8 0.5}]
    list [catch {meltcore::current $short 0.1 0.1} one] $one [catch {meltcore::current $disordered 0.1 0.1} two] $two
} -result {1 {meltcore::current: the driver: the table has 2 rows for a gate grid of 3} 1 {meltcore::current: the driver: a grid is not ascending}}

# the transient on a lumped load with a linear driver, in closed form

proc linear_driver {conductance wave} {
    set grid {}
    for {set k 0} {$k <= 40} {incr k} {
        lappend grid [expr {-0.2 + $k * 2.2 / 40}]
    }
    dict create gates $grid outputs $grid c_out 1e-18 c_miller 0 wave $wave \
        table [lmap g $grid { lmap o $grid { expr {$conductance * ($g - $o)} } }]
}

test transient-rc {a 1 kohm driver ramping 100 fF: peak, average and RMS in closed form} -body {
    # during the ramp i = C s (1 - e^(-t / tau)); the charge C V each way over T
    set ramp 0.2e-9
    set start 0.1e-9
    set period 10e-9
    set times {}
    set wave {}
    set count 8001
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * ($period + 0.5e-9) / ($count - 1)}]
        lappend times $t
        if {$t < $start} {
            lappend wave 0.0
        } elseif {$t < $start + $ramp} {
            lappend wave [expr {1.8 * ($t - $start) / $ramp}]
        } elseif {$t < $start + $period / 2} {
            lappend wave 1.8
        } elseif {$t < $start + $period / 2 + $ramp} {
            lappend wave [expr {1.8 * (1 - ($t - $start - $period / 2) / $ramp)}]
        } else {
            lappend wave 0.0
        }
    }
    set c 100e-15
    set zero {{0.0 0.0} {0.0 0.0}}
    set network [dict create poles {} residues {} D [list $zero $zero $zero] \
        E [list [list [list $c 0.0] {0.0 0.0}] $zero [list [list $c 0.0] {0.0 0.0}]]]
    set found [meltcore::surrogate $network [list [linear_driver 1e-3 $wave] [linear_driver 1e-3 [lrepeat $count 0.0]]] \
        $times $start [expr {$start + $period}]]
    set tau [expr {$c / 1e-3}]
    set peak [expr {$c * 1.8 / $ramp * (1 - exp(-$ramp / $tau))}]
    list [close_to [lindex [dict get $found peak] 2] $peak 1e-3] \
        [close_to [lindex [dict get $found average] 2] [expr {$c * 1.8 / $period}] 1e-3] \
        [expr {[lindex [dict get $found rms] 2] < [lindex [dict get $found peak] 2]}] \
        [format %.3g [lindex [dict get $found peak] 0]] [format %.3g $peak]
} -result {1 1 1 0.000778 0.000778}

test transient-garbled {a driver wave of the wrong length and a pole in the right half plane fail} -body {
    set zero {{0.0 0.0} {0.0 0.0}}
    set network [dict create poles {} residues {} D [list $zero $zero] E [list $zero $zero]]
    set short [linear_driver 1e-3 {0.0}]
    set one [catch {meltcore::surrogate $network [list $short $short] {0 1e-9} 0 1e-9} first]
    dict set network poles {{1e9 0.0}}
    dict set network residues [list [list $zero $zero]]
    set good [linear_driver 1e-3 {0.0 0.0}]
    set two [catch {meltcore::surrogate $network [list $good $good] {0 1e-9} 0 1e-9} second]
    list $one $first $two $second
} -result {1 {meltcore::surrogate: the victim's driver: 1 gate voltages for 2 time points} 1 {meltcore::surrogate: the network: pole 1 is not in the left half plane}}

# kept networks and drivers

# a met1 line of 100 um with one segment, fitted as the surrogate fits its nets
proc fitted_line {} {
    set r {{0.8929e6 0} {0 0.8929e6}}
    set c {{158.87e-12 -112.82e-12} {-112.82e-12 158.87e-12}}
    set response [meltcore::line $r $c {2e-15 2e-15} 100e-6 {50e-6} [melt::surrogate::frequencies]]
    set network [melt::surrogate::fitted [lmap m $response { lrange $m 0 end-1 }] near]
    set far [lmap m $response { lrange $m end end }]
    dict set network far [melt::surrogate::fitted $far far [expr {1e-3 * [melt::fit::largest [lindex $far 0]]}]]
    dict filter $network key D E poles residues far
}

set kept_network [fitted_line]
set kept_timing [dict create rise 0.1e-9 fall 0.1e-9 half 2e-9 period 4e-9]
set kept_times [melt::surrogate::time_grid $kept_timing]
set kept_from $melt::direct::start
set kept_to [expr {$kept_from + 4e-9}]
set rising [melt::surrogate::ramp $kept_times $kept_timing 0 1 1.8]
set falling [melt::surrogate::ramp $kept_times $kept_timing 1 0 1.8]
set strong [dict replace [linear_driver 2e-3 {}] c_miller 0.5e-15]
set weak [linear_driver 0.5e-3 {}]
dict unset strong wave
dict unset weak wave

# the kept drivers of the victim and the neighbour, with their waves
proc by_name {victim neighbour} {
    list [dict create model $victim wave $::rising] [dict create model $neighbour wave $::falling]
}

proc whole {victim neighbour} {
    list [dict merge $victim [dict create wave $::rising]] [dict merge $neighbour [dict create wave $::falling]]
}

test keep-same-figures {a kept network and kept drivers give exactly what the dicts give} -body {
    meltcore::forget
    set dicts [meltcore::surrogate $kept_network [whole $strong $weak] $kept_times $kept_from $kept_to 1]
    list [meltcore::keep network line $kept_network] [meltcore::keep driver strong $strong] \
        [meltcore::keep driver weak $weak] \
        [expr {[meltcore::surrogate line [by_name strong weak] $kept_times $kept_from $kept_to 1] eq $dicts}] \
        [expr {[lindex [dict get $dicts peak] 2] > 1e-4}] [llength [dict get $dicts far]]
} -result {line strong weak 1 1 2}

test keep-same-released {a kept driver with an initial voltage gives what the dict with one gives} -body {
    meltcore::forget
    meltcore::keep driver strong $strong
    set held [dict merge $strong [dict create wave $rising initial 1.8]]
    set dicts [meltcore::surrogate $kept_network [list $held [lindex [whole $strong $weak] 1]] $kept_times $kept_from $kept_to]
    set named [list [dict create model strong wave $rising initial 1.8] [lindex [whole $strong $weak] 1]]
    set kept [meltcore::surrogate $kept_network $named $kept_times $kept_from $kept_to]
    set free [meltcore::surrogate $kept_network [whole $strong $weak] $kept_times $kept_from $kept_to]
    list [expr {$kept eq $dicts}] [expr {$kept ne $free}]
} -result {1 1}

test keep-mixed {a kept network with whole drivers, and a kept driver beside a whole one} -body {
    meltcore::forget
    meltcore::keep network line $kept_network
    meltcore::keep driver weak $weak
    set dicts [meltcore::surrogate $kept_network [whole $strong $weak] $kept_times $kept_from $kept_to]
    set mixed [list [lindex [whole $strong $weak] 0] [lindex [by_name strong weak] 1]]
    list [expr {[meltcore::surrogate line [whole $strong $weak] $kept_times $kept_from $kept_to] eq $dicts}] \
        [expr {[meltcore::surrogate $kept_network $mixed $kept_times $kept_from $kept_to] eq $dicts}]
} -result {1 1}

test keep-replaced {a name kept again holds the new value} -body {
    meltcore::forget
    meltcore::keep driver victim $weak
    meltcore::keep driver victim $strong
    meltcore::keep driver neighbour $weak
    expr {[meltcore::surrogate $kept_network [by_name victim neighbour] $kept_times $kept_from $kept_to] eq
        [meltcore::surrogate $kept_network [whole $strong $weak] $kept_times $kept_from $kept_to]}
} -result 1

test keep-unknown-network {a network name that nothing is kept under fails, naming it} -body {
    meltcore::forget
    meltcore::surrogate nowhere [whole $strong $weak] $kept_times $kept_from $kept_to
} -returnCodes error -result {meltcore::surrogate: no network is kept as 'nowhere'}

test keep-unknown-driver {a driver name that nothing is kept under fails, naming it and the driver} -body {
    meltcore::forget
    meltcore::keep driver strong $strong
    meltcore::surrogate $kept_network [by_name strong nobody] $kept_times $kept_from $kept_to
} -returnCodes error -result {meltcore::surrogate: the neighbour's driver: no driver is kept as 'nobody'}

test keep-other-kind {a name kept as a driver is no network, and kept again as a network it is no driver} -body {
    meltcore::forget
    meltcore::keep driver both $strong
    meltcore::keep driver weak $weak
    set first [catch {meltcore::surrogate both [by_name both weak] $kept_times $kept_from $kept_to} one]
    meltcore::keep network both $kept_network
    set second [catch {meltcore::surrogate both [by_name both weak] $kept_times $kept_from $kept_to} two]
    list $first $one $second $two
} -result {1 {meltcore::surrogate: no network is kept as 'both'} 1 {meltcore::surrogate: the victim's driver: no driver is kept as 'both'}}

test forget-named {a forgotten name fails in surrogate, and the others stay kept} -body {
    meltcore::forget
    meltcore::keep network line $kept_network
    meltcore::keep driver strong $strong
    meltcore::keep driver weak $weak
    set result [list [meltcore::forget line strong]]
    lappend result [catch {meltcore::surrogate line [whole $strong $weak] $kept_times $kept_from $kept_to} message] $message
    lappend result [catch {meltcore::surrogate $kept_network [by_name strong weak] $kept_times $kept_from $kept_to} message] $message
    set kept [list [lindex [whole $strong $weak] 0] [lindex [by_name strong weak] 1]]
    lappend result [expr {[meltcore::surrogate $kept_network $kept $kept_times $kept_from $kept_to] eq
        [meltcore::surrogate $kept_network [whole $strong $weak] $kept_times $kept_from $kept_to]}]
} -result {{} 1 {meltcore::surrogate: no network is kept as 'line'} 1 {meltcore::surrogate: the victim's driver: no driver is kept as 'strong'} 1}

test forget-all {forget with no name drops every kept item} -body {
    meltcore::keep network line $kept_network
    meltcore::keep driver strong $strong
    meltcore::forget
    list [catch {meltcore::surrogate line [whole $strong $weak] $kept_times $kept_from $kept_to} one] $one \
        [catch {meltcore::forget strong} two] $two
} -result {1 {meltcore::surrogate: no network is kept as 'line'} 1 {meltcore::forget: nothing is kept as 'strong'}}

test forget-unknown {an unknown name fails and the known names given with it stay kept} -body {
    meltcore::forget
    meltcore::keep driver strong $strong
    list [catch {meltcore::forget strong nobody} message] $message [meltcore::forget strong]
} -result {1 {meltcore::forget: nothing is kept as 'nobody'} {}}

test keep-garbled-network {a garbled network fails at keep with the message that surrogate gives, and the kept one stays} -body {
    meltcore::forget
    meltcore::keep network line $kept_network
    set unstable [dict replace $kept_network poles [lreplace [dict get $kept_network poles] 0 0 {1e9 0.0}]]
    set far [dict replace $kept_network far [dict replace [dict get $kept_network far] D {{{1 0}}}]]
    set result {}
    foreach bad [list $unstable $far [dict remove $kept_network E] {D E F}] {
        catch {meltcore::keep network line $bad} kept
        catch {meltcore::surrogate $bad [whole $strong $weak] $kept_times $kept_from $kept_to} given
        lappend result $kept [expr {[string range $kept 15 end] eq [string range $given 20 end]}]
    }
    lappend result [expr {[meltcore::surrogate line [whole $strong $weak] $kept_times $kept_from $kept_to] eq
        [meltcore::surrogate $kept_network [whole $strong $weak] $kept_times $kept_from $kept_to]}]
} -result {{meltcore::keep: the network: pole 1 is not in the left half plane} 1 {meltcore::keep: the far-end observer: D and E must be of the same size, two columns and at least 1 rows} 1 {meltcore::keep: the network has no E} 1 {meltcore::keep: the network is not a dictionary} 1 1}

test keep-garbled-driver {a garbled driver model fails at keep, as meltcore::current reads it} -body {
    meltcore::forget
    set short [dict replace $strong table [lrange [dict get $strong table] 0 1]]
    set disordered [dict replace $strong gates [lreverse [dict get $strong gates]]]
    set negative [dict replace $strong c_miller -1e-15]
    set result {}
    foreach bad [list $short $disordered $negative [dict remove $strong c_out] {a b c}] {
        catch {meltcore::keep driver strong $bad} kept
        catch {meltcore::current $bad 0.9 0.9} given
        lappend result $kept [expr {[string range $kept 15 end] eq [string range $given 18 end]}]
    }
    lappend result [catch {meltcore::forget strong}]
} -result {{meltcore::keep: the driver: the table has 2 rows for a gate grid of 41} 1 {meltcore::keep: the driver: a grid is not ascending} 1 {meltcore::keep: the driver: C_m is negative or C_out + C_m is not positive} 1 {meltcore::keep: the driver has no c_out} 1 {meltcore::keep: the driver is not a dictionary} 1 1}

test keep-driver-wave {a driver with its wave or initial voltage is refused at keep, since each call gives them} -body {
    list [catch {meltcore::keep driver strong [dict merge $strong [dict create wave $rising]]} one] $one \
        [catch {meltcore::keep driver strong [dict merge $strong {initial 0.0}]} two] $two
} -result {1 {meltcore::keep: the driver gives wave, which meltcore::surrogate takes with each call} 1 {meltcore::keep: the driver gives initial, which meltcore::surrogate takes with each call}}

test keep-garbled-reference {a kept driver named with other keys, without its wave, or with a short wave fails} -body {
    meltcore::forget
    meltcore::keep driver strong $strong
    meltcore::keep driver weak $weak
    set neighbour [lindex [by_name strong weak] 1]
    set result {}
    foreach victim [list [dict create model strong wave $rising c_out 1e-15] {model strong} \
        [dict create model strong wave {0.0 0.0}] [dict create model strong wave $rising initial high]] {
        lappend result [catch {meltcore::surrogate $kept_network [list $victim $neighbour] $kept_times $kept_from $kept_to} message] $message
    }
    set result
} -result {1 {meltcore::surrogate: the victim's driver names a kept driver and also gives c_out; it takes only model, wave and initial} 1 {meltcore::surrogate: the victim's driver has no wave} 1 {meltcore::surrogate: the victim's driver: 2 gate voltages for 3042 time points} 1 {meltcore::surrogate: the victim's driver initial voltage is not a number: 'high'}}

test keep-garbled-name {a kind other than network or driver and a name of two words fail} -body {
    list [catch {meltcore::keep line met1 $kept_network} one] $one \
        [catch {meltcore::keep network {met1 100} $kept_network} two] $two \
        [catch {meltcore::keep network {} $kept_network} three] $three
} -result {1 {meltcore::keep: the kind 'line' is neither network nor driver} 1 {meltcore::keep: the name 'met1 100' is not one list element} 1 {meltcore::keep: the name '' is not one list element}}

# the line

test line-low-frequency {at low frequency Y_in is j w (C11 L + load) and the far segment carries its own load} -body {
    set r 0.8929e6
    set c11 158.87e-12
    set c12 -112.82e-12
    set length 300e-6
    set response [lindex [meltcore::line [list [list $r 0] [list 0 $r]] [list [list $c11 $c12] [list $c12 $c11]] \
        {2e-15 2e-15} $length [list [expr {$length / 100}] [expr {$length * 0.99}]] {1e6}] 0]
    set w [expr {2 * acos(-1) * 1e6}]
    list [close_to [lindex $response 0 0 1] [expr {$w * ($c11 * $length + 2e-15)}] 1e-4] \
        [close_to [lindex $response 0 1 1] [expr {$w * $c12 * $length}] 1e-4] \
        [close_to [lindex $response 3 0 1] [expr {$w * ($c11 * $length * 0.01 + 2e-15)}] 1e-3]
} -result {1 1 1}

# complex 2 x 2 arithmetic for the far ends left open
proc cmul {a b} { lassign $a p q; lassign $b r s; list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}] }
proc csub {a b} { lassign $a p q; lassign $b r s; list [expr {$p - $r}] [expr {$q - $s}] }
proc cdiv {a b} {
    lassign $a p q
    lassign $b r s
    set m [expr {$r * $r + $s * $s}]
    list [expr {($p * $r + $q * $s) / $m}] [expr {($q * $r - $p * $s) / $m}]
}
proc mat2 {y rows columns} { lmap r $rows { lmap c $columns { lindex $y $r $c } } }
proc mmul {a b} {
    lmap row $a {
        set out {}
        foreach j {0 1} {
            lappend out [cadd2 [cmul [lindex $row 0] [lindex $b 0 $j]] [cmul [lindex $row 1] [lindex $b 1 $j]]]
        }
        set out
    }
}
proc cadd2 {a b} { lassign $a p q; lassign $b r s; list [expr {$p + $r}] [expr {$q + $s}] }
proc minv {a} {
    set det [csub [cmul [lindex $a 0 0] [lindex $a 1 1]] [cmul [lindex $a 0 1] [lindex $a 1 0]]]
    list [list [cdiv [lindex $a 1 1] $det] [cdiv [csub {0 0} [lindex $a 0 1]] $det]] \
        [list [cdiv [csub {0 0} [lindex $a 1 0]] $det] [cdiv [lindex $a 0 0] $det]]
}
proc open_far {y} {
    set near [mat2 $y {0 1} {0 1}]
    set cross [mmul [mmul [mat2 $y {0 1} {2 3}] [minv [mat2 $y {2 3} {2 3}]]] [mat2 $y {2 3} {0 1}]]
    lmap a $near b $cross { lmap p $a q $b { csub $p $q } }
}

test line-against-extraction {Y_in of the met1 line model against the AC sweep of the extracted met1_300 at 1 GHz} -body {
    # far ends open: the Schur complement of the far ports of the swept 4-port
    set data [melt::sweep::read_touchstone [melt::sweep::touchstone_path met1_300]]
    set index [lsearch -real -sorted [dict get $data frequencies] 1e9]
    if {$index < 0} {
        set index [expr {int(round(log10(1e9 / 1e6) * 40))}]
    }
    set frequency [lindex [dict get $data frequencies] $index]
    set y [lindex [dict get $data matrices] $index]
    set model [melt::surrogate::layer_model met1]
    set line [lindex [meltcore::line [dict get $model resistance] [dict get $model capacitance] {0 0} 300e-6 {} \
        [list $frequency]] 0]
    # Y11 - Y12 Y22^-1 Y21 for the victim alone, with the neighbour's near end grounded
    set schur [open_far $y]
    list [close_to [lindex $line 0 0 1] [lindex $schur 0 0 1] 0.01] [close_to [lindex $line 0 0 0] [lindex $schur 0 0 0] 0.05]
} -result {1 1}

test line-garbled {a position off the line and a negative load fail} -body {
    set r {{1e6 0} {0 1e6}}
    set c {{1e-10 -5e-11} {-5e-11 1e-10}}
    list [catch {meltcore::line $r $c {0 0} 1e-4 {2e-4} {1e6}} one] $one \
        [catch {meltcore::line $r $c {-1e-15 0} 1e-4 {} {1e6}} two] $two
} -result {1 {meltcore::line: position 0.0002 m lies off the line of 0.0001 m} 1 {meltcore::line: a load of -1e-15 F is negative}}

# the time grid

test grid-count {each half takes its fixed count, from a first step of the ramp's share} -body {
    set timing [dict create rise 0.1e-9 fall 0.12e-9 half 5e-9 period 10e-9]
    set times [melt::surrogate::time_grid $timing]
    set start $melt::direct::start
    set first [expr {[lindex $times [expr {$melt::surrogate::lead_steps + 1}]] - [lindex $times $melt::surrogate::lead_steps]}]
    set ascending 1
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {!($b > $a)} {
            set ascending 0
        }
    }
    list [llength $times] [expr {$melt::surrogate::lead_steps + 2 * $melt::surrogate::steps_per_half + 2}] \
        [format %.4g $first] [format %.4g [expr {0.1e-9 / $melt::surrogate::first_step_share}]] $ascending \
        [expr {[lsearch -exact $times [expr {$start + 5e-9}]] >= 0}]
} -result {3042 3042 2.5e-12 2.5e-12 1 1}

test grid-period {a changed period or ramp makes a new grid, the same timing takes the one made} -body {
    set melt::surrogate::grids {}
    set timing [dict create rise 0.1e-9 fall 0.12e-9 half 5e-9 period 10e-9]
    set first [melt::surrogate::time_grid $timing]
    set again [melt::surrogate::time_grid $timing]
    set one [dict size $melt::surrogate::grids]
    set slower [melt::surrogate::time_grid [dict replace $timing half 20e-9 period 40e-9]]
    set ramp [melt::surrogate::time_grid [dict replace $timing rise 0.2e-9]]
    list $one [dict size $melt::surrogate::grids] [expr {$first eq $again}] [expr {[lindex $slower end] > [lindex $first end]}] \
        [expr {$ramp ne $first}]
} -result {1 3 1 1 1}

# the line-fit cache

proc line_model {} {
    dict create resistance {{8.9e5 0} {0 8.9e5}} capacitance {{1.1e-10 -4.4e-11} {-4.4e-11 1.1e-10}} \
        width 0.14 spacing 0.14
}

# a stand-in for the fit that counts its calls and echoes its length
proc counted_fit {inputs} {
    incr ::fits
    dict create poles {} length_um [dict get $inputs length_um] far {poles {}}
}

proc line_folder {name} {
    set melt::surrogate::line_cache [temporary $name]
}

test cache-hit {the same inputs are fitted once and read back the same} -body {
    line_folder hit
    set ::fits 0
    set inputs [melt::surrogate::line_inputs met1 [line_model] 300 {1e-15 1e-15}]
    set first [melt::surrogate::cached_line $inputs counted_fit]
    set second [melt::surrogate::cached_line $inputs counted_fit]
    list $::fits [expr {$first eq $second}] [llength [glob -directory $melt::surrogate::line_cache *.fit]]
} -result {1 1 1}

test cache-miss {a change of any one input of the digest is a miss} -body {
    line_folder miss
    set ::fits 0
    set model [line_model]
    set loads {1e-15 1e-15}
    melt::surrogate::cached_line [melt::surrogate::line_inputs met1 $model 300 $loads] counted_fit
    set changed [list \
        [list met1 [dict replace $model resistance {{8.9e5 0} {0 9.0e5}}] 300 $loads] \
        [list met1 [dict replace $model capacitance {{1.1e-10 -4.5e-11} {-4.5e-11 1.1e-10}}] 300 $loads] \
        [list met1 [dict replace $model width 0.28] 300 $loads] \
        [list met1 [dict replace $model spacing 0.28] 300 $loads] \
        [list met1 $model 301 $loads] \
        [list met1 $model 300 {1e-15 2e-15}] \
        [list met1 $model 300 {2e-15 1e-15}]]
    set counts {}
    foreach item $changed {
        melt::surrogate::cached_line [melt::surrogate::line_inputs {*}$item] counted_fit
        lappend counts $::fits
    }
    set counts
} -result {2 3 4 5 6 7 8}

test cache-cut-short {a cache file cut short fails with its path} -body {
    line_folder short
    set ::fits 0
    set inputs [melt::surrogate::line_inputs met1 [line_model] 300 {1e-15 1e-15}]
    melt::surrogate::cached_line $inputs counted_fit
    set path [lindex [glob -directory $melt::surrogate::line_cache *.fit] 0]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    list [catch {melt::surrogate::cached_line $inputs counted_fit} message] \
        [expr {$message eq "line-fit cache $path is cut short or garbled; delete it to fit the line again"}] $::fits
} -result {1 1 1}

test cache-other-inputs {a cache file that holds other inputs than its name's fails} -body {
    line_folder other
    set ::fits 0
    set inputs [melt::surrogate::line_inputs met1 [line_model] 300 {1e-15 1e-15}]
    melt::surrogate::cached_line $inputs counted_fit
    set path [lindex [glob -directory $melt::surrogate::line_cache *.fit] 0]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 1 [string map {300 301} [lindex $lines 1]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    list [catch {melt::surrogate::cached_line $inputs counted_fit} message] \
        [expr {$message eq "line-fit cache $path holds other inputs than those of its digest"}]
} -result {1 1}

test cache-no-width {a line model without its width fails} -body {
    melt::surrogate::line_inputs met1 [dict remove [line_model] width] 300 {0 0}
} -returnCodes error -result {the line model has no width}

test cache-real-fit {a fitted line written and read back gives the same network} -body {
    line_folder real
    set receiver [melt::direct::receiver_capacitance]
    set inputs [melt::surrogate::line_inputs met1 [melt::surrogate::layer_model met1] 70 [list $receiver $receiver]]
    set fitted [melt::surrogate::cached_line $inputs]
    set read [melt::surrogate::cached_line $inputs]
    list [expr {$fitted eq $read}] [dict exists $read far] [expr {[llength [dict get $read poles]] > 0}]
} -result {1 1 1}

# the gate wave between recorded slews

# a straight edge from 0 to 1.8 V over 2 s centred on 3 s at each slew s
proc ramp_wave {slew} {
    set times {}
    set volts {}
    foreach share {-1.0 0.0 0.25 0.5 0.75 1.0 2.0} {
        lappend times [expr {3.0 * $slew + 2.0 * $slew * ($share - 0.5)}]
        lappend volts [expr {1.8 * min(1.0, max(0.0, $share))}]
    }
    dict create slew $slew edge rise times $times volts $volts
}

proc ramp_cycle {} {
    dict create name ramps waves [list [ramp_wave 1e-11] [ramp_wave 1e-10] [ramp_wave 1e-9]]
}

test wave-off-grid {between two recorded slews a straight edge keeps its shape, centred and spread as interpolated} -body {
    # at 3.16e-11 s the middle lies at 3 s and the edge spans 2 s, both scaled
    set slew [expr {sqrt(1e-11 * 1e-10)}]
    set middle [expr {(3e-11 + 3e-10) / 2.0}]
    set span [expr {(2e-11 + 2e-10) / 2.0}]
    set volts [melt::surrogate::warped_wave [ramp_cycle] rise $slew [list [expr {$middle - $span / 4}] $middle [expr {$middle + $span / 4}]]]
    lmap value $volts { format %.6g $value }
} -result {0.45 0.9 1.35}

test wave-last-interval {in the last interval the share runs between the two last slews} -body {
    set slew [expr {sqrt(1e-10 * 1e-9)}]
    set middle [expr {(3e-10 + 3e-9) / 2.0}]
    set volts [melt::surrogate::warped_wave [ramp_cycle] rise $slew [list $middle [expr {$middle + 1e-8}]]]
    lmap value $volts { format %.6g $value }
} -result {0.9 1.8}

test wave-outside {a slew past the recorded ones fails} -body {
    melt::surrogate::warped_wave [ramp_cycle] rise 2e-9 {0.0}
} -returnCodes error -result {cycle 'ramps': the slew 2e-09 s lies outside the recorded 1e-11 to 1e-09 s}

test wave-no-edge {an edge that was not recorded fails} -body {
    melt::surrogate::warped_wave [ramp_cycle] fall 1e-10 {0.0}
} -returnCodes error -result {cycle 'ramps' has no fall gate wave}

# the surrogate against the hand formula

test opposite-average {the first segment's average with the neighbour opposite against (Cg + 2 Cc + Cpin) V f on met1_400} -body {
    # the quiet neighbour gives (Cg + Cc + Cpin) V f, about 0.6 of it
    set model [melt::surrogate::layer_model met1]
    set c [dict get $model capacitance]
    set ground [expr {([lindex $c 0 0] + [lindex $c 0 1]) * 400e-6}]
    set coupling [expr {-[lindex $c 0 1] * 400e-6}]
    set pin [melt::direct::receiver_capacitance]
    set hand [expr {($ground + 2.0 * $coupling + $pin) * 1.8 * 100e6 * 1e6}]
    set opposite [lindex [melt::surrogate::point melt_inv_4 met1 400 0.1e-9 100e6 opposite] 0]
    set quiet [lindex [melt::surrogate::point melt_inv_4 met1 400 0.1e-9 100e6 quiet] 0]
    set ratio [expr {[dict get $opposite average_ua] / $hand}]
    list [expr {$ratio > 0.98 && $ratio < 1.05 ? "within" : $ratio}] [expr {[dict get $quiet average_ua] / $hand < 0.7}]
} -result {within 1}

test worst-of-ways {melt_nand2_1 takes its peak from both inputs switching together, about twice a single input's} -body {
    set single 0.0
    set both 0.0
    foreach item [melt::surrogate::point melt_nand2_1 met1 400 0.1e-9 100e6 quiet] {
        if {[dict get $item segment] != 1} {
            continue
        }
        if {[dict get $item vector] eq "A+B rise"} {
            set both [dict get $item peak_ua]
        } else {
            set single [expr {max($single, [dict get $item peak_ua])}]
        }
    }
    set best [melt::em::grid_point melt_nand2_1 met1 400 0.1e-9 100e6 {}]
    list [string match "A+B rise/*" [dict get $best peak case]] [expr {$both / $single > 1.5}]
} -result {1 1}

test missing-driver {a cell without a driver model fails before anything is computed} -body {
    set saved [melt::driver::path melt_inv_2]
    file rename $saved $saved.away
    set melt::surrogate::remembered {}
    set code [catch {melt::surrogate::point melt_inv_2 met1 400 0.1e-9 100e6 quiet} message]
    file rename $saved.away $saved
    list $code $message
} -match glob -result {1 {cell melt_inv_2 has no driver model (*melt_inv_2.dict is missing); run melt drivers melt_inv_2}}

# the em comparison

test ratio-edges {5 % of the direct figure or 2 uA, whichever is larger, just inside and just past} -body {
    list [format %.3f [melt::em::ratio 100.0 104.9]] [format %.3f [melt::em::ratio 100.0 105.1]] \
        [format %.3f [melt::em::ratio 10.0 11.9]] [format %.3f [melt::em::ratio 10.0 12.1]] \
        [format %.3f [melt::em::ratio 100.0 94.9]]
} -result {0.980 1.020 0.950 1.050 1.020}

test worst-order {the worst of unequal ratios is found in either order} -body {
    set small [dict create ratio 0.2 name small]
    set large [dict create ratio 0.7 name large]
    list [dict get [melt::em::worst [list $small $large]] name] [dict get [melt::em::worst [list $large $small]] name]
} -result {large large}

test worst-empty {no comparisons fail} -body {
    melt::em::worst {}
} -returnCodes error -result {no comparisons to take the worst of}

test ratio-garbled {a figure that is no number fails} -body {
    melt::em::ratio 100.0 nan
} -returnCodes error -result {the figure 'nan' is not a number}

# the em bench

# the bench's lines, printed to a string
proc exec_bench {summary pending} {
    set lines {}
    rename ::puts ::real_puts
    proc ::puts {args} { upvar #0 bench_lines lines; lappend lines [lindex $args end] }
    set ::bench_lines {}
    set code [catch {melt::em::bench $summary $pending [lsort -unique [lmap line [lrange [split [string trim [melt::read_text $summary]] \n] 1 end] { lindex [split $line ,] 0 }]]} message]
    rename ::puts {}
    rename ::real_puts ::puts
    if {$code} {
        error $message
    }
    join $::bench_lines " "
}

proc exec_bench_cells {summary pending cells} {
    rename ::puts ::real_puts
    proc ::puts {args} { upvar #0 bench_lines lines; lappend lines [lindex $args end] }
    set ::bench_lines {}
    set code [catch {melt::em::bench $summary $pending $cells} message]
    rename ::puts {}
    rename ::real_puts ::puts
    if {$code} {
        error $message
    }
    join $::bench_lines " "
}

proc summary_file {name rows} {
    set path [file join [temporary em_$name] summary.csv]
    set lines [list [join $melt::em::summary_columns ,]]
    foreach row $rows {
        lassign $row cell figure ratio
        lappend lines "$cell,$figure,$ratio,met1_300,0.07,quiet,,A rise,1,10,10"
    }
    melt::write_text $path [join $lines \n]\n
    return $path
}

proc pending_file {name lines} {
    set path [file join [temporary pending_$name] pending]
    melt::write_text $path [join $lines \n]\n
    return $path
}

proc full_rows {cell peak} {
    list [list $cell peak $peak] [list $cell rms 0.1] [list $cell average 0.05]
}

test bench-worst-order {the worst cell of unequal ratios is found in either order} -body {
    set one [summary_file one [concat [full_rows melt_inv_1 0.3] [full_rows melt_inv_4 0.7]]]
    set two [summary_file two [concat [full_rows melt_inv_4 0.7] [full_rows melt_inv_1 0.3]]]
    set none [pending_file none {{req:other  something}}]
    list [exec_bench $one $none] [exec_bench $two $none]
} -result {{em_peak_error = 0.7000 em_rms_error = 0.1000 em_average_error = 0.0500} {em_peak_error = 0.7000 em_rms_error = 0.1000 em_average_error = 0.0500}}

test bench-left-out {a cell that signoff/pending lists as left out does not count, and one it does not list does} -body {
    set summary [summary_file left [concat [full_rows melt_inv_1 0.3] [full_rows melt_nand2_1 1.02]]]
    set listed [pending_file listed {{em:melt:melt_nand2_1  left out for a test}}]
    set unlisted [pending_file unlisted {{em:melt:melt_inv_8  left out for a test}}]
    list [exec_bench $summary $listed] [exec_bench $summary $unlisted]
} -result {{em_peak_error = 0.3000 em_rms_error = 0.1000 em_average_error = 0.0500} {em_peak_error = 1.0200 em_rms_error = 0.1000 em_average_error = 0.0500}}

test bench-missing-figure {a summary without a figure of a kept cell fails} -body {
    set summary [summary_file missing [list {melt_inv_1 peak 0.3} {melt_inv_1 rms 0.1}]]
    melt::em::bench $summary [pending_file missing {{req:other  something}}] melt_inv_1
} -returnCodes error -result {em summary: melt_inv_1, which signoff/pending does not list, has no average comparison}

test bench-missing-cell {a cell of the library absent from the summary and not listed fails; listed, it does not count} -body {
    set summary [summary_file absent [full_rows melt_inv_1 0.3]]
    set none [pending_file absent {{req:other  something}}]
    set listed [pending_file absent_listed {{em:melt:melt_inv_8  left out for a test}}]
    list [catch {melt::em::bench $summary $none {melt_inv_1 melt_inv_8}} message] $message \
        [exec_bench_cells $summary $listed {melt_inv_1 melt_inv_8}]
} -result {1 {em summary: melt_inv_8, which signoff/pending does not list, has no peak comparison} {em_peak_error = 0.3000 em_rms_error = 0.1000 em_average_error = 0.0500}}

test bench-garbled {a ratio that is no number fails} -body {
    set summary [summary_file garbled [list {melt_inv_1 peak x} {melt_inv_1 rms 0.1} {melt_inv_1 average 0.1}]]
    melt::em::bench $summary [pending_file garbled {{req:other  something}}] melt_inv_1
} -returnCodes error -result {em summary: the ratio 'x' of melt_inv_1 is not a number}

# the written tables

test table-read {a written EM table reads back row by row} -body {
    set rows [melt::em::read_table [file join $cases em_table_small.csv]]
    list [llength $rows] [dict get [lindex $rows 1] peak_ua]
} -result {2 260.491}

test table-garbled {a figure that is no number fails, naming its line} -body {
    melt::em::read_table [file join $cases em_table_garbled.csv]
} -returnCodes error -match glob -result {*em_table_garbled.csv, line 3: peak_ua 'x12' is not a number of uA at least zero}

test table-missing {a missing table fails} -body {
    melt::em::read_table [file join $cases em_table_absent.csv]
} -returnCodes error -match glob -result {EM table *em_table_absent.csv cannot be read}

finish
