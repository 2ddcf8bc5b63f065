namespace eval melt::em {
    # a surrogate figure may miss the direct one by this share, and never
    # by less than the floor
    variable relative 0.05
    variable floor_ua 2.0
    variable figures {peak rms average}

    variable compare_columns {cell net slew_ns toggle_mhz neighbour load_ff vector segment figure direct_ua surrogate_ua ratio}
    variable speed_columns {direct_transients direct_s direct_loading_s surrogate_transients surrogate_s
        line_fits line_fit_s table_transients table_s ratio_loading_included ratio_loading_excluded}

    # surrogate time at the points of the direct runs, from the last compare
    variable compare_time {}
    variable summary_columns {cell figure ratio net slew_ns neighbour load_ff vector segment direct_ua surrogate_ua}
}

proc melt::em::folder {} {
    return [file join $::melt::build em]
}

# the error of one figure as a share of its allowance
proc melt::em::ratio {direct surrogate} {
    variable relative
    variable floor_ua
    foreach value [list $direct $surrogate] {
        if {![melt::finite $value]} {
            error "the figure '$value' is not a number"
        }
    }
    expr {abs($surrogate - $direct) / max($relative * abs($direct), $floor_ua)}
}

# the worst of a list of dicts by their ratio, the first of equals
proc melt::em::worst {items} {
    if {[llength $items] == 0} {
        error "no comparisons to take the worst of"
    }
    set worst [lindex $items 0]
    foreach item [lrange $items 1 end] {
        if {[dict get $item ratio] > [dict get $worst ratio]} {
            set worst $item
        }
    }
    return $worst
}

# the line {layer width spacing net} and length of a net of nets/nets.csv;
# the fit nets have a neighbour of their own width, so only such a net has
# a line model
proc melt::em::net_shape {net} {
    set entry [melt::nets::entry $net]
    if {abs([dict get $entry neighbour_width] - [dict get $entry width]) > 1e-9} {
        error "net $net has a neighbour [dict get $entry neighbour_width] um wide beside its own\
            [dict get $entry width] um, and the line models take both at one width"
    }
    return [list [list [dict get $entry layer] [dict get $entry width] [dict get $entry spacing] $net] \
        [dict get $entry length]]
}

# the surrogate at every point of the direct runs, figure by figure
proc melt::em::compare {{path {}}} {
    variable figures
    variable compare_time
    set compare_time [dict create seconds 0.0 transients 0 fit_seconds 0.0 fits 0]
    set rows [melt::direct::em_read_rows $path]
    set groups {}
    foreach row $rows {
        set key [list [dict get $row cell] [dict get $row net] [dict get $row slew_ns] [dict get $row toggle_mhz] \
            [dict get $row neighbour] [dict get $row load_ff]]
        dict lappend groups $key $row
    }
    set results {}
    dict for {key group} $groups {
        lassign $key cell net slew_ns toggle_mhz neighbour load_ff
        lassign [net_shape $net] line length
        set predicted {}
        set fitted [dict get $melt::surrogate::line_fits seconds]
        set misses [dict get $melt::surrogate::line_fits misses]
        set started [clock microseconds]
        set items [melt::surrogate::point $cell $line $length [expr {$slew_ns * 1e-9}] [expr {$toggle_mhz * 1e6}] \
            $neighbour $load_ff]
        dict set compare_time seconds [expr {[dict get $compare_time seconds] + ([clock microseconds] - $started) * 1e-6}]
        dict incr compare_time transients [llength [lsort -unique [lmap item $items { dict get $item vector }]]]
        dict set compare_time fit_seconds [expr {[dict get $compare_time fit_seconds]
            + [dict get $melt::surrogate::line_fits seconds] - $fitted}]
        dict incr compare_time fits [expr {[dict get $melt::surrogate::line_fits misses] - $misses}]
        foreach item $items {
            dict set predicted [list [dict get $item vector] [dict get $item segment]] $item
        }
        foreach row $group {
            set match [list [dict get $row vector] [dict get $row segment]]
            if {![dict exists $predicted $match]} {
                error "$cell on $net at $slew_ns ns, $neighbour: the surrogate has no segment [dict get $row segment]\
                    of '[dict get $row vector]'"
            }
            foreach figure $figures {
                set direct [dict get $row ${figure}_ua]
                set surrogate [dict get $predicted $match ${figure}_ua]
                lappend results [dict create cell $cell net $net slew_ns $slew_ns toggle_mhz $toggle_mhz \
                    neighbour $neighbour load_ff $load_ff vector [dict get $row vector] segment [dict get $row segment] \
                    figure $figure direct_ua $direct surrogate_ua [format %.6g $surrogate] \
                    ratio [format %.6g [ratio $direct $surrogate]]]
            }
        }
    }
    return $results
}

# the worst comparison of each cell and figure
proc melt::em::summary {results} {
    variable figures
    set grouped {}
    foreach item $results {
        dict lappend grouped [list [dict get $item cell] [dict get $item figure]] $item
    }
    set rows {}
    foreach key [lsort [dict keys $grouped]] {
        lappend rows [worst [dict get $grouped $key]]
    }
    return $rows
}

# cells left out of the tables, by their rows in signoff/pending
proc melt::em::left_out {{path {}}} {
    if {$path eq ""} {
        set path [file join $::melt::root signoff pending]
    }
    set cells {}
    foreach line [split [melt::read_text $path "pending list"] \n] {
        if {[regexp {^em:melt:(\S+)\s} $line -> cell]} {
            lappend cells $cell
        }
    }
    return $cells
}

# the comparison with the direct runs, written and printed, and the worst
# of each cell and figure
proc melt::em::compared {} {
    variable compare_columns
    variable summary_columns
    set results [compare]
    melt::write_csv [file join [folder] compare.csv] $compare_columns $results
    set rows [summary $results]
    melt::write_csv [file join [folder] summary.csv] $summary_columns $rows
    foreach row $rows {
        puts [format "em %s %s: worst %.3f of the allowance (%s on %s at %s ns, %s, segment %s: %.4g uA against %.4g uA)" \
            [dict get $row cell] [dict get $row figure] [dict get $row ratio] [dict get $row vector] \
            [dict get $row net] [dict get $row slew_ns] [dict get $row neighbour] [dict get $row segment] \
            [dict get $row surrogate_ua] [dict get $row direct_ua]]
    }
    return $rows
}

# the comparison with the direct runs, then the table of every cell whose
# figures all lie within their allowance; a cell that misses is left out, and
# the em bench fails until signoff/pending lists it
proc melt::em::run {} {
    variable table_columns
    variable settling_columns
    set missing {}
    set compared {}
    foreach row [compared] {
        dict set compared [dict get $row cell] 1
        if {[dict get $row ratio] > 1.0} {
            dict lappend missing [dict get $row cell] $row
        }
    }

    set listed [left_out]
    set unlisted {}
    set table_time [dict create seconds 0.0 transients 0]
    set bounds {}
    foreach cell [dict keys [melt::cells::config melt]] {
        set path [table_path $cell]
        if {![dict exists $compared $cell]} {
            file delete $path
            puts "em: $cell has no direct points, so it has no table"
            if {$cell ni $listed} {
                lappend unlisted $cell
            }
            continue
        }
        if {[dict exists $missing $cell]} {
            file delete $path
            puts "em: $cell is left out of the tables"
            if {$cell ni $listed} {
                lappend unlisted $cell
            }
            continue
        }
        set started [clock microseconds]
        set table [table $cell]
        set seconds [expr {([clock microseconds] - $started) * 1e-6}]
        melt::write_csv $path $table_columns [dict get $table rows]
        lappend bounds {*}[settling $cell [dict get $table rows]]
        dict set table_time seconds [expr {[dict get $table_time seconds] + $seconds}]
        dict incr table_time transients [dict get $table simulations]
        puts [format "wrote %s (%d rows, %d surrogate transients in %.1f s)" $path [llength [dict get $table rows]] \
            [dict get $table simulations] $seconds]
    }
    write_speed $table_time
    melt::write_csv [settling_path] $settling_columns $bounds
    if {[llength $unlisted] > 0} {
        puts "em: signoff/pending does not list [join $unlisted {, }], so the em rows will fail"
    }
}

# direct and surrogate time per transient of one cycle at the points of the
# direct runs; the surrogate's line fits are counted apart, because each is
# made once a net and kept in build/lines
proc melt::em::write_speed {table_time} {
    variable compare_time
    variable speed_columns
    set direct_seconds 0.0
    set loading 0.0
    set direct_count 0
    foreach row [melt::read_csv [melt::direct::em_time_path] $melt::direct::em_time_columns "direct run times"] {
        foreach column {loaded_s elapsed_s points cycles} {
            if {![melt::finite [dict get $row $column]] || [dict get $row $column] < 0} {
                error "direct run times: $column '[dict get $row $column]' of [dict get $row job] is not a number of at least zero"
            }
        }
        set direct_seconds [expr {$direct_seconds + [dict get $row elapsed_s]}]
        set loading [expr {$loading + [dict get $row loaded_s]}]
        incr direct_count [expr {[dict get $row points] * [dict get $row cycles]}]
    }
    if {$direct_count == 0} {
        error "no direct transients to time"
    }
    if {[dict size $compare_time] == 0 || [dict get $compare_time transients] == 0} {
        error "the surrogate was not timed at the points of the direct runs"
    }
    set surrogate_seconds [expr {[dict get $compare_time seconds] - [dict get $compare_time fit_seconds]}]
    set surrogate_count [dict get $compare_time transients]
    set direct [expr {$direct_seconds / $direct_count}]
    set direct_run [expr {($direct_seconds - $loading) / $direct_count}]
    set surrogate [expr {$surrogate_seconds / $surrogate_count}]
    set row [dict create direct_transients $direct_count direct_s [format %.6g $direct_seconds] \
        direct_loading_s [format %.6g $loading] surrogate_transients $surrogate_count \
        surrogate_s [format %.6g $surrogate_seconds] line_fits [dict get $compare_time fits] \
        line_fit_s [format %.6g [dict get $compare_time fit_seconds]] \
        table_transients [dict get $table_time transients] table_s [format %.6g [dict get $table_time seconds]] \
        ratio_loading_included [format %.4g [expr {$direct / $surrogate}]] \
        ratio_loading_excluded [format %.4g [expr {$direct_run / $surrogate}]]]
    melt::write_csv [file join [folder] speed.csv] $speed_columns [list $row]
    puts [format "em speed: %.3g s a direct transient (%.3g s without the loading) against %.3g s a surrogate one, %.0f (%.0f) times faster" \
        $direct $direct_run $surrogate [expr {$direct / $surrogate}] [expr {$direct_run / $surrogate}]]
}

# the em bench: the worst of each figure over every cell that the tables keep
# and every cell of the library that pending does not list must be in it,
# because a cell with no direct points would otherwise pass unchecked
proc melt::em::bench {{summary {}} {pending {}} {cells {}}} {
    variable summary_columns
    if {$summary eq ""} {
        set summary [file join [folder] summary.csv]
    }
    if {[llength $cells] == 0} {
        set cells [dict keys [melt::cells::config melt]]
    }
    set listed [left_out $pending]
    set worst {}
    set found {}
    foreach row [melt::read_csv $summary $summary_columns "em summary"] {
        if {[dict get $row cell] in $listed} {
            continue
        }
        dict set found [dict get $row cell] [dict get $row figure] 1
        if {![melt::finite [dict get $row ratio]]} {
            error "em summary: the ratio '[dict get $row ratio]' of [dict get $row cell] is not a number"
        }
        set figure [dict get $row figure]
        if {![dict exists $worst $figure] || [dict get $row ratio] > [dict get $worst $figure]} {
            dict set worst $figure [dict get $row ratio]
        }
    }
    foreach cell $cells {
        if {$cell in $listed} {
            continue
        }
        foreach figure {peak rms average} {
            if {![dict exists $found $cell $figure]} {
                error "em summary: $cell, which signoff/pending does not list, has no $figure comparison"
            }
        }
    }
    foreach figure {peak rms average} {
        if {![dict exists $worst $figure]} {
            error "em summary: no cell gives a $figure figure"
        }
        puts [format "em_%s_error = %.4f" $figure [dict get $worst $figure]]
    }
}

namespace eval melt::em {
    # the grids of the tables: slews as the characterisation starts them,
    # the lengths of the fit, and lumped loads from the least up to the
    # cell's top load
    variable toggle 100e6
    variable slew_points 7
    variable load_points 7
    variable least_load 10e-15

    variable table_columns {case layer width_um spacing_um length_um load_ff slew_ns toggle_mhz
        peak_ua peak_case rms_ua rms_case average_ua average_case}
    variable settling_columns {cell layer width_um spacing_um toggle_mhz longest_length_um largest_load_ff}
}

proc melt::em::table_path {cell} {
    return [file join [folder] $cell.csv]
}

proc melt::em::geometric {low high count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$low * ($high / $low) ** (double($k) / ($count - 1))}]
    }
    return $result
}

# the slews of the grid whose full ramp fits in a quarter of the period, and
# those left out as outside the toggle rate
proc melt::em::slews {levels toggle} {
    variable slew_points
    set kept {}
    set outside {}
    set share [expr {min([dict get $levels share_rise], [dict get $levels share_fall])}]
    foreach slew [geometric $melt::cells::slew_low $melt::cells::slew_high $slew_points] {
        if {$slew / $share > 0.25 / $toggle} {
            lappend outside $slew
        } else {
            lappend kept $slew
        }
    }
    return [list $kept $outside]
}

# the fit lengths of a layer, in um, over all its widths
proc melt::em::lengths {layer} {
    set result {}
    dict for {name net} [melt::nets::config] {
        if {[dict get $net layer] eq $layer && [dict get $net use] eq "fit" && $name in [melt::nets::kept]} {
            lappend result [dict get $net length]
        }
    }
    return [lsort -real -unique $result]
}

# the spacings of the fit nets of a layer, in um
proc melt::em::spacings {layer} {
    set result {}
    dict for {name net} [melt::nets::config] {
        if {[dict get $net layer] eq $layer && [dict get $net use] eq "fit" && $name in [melt::nets::kept]} {
            lappend result [format %.6g [dict get $net spacing]]
        }
    }
    return [lsort -real -unique $result]
}

proc melt::em::layers {} {
    set result {}
    dict for {name net} [melt::nets::config] {
        if {[dict get $net layer] ni $result} {
            lappend result [dict get $net layer]
        }
    }
    return $result
}

# the worst of each figure over the segments, cycles and neighbour stimuli
# of one grid point, with the case that gave it
proc melt::em::grid_point {cell line length_um slew toggle load_ff} {
    set best [dict create simulations 0]
    foreach neighbour {quiet opposite} {
        try {
            set items [melt::surrogate::point $cell $line $length_um $slew $toggle $neighbour $load_ff]
        } trap {MELT UNSETTLED} {message} {
            return [dict create unsettled $message simulations [dict get $best simulations]]
        }
        dict incr best simulations [llength [lsort -unique [lmap item $items { dict get $item vector }]]]
        foreach item $items {
            foreach figure {peak rms average} {
                set value [dict get $item ${figure}_ua]
                if {![dict exists $best $figure] || $value > [dict get $best $figure value]} {
                    dict set best $figure [dict create value $value \
                        case "[dict get $item vector]/$neighbour/segment [dict get $item segment]"]
                }
            }
        }
    }
    return $best
}

# the EM table of a cell over both grids of every layer
proc melt::em::table {cell} {
    variable toggle
    variable load_points
    variable least_load
    set levels [melt::cells::levels [melt::flow::header]]
    lassign [slews $levels $toggle] kept outside
    set simulations 0
    set top 0.0
    foreach arc [dict get [melt::flow::load_cell $cell] arcs] {
        if {[dict exists $arc loads]} {
            set top [expr {max($top, [lindex [dict get $arc loads] end])}]
        }
    }
    if {!($top > 0)} {
        error "cell $cell: its characterisation has no load axis"
    }
    set rows {}
    foreach layer [layers] {
        set lengths [lengths $layer]
        set short [lindex $lengths 0]
        foreach spacing [spacings $layer] {
            foreach width [melt::surrogate::fit_widths $layer $spacing] {
                set line [list $layer $width $spacing]
                set capacitance [dict get [melt::surrogate::line_model $line] capacitance]
                set wire [expr {[lindex $capacitance 0 0] * $short * 1e-6}]
                set cases {}
                foreach length $lengths {
                    lappend cases [list distributed $length {}]
                }
                foreach load [geometric $least_load $top $load_points] {
                    if {$load > $wire} {
                        lappend cases [list lumped $short [format %.4g [expr {$load * 1e15}]]]
                    }
                }
                foreach item $cases {
                    lassign $item case length load_ff
                    foreach slew $kept {
                        set best [grid_point $cell $line $length $slew $toggle $load_ff]
                        incr simulations [dict get $best simulations]
                        set row [dict create case $case layer $layer width_um [format %.6g $width] \
                            spacing_um [format %.6g $spacing] length_um $length load_ff $load_ff \
                            slew_ns [format %.6g [expr {$slew * 1e9}]] toggle_mhz [format %.6g [expr {$toggle * 1e-6}]]]
                        if {[dict exists $best unsettled]} {
                            # a point whose far end does not settle within the half
                            # period is outside the toggle rate, and has no figures
                            foreach figure {peak rms average} {
                                dict set row ${figure}_ua ""
                                dict set row ${figure}_case "unsettled"
                            }
                            lappend rows $row
                            continue
                        }
                        foreach figure {peak rms average} {
                            dict set row ${figure}_ua [format %.6g [dict get $best $figure value]]
                            dict set row ${figure}_case [dict get $best $figure case]
                        }
                        lappend rows $row
                    }
                }
            }
        }
    }
    return [dict create rows $rows outside $outside simulations $simulations]
}

# a written EM table, every figure a number unless its point did not settle
proc melt::em::read_table {path} {
    variable table_columns
    set rows [melt::read_csv $path $table_columns "EM table"]
    set line 1
    foreach row $rows {
        incr line
        if {[dict get $row case] ni {distributed lumped}} {
            error "$path, line $line: case '[dict get $row case]' is neither distributed nor lumped"
        }
        foreach column {width_um spacing_um length_um slew_ns toggle_mhz} {
            if {![melt::finite [dict get $row $column]] || [dict get $row $column] <= 0} {
                error "$path, line $line: $column '[dict get $row $column]' is not a positive number"
            }
        }
        foreach figure {peak rms average} {
            set value [dict get $row ${figure}_ua]
            if {[dict get $row ${figure}_case] eq "unsettled" && $value eq ""} {
                continue
            }
            if {![melt::finite $value] || $value < 0} {
                error "$path, line $line: ${figure}_ua '$value' is not a number of uA at least zero"
            }
        }
    }
    return $rows
}

# the longest length and the largest lumped load of each layer and width at
# which every slew of the table settles, and every shorter length or smaller
# load too; empty where not even the least one settles
proc melt::em::settling {cell rows} {
    set groups {}
    foreach row $rows {
        set key [list [dict get $row layer] [dict get $row width_um] [dict get $row spacing_um] [dict get $row toggle_mhz]]
        set size [expr {[dict get $row case] eq "lumped" ? [dict get $row load_ff] : [dict get $row length_um]}]
        set settled [expr {[dict get $row peak_case] ne "unsettled"}]
        if {![dict exists $groups $key [dict get $row case] $size]} {
            dict set groups $key [dict get $row case] $size 1
        }
        if {!$settled} {
            dict set groups $key [dict get $row case] $size 0
        }
    }
    set result {}
    dict for {key cases} $groups {
        lassign $key layer width spacing toggle
        set bounds {distributed "" lumped ""}
        dict for {case sizes} $cases {
            foreach size [lsort -real [dict keys $sizes]] {
                if {![dict get $sizes $size]} {
                    break
                }
                dict set bounds $case $size
            }
        }
        lappend result [dict create cell $cell layer $layer width_um $width spacing_um $spacing toggle_mhz $toggle \
            longest_length_um [dict get $bounds distributed] largest_load_ff [dict get $bounds lumped]]
    }
    return $result
}

proc melt::em::settling_path {} {
    return [file join [folder] settling.csv]
}
