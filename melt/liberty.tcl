namespace eval melt::liberty {
    variable numbers {
        default_max_transition nom_process nom_temperature nom_voltage
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    variable words {
        delay_model time_unit voltage_unit current_unit pulling_resistance_unit
        leakage_power_unit default_operating_conditions
    }
    variable supplies {VGND VNB VPB VPWR}
}

proc melt::liberty::kit_header_path {kit} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {![file isdirectory [file join $env(PDK_ROOT) $kit]]} {
        error "kit $kit is not installed under $env(PDK_ROOT)"
    }
    set path [file join $env(PDK_ROOT) $kit libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    if {![file readable $path]} {
        error "kit $kit: Liberty header source $path cannot be read"
    }
    return $path
}

proc melt::liberty::unquote {text} {
    return [string trim [string trim $text] \"]
}

# library attributes before the first cell group; groups other than
# the operating conditions are passed over
proc melt::liberty::read_header {path} {
    set channel [open $path]
    set header {}
    set depth 0
    set group {}
    set voltages {}
    set conditions {}
    while {[gets $channel line] >= 0} {
        set line [string trim [regsub {/\*.*?\*/} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^cell\s*\(} $line]} {
            break
        }
        if {[regexp {^(\w+)\s*\(([^)]*)\)\s*\{$} $line -> kind name]} {
            incr depth
            if {$depth == 2} {
                set group [list $kind [unquote $name]]
            }
            continue
        }
        if {[regexp {^\}} $line]} {
            incr depth -1
            if {$depth == 1} {
                set group {}
            }
            continue
        }
        if {$depth == 2 && [lindex $group 0] eq "operating_conditions"
                && [regexp {^(\w+)\s*:\s*(.*?)\s*;$} $line -> name value]} {
            dict set conditions [lindex $group 1] $name [unquote $value]
            continue
        }
        if {$depth != 1} {
            continue
        }
        if {[regexp {^(\w+)\s*:\s*(.*?)\s*;$} $line -> name value]} {
            dict set header $name [unquote $value]
        } elseif {[regexp {^voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([^)]*)\)\s*;$} $line -> supply value]} {
            dict set voltages $supply [string trim $value]
        } elseif {[regexp {^capacitive_load_unit\s*\(([^)]*)\)\s*;$} $line -> value]} {
            dict set header capacitive_load_unit [split [string map {\" ""} $value] ,]
        }
    }
    close $channel
    dict set header voltage_map $voltages
    dict set header operating_conditions $conditions
    return [check_header $header $path]
}

proc melt::liberty::scale {text units where} {
    if {![regexp {^\s*([0-9.eE+-]+)?\s*([a-zA-Z]+)\s*$} $text -> number unit]
            || ($number ne "" && ![string is double -strict $number])} {
        error "$where: unit '$text' cannot be read"
    }
    if {$number eq ""} {
        set number 1
    }
    set key [string tolower $unit]
    if {![dict exists $units $key]} {
        error "$where: unit '$text' is not one of [join [dict keys $units] {, }]"
    }
    return [expr {$number * [dict get $units $key]}]
}

proc melt::liberty::check_header {header path} {
    variable numbers
    variable words
    variable supplies
    foreach name [concat $numbers $words capacitive_load_unit] {
        if {![dict exists $header $name]} {
            error "kit header $path: attribute $name is missing"
        }
    }
    foreach name $numbers {
        set value [dict get $header $name]
        if {![string is double -strict $value]} {
            error "kit header $path: $name is not a number ('$value')"
        }
        if {[string match *_pct_* $name] && ($value <= 0 || $value >= 100)} {
            error "kit header $path: $name is not a percentage between 0 and 100 ('$value')"
        }
    }
    if {[dict get $header delay_model] ne "table_lookup"} {
        error "kit header $path: delay_model is '[dict get $header delay_model]', not table_lookup"
    }
    foreach edge {rise fall} {
        if {[dict get $header slew_lower_threshold_pct_$edge] >= [dict get $header slew_upper_threshold_pct_$edge]} {
            error "kit header $path: slew thresholds for $edge are not in order"
        }
    }
    if {[dict get $header slew_derate_from_library] <= 0} {
        error "kit header $path: slew_derate_from_library must be positive"
    }

    set time [scale [dict get $header time_unit] {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12} "kit header $path: time_unit"]
    set volt [scale [dict get $header voltage_unit] {v 1 mv 1e-3} "kit header $path: voltage_unit"]
    set load [dict get $header capacitive_load_unit]
    if {[llength $load] != 2 || ![string is double -strict [string trim [lindex $load 0]]]} {
        error "kit header $path: capacitive_load_unit '[join $load ,]' cannot be read"
    }
    set cap [expr {[string trim [lindex $load 0]] * [scale [lindex $load 1] {f 1 pf 1e-12 ff 1e-15} "kit header $path: capacitive_load_unit"]}]
    dict set header time_scale $time
    dict set header voltage_scale $volt
    dict set header capacitance_scale $cap

    set name [dict get $header default_operating_conditions]
    if {![dict exists $header operating_conditions $name]} {
        error "kit header $path: operating_conditions $name is missing"
    }
    foreach key {voltage process temperature} {
        if {![dict exists $header operating_conditions $name $key]
                || ![string is double -strict [dict get $header operating_conditions $name $key]]} {
            error "kit header $path: operating_conditions $name has no numeric $key"
        }
    }
    if {abs([dict get $header operating_conditions $name voltage] - [dict get $header nom_voltage]) > 1e-9
            || abs([dict get $header operating_conditions $name temperature] - [dict get $header nom_temperature]) > 1e-9} {
        error "kit header $path: operating_conditions $name differ from the nominal voltage and temperature"
    }
    foreach supply $supplies {
        if {![dict exists $header voltage_map $supply]
                || ![string is double -strict [dict get $header voltage_map $supply]]} {
            error "kit header $path: voltage_map for $supply is missing or not a number"
        }
    }
    return $header
}

proc melt::liberty::format_list {values} {
    set words {}
    foreach v $values {
        lappend words [format %.6g $v]
    }
    return "\"[join $words {, }]\""
}

proc melt::liberty::template_name {rows columns} {
    return "melt_delay_${rows}x${columns}"
}

proc melt::liberty::table {indent name template slews loads values} {
    set pad [string repeat " " $indent]
    set lines {}
    lappend lines "$pad$name (\"$template\") \{"
    lappend lines "$pad    index_1([format_list $slews]);"
    lappend lines "$pad    index_2([format_list $loads]);"
    set rows {}
    foreach row $values {
        lappend rows "$pad        [format_list $row]"
    }
    lappend lines "$pad    values( \\\n[join $rows ", \\\n"]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

proc melt::liberty::header_lines {header name} {
    set conditions [dict get $header default_operating_conditions]
    set lines {}
    lappend lines "library (\"$name\") \{"
    lappend lines "    technology (\"cmos\");"
    lappend lines "    delay_model : \"table_lookup\";"
    foreach unit {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        lappend lines "    $unit : \"[dict get $header $unit]\";"
    }
    set load [dict get $header capacitive_load_unit]
    lappend lines "    capacitive_load_unit ([string trim [lindex $load 0]], \"[string trim [lindex $load 1]]\");"
    foreach attribute {nom_process nom_temperature nom_voltage default_max_transition
            input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
            slew_derate_from_library} {
        lappend lines "    $attribute : [dict get $header $attribute];"
    }
    lappend lines "    default_operating_conditions : \"$conditions\";"
    lappend lines "    operating_conditions (\"$conditions\") \{"
    dict for {key value} [dict get $header operating_conditions $conditions] {
        if {[string is double -strict $value]} {
            lappend lines "        $key : $value;"
        } else {
            lappend lines "        $key : \"$value\";"
        }
    }
    lappend lines "    \}"
    variable supplies
    foreach supply $supplies {
        lappend lines "    voltage_map (\"$supply\", [dict get $header voltage_map $supply]);"
    }
    return $lines
}

proc melt::liberty::pg_pins {} {
    set lines {}
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend lines "        pg_pin (\"$pin\") \{"
        lappend lines "            pg_type : \"$type\";"
        if {$type in {pwell nwell}} {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "            voltage_name : \"$pin\";"
        lappend lines "        \}"
    }
    return [join $lines \n]
}

# cells: a list of characterised cell dicts, in order
proc melt::liberty::text {header name cells comment} {
    set lines [list "/* $comment */"]
    lappend lines {*}[header_lines $header $name]

    set sizes {}
    foreach cell $cells {
        foreach arc [dict get $cell arcs] {
            lappend sizes [list [llength [dict get $arc slews]] [llength [dict get $arc loads]]]
        }
    }
    foreach size [lsort -unique $sizes] {
        lassign $size rows columns
        lappend lines "    lu_table_template (\"[template_name $rows $columns]\") \{"
        lappend lines "        variable_1 : \"input_net_transition\";"
        lappend lines "        variable_2 : \"total_output_net_capacitance\";"
        set first {}
        set second {}
        for {set i 1} {$i <= $rows} {incr i} { lappend first $i }
        for {set i 1} {$i <= $columns} {incr i} { lappend second $i }
        lappend lines "        index_1(\"[join $first {, }]\");"
        lappend lines "        index_2(\"[join $second {, }]\");"
        lappend lines "    \}"
    }

    foreach cell $cells {
        lappend lines [cell_text $cell]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc melt::liberty::cell_text {cell} {
    set lines {}
    lappend lines "    cell (\"[dict get $cell name]\") \{"
    lappend lines "        area : [format %.6g [dict get $cell area]];"
    lappend lines [pg_pins]
    foreach pin [dict get $cell inputs] {
        set rise [dict get $cell capacitance $pin rise]
        set fall [dict get $cell capacitance $pin fall]
        lappend lines "        pin (\"$pin\") \{"
        lappend lines "            direction : \"input\";"
        lappend lines "            capacitance : [format %.6g [expr {($rise + $fall) / 2.0}]];"
        lappend lines "            rise_capacitance : [format %.6g $rise];"
        lappend lines "            fall_capacitance : [format %.6g $fall];"
        lappend lines "            related_ground_pin : \"VGND\";"
        lappend lines "            related_power_pin : \"VPWR\";"
        lappend lines "        \}"
    }
    set output [dict get $cell output]
    lappend lines "        pin (\"$output\") \{"
    lappend lines "            direction : \"output\";"
    lappend lines "            function : \"[dict get $cell function]\";"
    if {[dict get $cell three_state] ne ""} {
        set rise [dict get $cell output_capacitance rise]
        set fall [dict get $cell output_capacitance fall]
        lappend lines "            three_state : \"[dict get $cell three_state]\";"
        lappend lines "            capacitance : [format %.6g [expr {($rise + $fall) / 2.0}]];"
        lappend lines "            rise_capacitance : [format %.6g $rise];"
        lappend lines "            fall_capacitance : [format %.6g $fall];"
    }
    lappend lines "            max_capacitance : [format %.6g [dict get $cell max_capacitance]];"
    lappend lines "            related_ground_pin : \"VGND\";"
    lappend lines "            related_power_pin : \"VPWR\";"
    foreach arc [dict get $cell arcs] {
        set slews [dict get $arc slews]
        set loads [dict get $arc loads]
        set template [template_name [llength $slews] [llength $loads]]
        lappend lines "            timing () \{"
        lappend lines "                related_pin : \"[dict get $arc pin]\";"
        lappend lines "                timing_sense : \"[dict get $arc sense]\";"
        lappend lines "                timing_type : \"[dict get $arc type]\";"
        foreach table {cell_fall cell_rise fall_transition rise_transition} {
            if {[dict exists $arc $table]} {
                lappend lines [table 16 $table $template $slews $loads [dict get $arc $table]]
            }
        }

        # a released output moves only as the rest of its net drives it, so
        # the disable arc gives it no slew of its own
        if {[dict get $arc type] eq "three_state_disable"} {
            foreach table {fall_transition rise_transition} {
                lappend lines "                $table (\"scalar\") \{" "                    values(\"0\");" "                \}"
            }
        }
        lappend lines "            \}"
    }
    lappend lines "        \}"
    lappend lines "    \}"
    return [join $lines \n]
}

# a temporary file renamed at the end, so an interrupted run leaves no half library
proc melt::liberty::write {path text} {
    melt::write_text $path $text
}
