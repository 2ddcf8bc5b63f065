source [file join [file dirname [file normalize [info script]]] setup.tcl]

# a file of the cases folder with one line changed
proc altered {name from to} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "case $name holds no '$from'"
    }
    set path [file join [temporary altered] $name]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc near {value reference bound} {
    expr {abs($value - $reference) <= $bound * abs($reference)}
}

set tech_case [file join $cases width_extract.tech]

# capacitances of the technology file

test capacitance-styles {each variant gives its own coefficients, in SI units} -body {
    set one [melt::nets::substrate_capacitance $tech_case "ngspice()" metal1]
    set other [melt::nets::substrate_capacitance $tech_case "ngspice(hrlc)" metal2]
    list [format "%.4g %.4g %.4g %.4g" [dict get $one area] [dict get $one perimeter] [dict get $one sidewall] [dict get $one offset]] \
        [format "%.4g %.4g %.4g %.4g" [dict get $other area] [dict get $other perimeter] [dict get $other sidewall] [dict get $other offset]]
} -result {{2.578e-05 4.057e-11 4.4e-17 2.5e-07} {1.5e-05 3e-11 4e-17 0}}

test capacitance-missing-perimeter {a plane without its perimeter line fails} -body {
    melt::nets::substrate_capacitance [altered width_extract.tech " defaultperimeter   allm1 metal1 40.57\n" ""] "ngspice()" metal1
} -returnCodes error -match glob -result {*gives 0 defaultperimeter lines for metal1, not one}

test capacitance-missing-area {a plane without its area line fails} -body {
    melt::nets::substrate_capacitance [altered width_extract.tech " defaultareacap     allm2 metal2 17.5\n" ""] "ngspice()" metal2
} -returnCodes error -match glob -result {*gives 0 defaultareacap lines for metal2, not one}

test capacitance-garbled {an area capacitance that is no number fails} -body {
    melt::nets::substrate_capacitance [altered width_extract.tech "allm1 metal1 25.78\n" "allm1 metal1 25.7x\n"] "ngspice()" metal1
} -returnCodes error -match glob -result {*holds '25.7x', which is not a number of zero or more}

test capacitance-short {an area line without its value fails} -body {
    melt::nets::substrate_capacitance [altered width_extract.tech "allm1 metal1 25.78\n" "allm1 metal1\n"] "ngspice()" metal1
} -returnCodes error -match glob -result {*'defaultareacap allm1 metal1' is not defaultareacap TYPES PLANE and a value}

test capacitance-twice {two perimeter lines for one plane fail} -body {
    melt::nets::substrate_capacitance [altered width_extract.tech " defaultperimeter   allm1 metal1 40.57\n" \
        " defaultperimeter   allm1 metal1 40.57\n defaultperimeter   allm1 metal1 41\n"] "ngspice()" metal1
} -returnCodes error -match glob -result {*gives 2 defaultperimeter lines for metal1, not one}

test capacitance-units {a style without units microns fails} -body {
    melt::nets::substrate_capacitance [altered width_extract.tech " units microns\n" "\n"] "ngspice()" metal1
} -returnCodes error -match glob -result {*does not give its capacitances in microns*}

test capacitance-no-file {a missing technology file fails} -body {
    melt::nets::substrate_capacitance [file join $cases no_such.tech] "ngspice()" metal1
} -returnCodes error -match glob -result {*no_such.tech*}

test capacitance-sheet-kept {the sheet resistance is read as before from the shared style reader} -body {
    list [melt::nets::sheet_resistance $tech_case "ngspice()" metal1] [melt::nets::sheet_resistance $tech_case "ngspice(hrlc)" metal2] \
        [melt::nets::sheet_resistance $tech_case "other()" metal1]
} -result {0.125 0.145 0.999}

# hand figures of a wire

test hand-line {sheet over width, area term, area and both fringes, and sidewall over spacing and offset} -body {
    set hand [melt::nets::hand_line $tech_case "ngspice()" met1 0.56 0.14]
    format "%.6g %.6g %.6g %.6g" [expr {[dict get $hand resistance] * 1e-6}] [expr {[dict get $hand ground_low] * 1e12}] \
        [expr {[dict get $hand ground_high] * 1e12}] [expr {[dict get $hand coupling] * 1e12}]
} -result {0.223214 14.4368 95.5768 112.821}

test hand-line-garbled {a wire of no width fails} -body {
    melt::nets::hand_line $tech_case "ngspice()" met1 0 0.14
} -returnCodes error -match glob -result {*is not drawn}

test hand-line-layer {a layer that the nets do not use fails} -body {
    melt::nets::hand_line $tech_case "ngspice()" met9 0.14 0.14
} -returnCodes error -match glob -result {layer 'met9' is not one of *}

# victim figures from the Maxwell matrix

test victim-maxwell {ground is C11 + C12 and coupling -C12, with C12 negative} -body {
    set figures [melt::fit::victim_figures case [dict create resistance {{2e5 0} {0 2e5}} \
        capacitance {{1.7e-10 -1.1e-10} {-1.1e-10 1.7e-10}}]]
    format "%.6g %.6g %.6g" [dict get $figures resistance] [dict get $figures ground] [dict get $figures coupling]
} -result {200000 6e-11 1.1e-10}

test victim-positive-mutual {a capacitance matrix whose mutual term is positive is refused} -body {
    melt::fit::victim_figures case [dict create resistance {{2e5 0} {0 2e5}} \
        capacitance {{6e-11 1.1e-10} {1.1e-10 6e-11}}]
} -returnCodes error -match glob -result {*no line of a victim over ground beside a neighbour}

test victim-garbled {a fitted figure that is no number fails} -body {
    melt::fit::victim_figures case [dict create resistance {{2e5 0} {0 2e5}} \
        capacitance {{nan -1.1e-10} {-1.1e-10 1.7e-10}}]
} -returnCodes error -match glob -result {*is not a number}

test victim-missing {a fit without its capacitance fails} -body {
    melt::fit::victim_figures case [dict create resistance {{2e5 0} {0 2e5}}]
} -returnCodes error -match glob -result {*capacitance is not a matrix of victim and neighbour}

# the report's rows

proc width_row {ground} {
    dict create layer met1 width 0.56 spacing 0.14 net met1_w056_1600 style ngspice() \
        resistance 223213.0 ground $ground coupling 1.128e-10 \
        hand [dict create resistance 223214.0 ground_low 1.44e-11 ground_high 9.56e-11 coupling 1.128e-10 \
            sheet 0.125 capacitance [dict create area 2.578e-5 perimeter 4.057e-11 sidewall 4.4e-17 offset 2.5e-7]]
}

test report-inside {a ground C just inside either hand figure is said to lie between them} -body {
    list [lsearch -inline [melt::report::width_lines [list [width_row 9.5599e-11]]] Every*] \
        [lsearch -inline [melt::report::width_lines [list [width_row 1.4401e-11]]] Every*]
} -result {{Every ground C lies between its two hand figures.} {Every ground C lies between its two hand figures.}}

test report-outside {a ground C just past either hand figure is named} -body {
    list [lsearch -inline [melt::report::width_lines [list [width_row 9.5601e-11]]] {The ground C*}] \
        [lsearch -inline [melt::report::width_lines [list [width_row 1.4399e-11]]] {The ground C*}]
} -result {{The ground C of met1_w056_1600 lies outside its hand figures.} {The ground C of met1_w056_1600 lies outside its hand figures.}}

test report-missing {a row without its hand figures fails} -body {
    set row [width_row 5e-11]
    dict unset row hand
    melt::report::width_lines [list $row]
} -returnCodes error -match glob -result {*hand*}

# the built fit at 0.56 um against the kit's technology file

test built-hand-wide {met1_w056_1600: R within 0.1 % of sheet over width, ground C between area and area with both fringes} -body {
    # the worst segment of the 1600 um nets deviates 0.016 % from sheet over
    # width and the fitted R a further 0.001 %; 0.1 % still catches a width
    # off by one grid step of 0.005 um (0.9 % at 0.56 um)
    set name met1_w056_1600
    set style [dict get [melt::nets::read_ext [file join [melt::nets::folder $name] $name.ext]] style]
    set hand [melt::nets::hand_line [melt::nets::tech_path] $style met1 0.56 0.14]
    set model [melt::fit::width_model $name]
    set ground [dict get $model ground]
    list [near [dict get $model resistance] [dict get $hand resistance] 0.001] \
        [expr {$ground > [dict get $hand ground_low] && $ground < [dict get $hand ground_high]}] \
        [near [dict get $model coupling] [dict get $hand coupling] 0.001]
} -result {1 1 1}

test built-width-models {one model a layer and fit width, from the longest kept fit net, R falling and ground C rising with width} -body {
    set models [melt::fit::width_models]
    set found {}
    foreach layer {met1 met2} {
        set rows [lsearch -all -inline -index 1 [lmap model $models { list [dict get $model width] [dict get $model layer] $model }] $layer]
        set resistances [lmap row $rows { dict get [lindex $row 2] resistance }]
        set grounds [lmap row $rows { dict get [lindex $row 2] ground }]
        lappend found $layer [lmap row $rows { dict get [lindex $row 2] net }] \
            [expr {$resistances eq [lsort -real -decreasing $resistances]}] [expr {$grounds eq [lsort -real -increasing $grounds]}]
    }
    set found
} -result {met1 {met1_3200 met1_w028_1600 met1_w056_1600} 1 1 met2 {met2_3200 met2_w028_1600 met2_w056_1600} 1 1}

finish
