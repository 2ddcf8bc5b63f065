source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc variant {name edit} {
    set channel [open [file join $::cases header.lib]]
    set text [read $channel]
    close $channel
    set path [file join [temporary header] $name.lib]
    set channel [open $path w]
    puts -nonewline $channel [uplevel 1 [list apply [list text $edit] $text]]
    close $channel
    return $path
}

test header-reads-attributes {each threshold keeps its own edge} -body {
    set h [melt::liberty::read_header [file join $cases header.lib]]
    list [dict get $h input_threshold_pct_rise] [dict get $h input_threshold_pct_fall] \
         [dict get $h output_threshold_pct_rise] [dict get $h output_threshold_pct_fall] \
         [dict get $h slew_lower_threshold_pct_rise] [dict get $h slew_upper_threshold_pct_fall] \
         [dict get $h default_max_transition] [dict get $h time_scale] [dict get $h capacitance_scale]
} -result {55.0 45.0 60.0 40.0 30.0 90.0 1.2 1e-9 1e-12}

test header-levels {levels in volts, ramp share with the derate} -body {
    set levels [melt::cells::levels [melt::liberty::read_header [file join $cases header.lib]]]
    list [format %.3f [dict get $levels in_rise]] [format %.3f [dict get $levels out_fall]] \
         [format %.3f [dict get $levels low_rise]] [format %.3f [dict get $levels high_fall]] \
         [format %.3f [dict get $levels share_rise]] [format %.3f [dict get $levels share_fall]] \
         [format %.3g [dict get $levels max_transition]]
} -result {0.935 0.680 0.510 1.530 0.800 1.600 1.2e-09}

test header-conditions {the operating conditions group is read} -body {
    set h [melt::liberty::read_header [file join $cases header.lib]]
    dict get $h operating_conditions case_25C_1v70 voltage
} -result 1.7

test header-missing {a missing attribute fails and names it} -body {
    melt::liberty::read_header [variant missing {regsub {\n\s*slew_derate_from_library[^\n]*} $text ""}]
} -returnCodes error -match glob -result {kit header *: attribute slew_derate_from_library is missing}

test header-garbled {a garbled threshold fails} -body {
    melt::liberty::read_header [variant garbled {string map {"input_threshold_pct_rise : 55.0" "input_threshold_pct_rise : 5x5"} $text}]
} -returnCodes error -match glob -result {kit header *: input_threshold_pct_rise is not a number ('5x5')}

test header-percentage {a threshold past 100 % fails} -body {
    melt::liberty::read_header [variant high {string map {"output_threshold_pct_rise : 60.0" "output_threshold_pct_rise : 100.5"} $text}]
} -returnCodes error -match glob -result {*output_threshold_pct_rise is not a percentage*}

test header-unit {an unknown time unit fails} -body {
    melt::liberty::read_header [variant unit {string map {{"1ns"} {"1 fortnight"}} $text}]
} -returnCodes error -match glob -result {*time_unit: unit '1 fortnight' is not one of*}

test header-voltage-map {a missing supply fails} -body {
    melt::liberty::read_header [variant supply {regsub {\n\s*voltage_map\("VPB"[^\n]*} $text ""}]
} -returnCodes error -match glob -result {*voltage_map for VPB is missing*}

test header-conditions-differ {conditions that differ from nominal fail} -body {
    melt::liberty::read_header [variant conditions {string map {"        voltage : 1.7;" "        voltage : 1.6;"} $text}]
} -returnCodes error -match glob -result {*differ from the nominal voltage and temperature}

test header-nokit {a kit that does not exist fails} -body {
    melt::liberty::kit_header_path nokit
} -returnCodes error -match glob -result {kit nokit is not installed under *}

test header-kit {the kit header of sky130A reads} -body {
    set h [melt::liberty::read_header [melt::liberty::kit_header_path sky130A]]
    list [dict get $h delay_model] [dict get $h nom_voltage] [dict get $h slew_lower_threshold_pct_rise]
} -result {table_lookup 1.8000000000 20.000000000}

test header-written-matches-kit {the header of the library just built matches the kit's} -body {
    set kit [melt::liberty::read_header [melt::liberty::kit_header_path sky130A]]
    set written [melt::liberty::read_header [file join $::melt::build lib melt_tt_025C_1v80.lib]]
    set differ {}
    foreach name [concat $melt::liberty::numbers $melt::liberty::words] {
        if {[dict get $kit $name] != [dict get $written $name]} {
            lappend differ $name
        }
    }
    foreach name {time_scale voltage_scale capacitance_scale} {
        if {[dict get $kit $name] != [dict get $written $name]} {
            lappend differ $name
        }
    }
    set conditions [dict get $kit default_operating_conditions]
    if {[dict get $kit operating_conditions $conditions] ne [dict get $written operating_conditions $conditions]} {
        lappend differ operating_conditions
    }
    foreach supply $melt::liberty::supplies {
        if {[dict get $kit voltage_map $supply] != [dict get $written voltage_map $supply]} {
            lappend differ voltage_map_$supply
        }
    }
    set differ
} -result {}

finish
