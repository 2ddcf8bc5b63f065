namespace eval melt::report {}

proc melt::report::error_text {worst} {
    if {![dict exists $worst table]} {
        return "none"
    }
    set simulated [dict get $worst simulated]
    set interpolated [dict get $worst interpolated]
    set difference [expr {abs($interpolated - $simulated)}]
    return [format "%.2f %% (%.2f ps) in %s at %.4g ns, %.4g fF" \
        [expr {100.0 * $difference / abs($simulated)}] [expr {$difference * 1e12}] \
        [dict get $worst table] [expr {[dict get $worst slew] * 1e9}] [expr {[dict get $worst load] * 1e15}]]
}

proc melt::report::miss {arc} {
    set type [expr {[dict get $arc type] ne "combinational" ? " ([dict get $arc type])" : ""}]
    return "arc from [dict get $arc pin]$type: worst between-point error [error_text [dict get $arc worst]]"
}

proc melt::report::commit {} {
    if {[catch {exec git -C $::melt::root rev-parse --short HEAD} hash]} {
        return "no commit"
    }
    if {![catch {exec git -C $::melt::root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

proc melt::report::arc_label {cell arc} {
    set type [dict get $arc type]
    set label "[dict get $arc pin] to [dict get $cell output]"
    if {$type ne "combinational"} {
        append label " ($type)"
    }
    return $label
}

proc melt::report::arc_rows {cells} {
    set lines {}
    lappend lines "| cell | arc | slews x loads | top load (fF) | worst error (share of bound) | worst error | worst error at centres | ngspice sessions | points |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach cell $cells {
        foreach arc [dict get $cell arcs] {
            lappend lines [format "| %s | %s | %d x %d | %.4g | %.2f | %s | %s | %d | %d |" \
                [dict get $cell name] [arc_label $cell $arc] \
                [llength [dict get $arc slews]] [llength [dict get $arc loads]] \
                [expr {[dict get $arc top] * 1e15}] [dict get $arc worst ratio] \
                [error_text [dict get $arc worst]] [error_text [dict get $arc centre]] \
                [dict get $arc sessions] [dict get $arc simulated]]
        }
    }
    return $lines
}

proc melt::report::write_cells {path cells missing reference} {
    set own {}
    set kit {}
    foreach cell $cells {
        if {[dict exists $cell library] && [dict get $cell library] eq "kit"} {
            lappend kit $cell
        } else {
            lappend own $cell
        }
    }
    set lines {}
    lappend lines "# Cell characterisation"
    lappend lines ""
    lappend lines "Made by `melt report` at commit [commit], after `melt char`, `melt lib`, `melt kit` and the sign-off run of signoff/kit.toml (all run by `make check`)."
    lappend lines "Each table starts from 7 x 7 points. Every interval of an axis where bilinear interpolation misses its simulated geometric midpoint by more than 2.5 % or 1 ps gains that midpoint, the worst first, up to 16 points an axis."
    lappend lines "The worst error is the largest share of that bound left after refinement, over the tables of the arc and the midpoints of every interval of either axis at the points of the other."
    lappend lines "The centres of the grid cells, off the grid in both axes, are simulated as well and their worst error is given apart. They do not steer the refinement."
    lappend lines ""
    lappend lines "## MELT cells"
    lappend lines ""
    lappend lines {*}[arc_rows $own]
    lappend lines ""
    lappend lines "Each edge of three_state_enable starts from the disabled steady state: the operating point with the enable pin released, the data at the level that the output goes to and the output held at the rail that it leaves, let go before the edge."
    lappend lines ""
    lappend lines "The three_state_disable delay runs from the enable pin's threshold until the drain current of the device that joins the driving stack to its supply falls below 10 % of its driving current, into 1 kohm to the opposite rail. Its transitions are scalar zeros, because a released output moves only as the rest of its net drives it, and its load axis is the least top load of the cell's other arcs."
    lappend lines ""

    set released {}
    foreach cell [concat $own $kit] {
        if {[dict exists $cell output_capacitance]} {
            lappend released [format "| %s | %s | %.4g | %.4g | %.4g |" [dict get $cell name] [dict get $cell output] \
                [expr {[dict get $cell output_capacitance rise] * 1e15}] \
                [expr {[dict get $cell output_capacitance fall] * 1e15}] \
                [expr {[dict get $cell output_capacitance slew] * 1e9}]]
        }
    }
    if {[llength $released] > 0} {
        lappend lines "## Released outputs"
        lappend lines ""
        lappend lines "The capacitance of a three-state output is its charge over swing with the driver off, under a straight ramp of the given slew."
        lappend lines ""
        lappend lines "| cell | pin | rise capacitance (fF) | fall capacitance (fF) | slew (ns) |"
        lappend lines "| --- | --- | --- | --- | --- |"
        lappend lines {*}$released
        lappend lines ""
    }

    lappend lines "## Ways of switching the output"
    lappend lines ""
    lappend lines "Current figures of a cell are taken as the worst over these ways. Inputs that switch together switch at the same time and slew, and an enabled output starts at the other rail."
    lappend lines ""
    lappend lines "| cell | ways | with inputs switching together |"
    lappend lines "| --- | --- | --- |"
    foreach cell $own {
        set together {}
        foreach way [dict get $cell ways] {
            if {[llength [dict get $way switching]] > 2} {
                lappend together [melt::cells::way_text $way]
            }
        }
        if {[llength $together] == 0} {
            set together {none}
        }
        lappend lines [format "| %s | %d | %s |" [dict get $cell name] [llength [dict get $cell ways]] [join $together {; }]]
    }
    lappend lines ""

    lappend lines "## Validation library"
    lappend lines ""
    lappend lines "The kit's own sky130_fd_sc_hd netlists of six kinds of cell, characterised by the same code into melt_kit_tt_025C_1v80, which is never shipped. The sign-off compares its delay and slew tables with the kit's shipped tables and holds the median error of all entries to at most 25 %, because these netlists carry no parasitics."
    lappend lines ""
    lappend lines {*}[arc_rows $kit]
    lappend lines ""
    lappend lines {*}[reference_lines $reference]
    lappend lines ""
    if {[dict size $missing] == 0} {
        lappend lines "Every table met the bound, so every cell is in its library."
    } else {
        lappend lines "Left out of the libraries:"
        lappend lines ""
        dict for {key reason} $missing {
            lappend lines "- $key: $reason"
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# the sign-off's comparison of the validation library with the kit's
# tables, one entry a line: relative error of each delay and slew
proc melt::report::read_reference {path} {
    if {![file readable $path]} {
        error "kit comparison $path cannot be read; run signoff on signoff/kit.toml first"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set columns {cell arc timing_type table index own_ps kit_ps}
    if {[split [lindex $lines 0] ,] ne $columns} {
        error "$path: the first line is not '[join $columns ,]'"
    }
    set entries {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path: garbled line '$line'"
        }
        set entry {}
        foreach column $columns field $fields {
            dict set entry $column $field
        }
        foreach column {own_ps kit_ps} {
            if {![string is double -strict [dict get $entry $column]]} {
                error "$path: $column is not a number in '$line'"
            }
        }
        if {[dict get $entry kit_ps] == 0} {
            error "$path: a kit entry of zero has no relative error in '$line'"
        }
        set kind [expr {[string match cell_* [dict get $entry table]] ? "delay" : "slew"}]
        if {$kind eq "slew" && ![string match *_transition [dict get $entry table]]} {
            error "$path: table [dict get $entry table] is neither a delay nor a slew"
        }
        dict set entry kind $kind
        dict set entry error [expr {abs(double([dict get $entry own_ps]) - [dict get $entry kit_ps]) / abs(double([dict get $entry kit_ps]))}]
        lappend entries $entry
    }
    if {[llength $entries] == 0} {
        error "$path: no entries"
    }
    return $entries
}

proc melt::report::median {values} {
    if {[llength $values] == 0} {
        error "no values for a median"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set half [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $half]
    }
    return [expr {([lindex $sorted $half-1] + [lindex $sorted $half]) / 2.0}]
}

# the first of the largest, so that equal errors keep the order of the file
proc melt::report::worst_entry {entries {measure relative}} {
    set worst {}
    set largest 0.0
    foreach entry $entries {
        if {$measure eq "relative"} {
            set value [dict get $entry error]
        } else {
            set value [expr {abs([dict get $entry own_ps] - [dict get $entry kit_ps])}]
        }
        if {$worst eq "" || $value > $largest} {
            set worst $entry
            set largest $value
        }
    }
    return $worst
}

proc melt::report::entry_text {entry} {
    return [format "%s of %s (%s) at index %s, %.2f ps against the kit's %.2f ps" \
        [dict get $entry table] [dict get $entry cell] [dict get $entry arc] [dict get $entry index] \
        [dict get $entry own_ps] [dict get $entry kit_ps]]
}

# counts of errors in bins of a given width, the last bin open above
proc melt::report::histogram {values width bins} {
    if {$width <= 0 || $bins < 1} {
        error "a histogram needs a positive width and one bin or more"
    }
    set counts [lrepeat $bins 0]
    foreach value $values {
        if {![string is double -strict $value] || $value < 0} {
            error "histogram value is not a non-negative number: $value"
        }
        set bin [expr {min(int(floor($value / $width)), $bins - 1)}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

proc melt::report::histogram_lines {counts width unit} {
    set most [tcl::mathfunc::max {*}$counts]
    set lines {}
    set index 0
    foreach count $counts {
        set low [expr {$index * $width}]
        if {$index == [llength $counts] - 1} {
            set label [format "%3g %s and over " $low $unit]
        } else {
            set label [format "%3g to %3g %s" $low [expr {$low + $width}] $unit]
        }
        set bar [string repeat # [expr {$most > 0 ? int(round(50.0 * $count / $most)) : 0}]]
        lappend lines [format "%-16s %5d %s" $label $count $bar]
        incr index
    }
    return $lines
}

proc melt::report::reference_lines {entries} {
    set lines {}
    set all {}
    set by_kind {delay {} slew {}}
    foreach entry $entries {
        lappend all [dict get $entry error]
        dict lappend by_kind [dict get $entry kind] [dict get $entry error]
    }
    set worst [worst_entry $entries relative]
    lappend lines "| entries | median error | delays | median error | slews | median error |"
    lappend lines "| --- | --- | --- | --- | --- | --- |"
    set row [format "| %d | %.2f %% |" [llength $all] [expr {100.0 * [median $all]}]]
    foreach kind {delay slew} {
        set values [dict get $by_kind $kind]
        if {[llength $values] == 0} {
            error "the kit comparison holds no $kind"
        }
        append row [format " %d | %.2f %% |" [llength $values] [expr {100.0 * [median $values]}]]
    }
    lappend lines $row
    lappend lines ""
    set furthest [worst_entry $entries absolute]
    lappend lines [format "The largest relative error is %.1f %%, in %s. The largest difference is %.1f ps, in %s." \
        [expr {100.0 * [dict get $worst error]}] [entry_text $worst] \
        [expr {abs([dict get $furthest own_ps] - [dict get $furthest kit_ps])}] [entry_text $furthest]]
    lappend lines "The entries and the kit's values are read from models/reference.tt.csv of the sign-off run, and each error is the difference over the kit's value."
    lappend lines ""
    lappend lines "Errors of every delay and slew entry:"
    lappend lines ""
    lappend lines "```"
    set percents [lmap value $all { expr {100.0 * $value} }]
    lappend lines {*}[histogram_lines [histogram $percents 2.5 12] 2.5 %]
    lappend lines "```"
    return $lines
}

# the nets, their resistance check and the direct reference
proc melt::report::write_nets {path nets summary rows hand widths} {
    set lines {}
    lappend lines "# Nets and the direct reference"
    lappend lines ""
    lappend lines "Made by `melt report` at commit [commit], after `melt nets` and `melt direct` (both run by `make check`)."
    lappend lines "Each net is a victim wire with a parallel neighbour, drawn and extracted in Magic. Resistances come from extresist, capacitances from extract, spread over the taps by the length each tap stands for. Capacitances are those of the victim, to ground and to the neighbour."
    lappend lines ""
    lappend lines "| net | layer | length (um) | width (um) | spacing (um) | use | segments | R (ohm) | ground C (fF) | coupling C (fF) | worst resistance deviation (%) | in segment | kept |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    set checks {}
    foreach row $summary {
        set net [dict get $nets [dict get $row net]]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %d | %.2f | %.2f | %.2f | %.3f | %s | %s |" \
            [dict get $row net] [dict get $net layer] [dict get $net length] [dict get $net width] \
            [dict get $net spacing] [dict get $net use] \
            [dict get $row segments] [dict get $row resistance_ohm] [dict get $row ground_ff] \
            [dict get $row coupling_ff] [dict get $row deviation_pct] [dict get $row worst_segment] \
            [dict get $row kept]]
        lappend checks [dict create name [dict get $row net] relative [expr {[dict get $row deviation_pct] / 100.0}]]
    }
    set worst [melt::nets::worst $checks]
    lappend lines ""
    lappend lines [format "The worst deviation of a segment resistance from sheet resistance times length over width is %.3f %%, on %s, against the bound of 2 %%. It comes from the last tap, which sits one grid step inside the end of the wire." \
        [expr {[dict get $worst relative] * 100}] [dict get $worst name]]
    lappend lines ""
    lappend lines {*}[width_lines $widths]

    lappend lines "## Direct reference"
    lappend lines ""
    lappend lines "The cell drives the victim's near end, a melt_inv_1 holds the neighbour's near end low, and both far ends are loaded by the pin capacitance of melt_inv_1. The input is one cycle, the first edge at 0.1 ns and the reverse edge half a period later, in every way of switching the output (an enable is released again). The figures of each victim segment are ngspice's own meas over the period. The table gives the first segment, the worst over the ways of switching."
    lappend lines ""
    lappend lines "| cell | net | slew (ns) | toggle rate (MHz) | ways | peak (uA) | peak way | RMS (uA) | RMS way | average (uA) | average way |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    set groups {}
    foreach row $rows {
        if {[dict get $row segment] == 1} {
            dict lappend groups [list [dict get $row cell] [dict get $row net] [dict get $row slew_ns] \
                [dict get $row toggle_mhz]] $row
        }
    }
    dict for {key group} $groups {
        set cells {}
        foreach figure {peak_ua rms_ua average_ua} {
            set row [melt::direct::worst_row $group $figure]
            lappend cells [format %.2f [dict get $row $figure]] [dict get $row vector]
        }
        lappend lines [format "| %s | %s | %s | %s | %d | %s | %s | %s | %s | %s | %s |" {*}$key [llength $group] {*}$cells]
    }
    lappend lines ""
    lappend lines "### Hand check"
    lappend lines ""
    dict with hand {}
    lappend lines [format "%s on %s at %s ns and %s MHz: the average current of the first segment is %.3f uA. The estimate C V f is %.2f fF x %.2f V x %s MHz = %.3f uA, where C is every victim capacitance past the near end, to ground and to the neighbour, and the receiver's pin capacitance (%.3f fF). The ratio is %.4f. It lies above 1 because the input edges push charge through the gate-drain capacitance of the cell into the net and back, which adds to the charge in each direction." \
        $cell $net $slew_ns $toggle_mhz $simulated [expr {$capacitance * 1e15}] $vdd $toggle_mhz $estimate \
        [expr {$receiver * 1e15}] [expr {$simulated / $estimate}]]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# per-unit-length figures of each fit width beside the technology file's
proc melt::report::width_lines {widths} {
    set lines {}
    lappend lines "## Per-unit-length figures by width"
    lappend lines ""
    lappend lines "Each row comes from the vector fit of the longest fit net of its layer and width, in the way the surrogate takes its line: R from the series block at s = 0, and the Maxwell matrix C from the slope of the shunt block there. Ground C of the victim is C11 + C12 and coupling C is -C12, as C12 is negative. Beside them stand hand figures from the kit's Magic technology file, read in the extraction style of the net. R is the sheet resistance (its resist line) over the width. Ground C must lie between the area term, the area capacitance (defaultareacap) times the width, and the area term plus the perimeter capacitance (defaultperimeter) of both edges. It lies well under the upper figure because the neighbour shields much of the fringe on its side (fringeshieldhalo). The sidewall term is the coefficient of defaultsidewall over the spacing plus its offset."
    lappend lines ""
    lappend lines "| layer | width (um) | spacing (um) | fit net | R (ohm/um) | sheet / width (ohm/um) | ground C (aF/um) | area term (aF/um) | area and both fringes (aF/um) | coupling C (aF/um) | sidewall term (aF/um) |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    set outside {}
    set coefficients {}
    foreach row $widths {
        set hand [dict get $row hand]
        lappend lines [format "| %s | %s | %s | %s | %.5f | %.5f | %.3f | %.3f | %.3f | %.3f | %.3f |" \
            [dict get $row layer] [dict get $row width] [dict get $row spacing] [dict get $row net] \
            [expr {[dict get $row resistance] * 1e-6}] [expr {[dict get $hand resistance] * 1e-6}] \
            [expr {[dict get $row ground] * 1e12}] [expr {[dict get $hand ground_low] * 1e12}] \
            [expr {[dict get $hand ground_high] * 1e12}] [expr {[dict get $row coupling] * 1e12}] \
            [expr {[dict get $hand coupling] * 1e12}]]
        if {!([dict get $row ground] > [dict get $hand ground_low] && [dict get $row ground] < [dict get $hand ground_high])} {
            lappend outside [dict get $row net]
        }
        set capacitance [dict get $hand capacitance]
        dict set coefficients "[dict get $row layer] in the style [dict get $row style]" [format \
            "a sheet resistance of %.4g ohm per square, an area capacitance of %.4g aF/um2, a perimeter capacitance of %.4g aF/um and a sidewall capacitance of %.4g / (spacing + %.3g um) aF/um" \
            [dict get $hand sheet] [expr {[dict get $capacitance area] * 1e6}] [expr {[dict get $capacitance perimeter] * 1e12}] \
            [expr {[dict get $capacitance sidewall] * 1e18}] [expr {[dict get $capacitance offset] * 1e6}]]
    }
    lappend lines ""
    set read [lmap {layer text} $coefficients { format "For %s, the technology file gives %s." $layer $text }]
    lappend lines [join $read " "]
    if {[llength $outside] == 0} {
        lappend lines "Every ground C lies between its two hand figures."
    } else {
        lappend lines "The ground C of [join $outside {, }] lies outside its hand figures."
    }
    lappend lines ""
    return $lines
}

# the tabulated data, the delay and the per-unit-length model
proc melt::report::write_fit {path layers peer} {
    set lines {}
    lappend lines "# Tabulated data and the delay"
    lappend lines ""
    lappend lines "Made by `melt report` at commit [commit], from the Touchstone files of `melt sweep` (run by `make check`). Each net is swept from 1 MHz to 200 GHz at 40 points a decade, the modal-decomposition peer from 4 MHz to 1 GHz in steps of 4 MHz."
    lappend lines ""
    lappend lines "## Time of flight"
    lappend lines ""
    lappend lines [format "The continued eigenvalue phases of the peer's chain matrix give a time of flight of %.4f ns, against 15.58 ns for the line of \"A Configuration-Oriented SPICE Model for Multiconductor Transmission Lines with Homogeneous Dielectrics\" (section V)." \
        [expr {[dict get $peer tau] * 1e9}]]
    lappend lines ""
    lappend lines "## Per-unit-length model"
    lappend lines ""
    lappend lines "U(s) / d at the lowest frequency gives the per-unit-length resistance and capacitance of each net (U = -d \[\[0, R\], \[sC, 0\]\]). The hand figures are sheet resistance over width (0.125 ohm per square over the net's width) and the extracted capacitance of the victim over its length."
    lappend lines ""
    lappend lines "| net | R (ohm/um) | sheet / width (ohm/um) | ground C (aF/um) | extracted (aF/um) | coupling C (aF/um) | extracted (aF/um) | trusted to (GHz) | sections short to (GHz) | delay | SPEF sections |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    dict for {layer results} $layers {
        foreach result $results {
            set name [dict get $result name]
            set model [melt::fit::per_unit_length $result]
            set totals [melt::nets::totals [melt::nets::read_netlist [melt::nets::netlist_path $name]]]
            set length [dict get $result length]
            set analysis [dict get $result analysis]
            set cut [dict get $analysis cut]
            set spef [melt::reduce::read_spef [melt::reduce::spef_path $name]]
            lappend lines [format "| %s | %.4f | %.4f | %.2f | %.2f | %.2f | %.2f | %s | %.3g | %s | %d |" $name \
                [expr {[dict get $model resistance] * 1e-6}] [expr {0.125 / [dict get $result width]}] \
                [expr {[dict get $model ground] * 1e12}] [expr {[dict get $totals ground] / $length * 1e12}] \
                [expr {[dict get $model coupling] * 1e12}] [expr {[dict get $totals coupling] / $length * 1e12}] \
                [expr {$cut eq "" ? "200 (whole sweep)" : [format %.3g [expr {[lindex [dict get $analysis frequencies] end] * 1e-9}]]}] \
                [expr {[dict get $result top] * 1e-9}] \
                [expr {[dict get $analysis tau] == 0 ? "none" : [format "%.4g ns" [expr {[dict get $analysis tau] * 1e9}]]}] \
                [llength [dict get $spef victim resistors]]]
        }
    }
    lappend lines ""
    lappend lines "The reduced net of each SPEF (build/nets/NET/NET_reduced.spef, by `melt reduce`) is a pi ladder of positive elements from the per-unit-length figures of the net's vector fit (below), with the least section count whose far-end Elmore delay and second moment agree with those of the line within 1 %, the victim driven at its near end, the neighbour's near end grounded and each far end loaded by the pin capacitance of melt_inv_1."
    lappend lines ""
    lappend lines "A net is trusted up to the last frequency where the eigenvalues of its chain matrix span less than 1e10, because past that the smallest are lost in the rounding of Y. Its sections stand for the line up to the frequency where |gamma| times the section length reaches 0.25, with gamma the largest eigenvalue of U / d. Lengths are compared below the lower of the two limits of each pair."
    lappend lines ""
    lappend lines "Only nets of equal width, spacing and neighbour width are compared. A width with one net has no other length to agree with and no figure."
    lappend lines ""
    lappend lines "| layer | width (um) | spacing (um) | worst disagreement of U / d | between | at (GHz) |"
    lappend lines "| --- | --- | --- | --- | --- | --- |"
    dict for {layer results} $layers {
        dict for {tag group} [melt::fit::width_groups $layer $results] {
            set nets [dict get $group nets]
            if {[llength $nets] < 2} {
                lappend lines [format "| %s | %s | %s | none, one net | %s | |" $layer [dict get $group width] \
                    [dict get $group spacing] [dict get [lindex $nets 0] name]]
                continue
            }
            set worst [melt::fit::length_agreement $nets]
            lappend lines [format "| %s | %s | %s | %.3f %% | %s | %.3g |" $layer [dict get $group width] [dict get $group spacing] \
                [expr {[dict get $worst share] * 100}] [join [dict get $worst pair] " and "] [expr {[dict get $worst frequency] * 1e-9}]]
        }
    }
    lappend lines ""
    lappend lines "## Vector fit, passivity and playback"
    lappend lines ""
    lappend lines "U_F(s) = U(s) - s U_D is fitted in the form of equation 20 of \"Delay extraction-based passive macromodeling techniques for transmission line type interconnects characterized by tabulated multiport data\": the series block and the shunt block apart, each with its own common poles, a constant and a proportional term, and the diagonal blocks zero. Each block takes the lowest order of 0 to 12 poles whose worst error is under 0.5 % of that block's largest entry of U (U in the units of its own line impedance), and is then made positive real (section 4 of the same paper). The fit runs up to the frequency where |gamma| times the extraction's section length reaches 0.2, where the lumped sections depart from the line by about 0.4 %. Above it the shunt block of the extracted ladder turns to a real part of the sign that no passive line has; the column 'trusted band' gives the error of the same fit over the whole trusted band."
    lappend lines ""
    lappend lines "Each macromodel is m cascaded \[1/1\] Pade sections (equation 21 of that paper), written by `melt macro` as build/nets/NET/NET_macro.spice. m is the least count whose cascade passes the passivity check (the least eigenvalue of the Hermitian part of Y over the largest singular value of Y not below -1e-9, from a tenth of the lowest to ten times the highest trusted frequency at ten times the data's density) and whose playbacks are all within the bound. In each playback one cell at one input slew drives the macromodel and the full extracted net in turn, the neighbour held low by melt_inv_1 and both far ends loaded by melt_inv_1, and the far-end delay and slew of both edges must agree within max(5 %, 2 ps). The playbacks are melt_inv_4 at 100 ps and at 10 ps, and melt_inv_8, the strongest driver, at each slew of the characterisation's starting grid (10 ps to 1.5 ns). The playback column gives the worst figure of all of them as a share of that allowance, and the next column its edge, figure and playback. Every written subcircuit's Y, from an ngspice AC sweep, is compared with the model's at 1 MHz to 10 GHz."
    lappend lines ""
    lappend lines "| net | fitted to (GHz) | poles (series, shunt) | worst error (% of U) | trusted band (%) | m | passivity margin | playback | worst figure | full net (ps) | macromodel (ps) | AC check | SPEF sections |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    set summary {}
    if {[catch {melt::macro::read_summary} rows]} {
        lappend lines "| all | $rows | | | | | | | | | | | |"
        set rows {}
    }
    foreach row $rows {
        dict set summary [dict get $row net] $row
    }
    dict for {layer results} $layers {
        foreach result $results {
            set name [dict get $result name]
            set analysis [dict get $result analysis]
            if {![dict exists $summary $name]} {
                lappend lines "| $name | no row in the summary of melt macro | | | | | | | | | | | |"
                continue
            }
            set row [dict get $summary $name]
            set whole ""
            if {![catch {melt::fit::fit_remainder $analysis $name [dict get $result fit_top]} model]} {
                set worst 0.0
                foreach frequency [dict get $analysis frequencies] matrix [dict get $analysis U] {
                    set value [melt::fit::rational_at $model $frequency]
                    foreach which {12 21} {
                        set share [expr {[melt::fit::difference [melt::fit::block $value $which] [melt::fit::block $matrix $which]] \
                            / [melt::fit::largest [melt::fit::block $matrix $which]]}]
                        set worst [expr {max($worst, $share)}]
                    }
                }
                set whole [format %.3g [expr {$worst * 100}]]
            }
            set spef [melt::reduce::read_spef [melt::reduce::spef_path $name]]
            if {[dict get $row status] ne "ok"} {
                lappend lines [format "| %s | %.3g | %s | %s | %s | %s | %s | left out: %s | | | | | %d |" $name \
                    [expr {[dict get $result fit_top] * 1e-9}] \
                    [dict get $row series_poles],[dict get $row shunt_poles] [dict get $row fit_error_pct] $whole \
                    [dict get $row sections] [dict get $row margin] [dict get $row status] \
                    [llength [dict get $spef victim resistors]]]
                continue
            }
            lappend lines [format "| %s | %.3g | %d, %d | %.3g | %s | %d | %.2g | %.3f | %s %s, %s | %.2f | %.2f | %.2g | %d |" $name \
                [expr {[dict get $result fit_top] * 1e-9}] [dict get $row series_poles] [dict get $row shunt_poles] \
                [dict get $row fit_error_pct] $whole [dict get $row sections] [dict get $row margin] \
                [dict get $row playback_ratio] [dict get $row playback_edge] [dict get $row playback_figure] \
                [dict get $row playback_case] \
                [expr {[dict get $row full_s] * 1e12}] [expr {[dict get $row model_s] * 1e12}] \
                [dict get $row realisation_share] [llength [dict get $spef victim resistors]]]
        }
    }
    lappend lines ""
    lappend lines "## Lossless macromodel"
    lappend lines ""
    if {[catch {melt::macro::read_peer_summary} peer_row] || [catch {melt::macro::read_conventional_summary} conventional]} {
        lappend lines "The summaries of `melt macro` for the lossless peer cannot be read: [expr {[info exists conventional] ? $conventional : $peer_row}]"
    } else {
        lappend lines [format "The same fit of the peer gives %s poles in the series block and %s in the shunt block, and a worst error of %s %% of U: its remainder is rounding noise once s U_D is taken out, and the terms under 1e-9 of each block are dropped. With m = %s the macromodel (build/lossless/modal_peer_macro.spice) holds %d T elements, and their delays add up to a time of flight of %.4f ns. Driven by the peer deck's source into its 50 ohm terminations, its node voltages differ from the peer's by at most %.2g of the source step, at v(%s) at %.4g ns, against a bound of 5e-4 (review row R4). The passivity margin is %s, and %s for the blocks." \
            [dict get $peer_row series_poles] [dict get $peer_row shunt_poles] [dict get $peer_row fit_error_pct] \
            [dict get $peer_row sections] [expr {4 * [dict get $peer_row sections]}] [expr {[dict get $peer_row time_of_flight_s] * 1e9}] \
            [dict get $peer_row difference_share] [dict get $peer_row node] [expr {[dict get $peer_row time_s] * 1e9}] \
            [dict get $peer_row margin] [dict get $peer_row block_margin]]
        lappend lines ""
        set coarse $melt::lossless::orders
        lappend lines [format "For the comparison of Tables 1 and 2 of \"Delay extraction-based passive macromodeling techniques for transmission line type interconnects characterized by tabulated multiport data\", the peer's Y is fitted directly, with no delay taken out, at %s and %s poles in turn until one order is within %s %% of the largest entry of Y. The orders between the last of these that missed and the one that passed are then fitted one pole at a time upward, so the fit played back has the least order within the bound. Each fit takes at most %d relocations. Both transients run 200 ns at a fixed 0.05 ns step on the KLU solver, and the CPU time is ngspice's own total analysis time of one run, which varies by some tens of percent from run to run at these sizes." \
            [join [lrange $coarse 0 end-1] {, }] [lindex $coarse end] [expr {$melt::lossless::fit_bound * 100}] $melt::lossless::relocations]
        lappend lines ""
        lappend lines "| model | poles | worst fit error (%) | converged | CPU time (s) | worst node difference (share of source) |"
        lappend lines "| --- | --- | --- | --- | --- | --- |"
        lappend lines [format "| modal-decomposition peer deck | | | | %s | 0 |" [dict get $peer_row peer_cpu_s]]
        lappend lines [format "| delay-extracted macromodel, m = %s | %d | %s | yes (order 0) | %s | %s |" \
            [dict get $peer_row sections] [expr {[dict get $peer_row series_poles] + [dict get $peer_row shunt_poles]}] \
            [dict get $peer_row fit_error_pct] [dict get $peer_row model_cpu_s] [dict get $peer_row difference_share]]
        lappend lines [format "| conventional fit of Y | %s | %s | %s | %s | %s |" \
            [dict get $conventional order] [dict get $conventional error_pct] \
            [expr {[dict get $conventional converged] ? "yes" : "no, after [dict get $conventional iterations] relocations"}] \
            [dict get $conventional cpu_s] [dict get $conventional difference_share]]
        lappend lines ""
        set tried [lmap item [dict get $conventional tried] {
            lassign [split $item :] order error converged iterations
            format "%s poles %s %%" $order $error
        }]
        set paragraph "The [llength $tried] fits of the conventional search, in the order run, reached: [join $tried {, }]."
        if {![dict get $conventional within]} {
            append paragraph [format " No order tried is within %s %%, so the table gives the fit of least error." \
                [expr {$melt::lossless::fit_bound * 100}]]
        }
        lappend lines "$paragraph The line has 31 resonances below 1 GHz, so fewer than about 63 poles cannot follow it. The conventional fit is not made passive, and it is played back only over the 200 ns of the peer deck."
        lappend lines ""
    }
    lappend lines "## Lossy line"
    lappend lines ""
    set lossy [melt::lossy::read_summary]
    lappend lines "The lossy line of tests/cases/lossy_line.txt, two conductors with modes 8 % apart, goes through the same steps from its Touchstone data (build/lossy/lossy_line.y4p, the sweep of its reference ladder), and its macromodel is played back against the ladder (`melt lossy`)."
    lappend lines ""
    lappend lines "| figure | value |"
    lappend lines "| --- | --- |"
    lappend lines [format "| modal delays from the data (ns) | %s |" \
        [join [lmap value [dict get $lossy delays_s] { format %.5f [expr {$value * 1e9}] }] ", "]]
    lappend lines [format "| modal delays by hand (ns) | %s |" \
        [join [lmap value [dict get $lossy hand_delays_s] { format %.5f [expr {$value * 1e9}] }] ", "]]
    lappend lines [format "| delay errors (%%) | %s |" [join [dict get $lossy delay_errors_pct] ", "]]
    lappend lines [format "| fit | %s and %s poles, %s %% of U |" [dict get $lossy series_poles] [dict get $lossy shunt_poles] \
        [dict get $lossy fit_error_pct]]
    lappend lines [format "| least m | %s |" [dict get $lossy sections]]
    lappend lines [format "| passivity margin | %s (blocks %s) |" [dict get $lossy margin] [dict get $lossy block_margin]]
    lappend lines [format "| playback | %s of the allowance (%s %s) |" [dict get $lossy playback_ratio] \
        [dict get $lossy playback_edge] [dict get $lossy playback_figure]]
    lappend lines [format "| worst node difference | %.3g of the source step at v(%s), %.4g ns |" [dict get $lossy difference_share] \
        [dict get $lossy node] [expr {[dict get $lossy time_s] * 1e9}]]
    lappend lines [format "| AC check of the written subcircuit | %s of the largest entry |" [dict get $lossy realisation_share]]
    lappend lines [format "| CPU of the transient (s) | %s for the macromodel against %s for the ladder |" \
        [dict get $lossy model_cpu_s] [dict get $lossy reference_cpu_s]]
    lappend lines [format "| m tried | %s |" [dict get $lossy tried]]
    lappend lines ""
    lappend lines "## Branch integers"
    lappend lines ""
    foreach result [dict get $layers met1] {
        if {[dict get $result name] eq "met1_3200"} {
            set analysis [dict get $result analysis]
            set clusters [lindex [dict get $analysis clusters] end]
            lappend lines [format "At the top of the trusted band of met1_3200 (%.3g GHz) the branch integers of its four eigenvalues are %s, in %d clusters (%s)." \
                [expr {[lindex [dict get $analysis frequencies] end] * 1e-9}] \
                [join [lindex [dict get $analysis integers] end] ", "] [llength $clusters] \
                [join [lmap cluster $clusters {join $cluster +}] ", "]]
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# the surrogate against the direct runs, and its speed
# the driver model of each cell: its kind, its ngspice and fitting time, and
# each stage table of a model with internal nodes
proc melt::report::driver_lines {} {
    set lines [list "## Driver models" ""]
    lappend lines "Times are the elapsed ngspice time of each session of the cell, as its log gives it, and the time of the fitting in Tcl, from the run of `melt drivers` that wrote build/drivers/."
    lappend lines ""
    lappend lines "| cell | model | ngspice sessions (s) | fitting (s) | fit residual |"
    lappend lines "| --- | --- | --- | --- | --- |"
    set stages {}
    set charging {}
    foreach cell [dict keys [melt::cells::config melt]] {
        set model [melt::driver::load_model $cell]
        set seconds [dict get $model seconds]
        set sessions [join [lmap {role value} $seconds { expr {$role eq "fitting" ? [continue] : "$role $value"} }] ", "]
        if {[dict exists $model stages]} {
            set kind "internal nodes ([join [lrange [dict get $model nodes] 1 end] {, }])"
            set residual [join [lmap {node value} [dict get $model fit residuals] { format "%s %.3g" $node $value }] ", "]
            foreach stage [dict get $model stages] {
                lappend stages [format "| %s | %s | %s | %d | %.1f |" $cell [join [dict get $stage devices] {, }] \
                    [join [lmap axis [dict get $stage axes] grid [dict get $stage grids] { format "%s (%d)" $axis [llength $grid] }] {, }] \
                    [dict get $stage points] [dict get $stage seconds]]
            }
            foreach stage [dict get $model capacitance_stages] {
                lappend charging [format "| %s | %s | %s | %d | %d | %.1f |" $cell [join [dict get $stage devices] {, }] \
                    [join [lmap axis [dict get $stage axes] grid [dict get $stage grids] { format "%s (%d)" $axis [llength $grid] }] {, }] \
                    [llength [dict get $stage tables]] [dict get $stage points] [dict get $stage seconds]]
            }
        } else {
            set kind "one gate, capacitance tables"
            set residual [format "%.3g" [tcl::mathfunc::max {*}[lmap cycle [dict get $model cycles] { dict get $cycle fit_residual }]]]
        }
        lappend lines [format "| %s | %s | %s | %s | %s |" $cell $kind $sessions [dict get $seconds fitting] $residual]
    }
    lappend lines "" "The residual is each model's error in the two transients at 2 fF and 100 fF that check it: for a one-gate model the worst over its cycles of the output current's error over the load current, for a model with internal nodes each node's balance error over its conduction current, which at a stack node is the small difference of two device currents." ""
    lappend lines "| cell | stage | axes (points) | table points | sweep (s) |" "| --- | --- | --- | --- | --- |" {*}$stages ""
    lappend lines "| cell | stage | capacitance axes (points) | tables | points | sweep (s) |" "| --- | --- | --- | --- | --- | --- |" {*}$charging ""
    return $lines
}

proc melt::report::write_em {path} {
    set folder [melt::em::folder]
    set compare [melt::read_csv [file join $folder compare.csv] $melt::em::compare_columns "em comparison"]
    set summary [melt::read_csv [file join $folder summary.csv] $melt::em::summary_columns "em summary"]
    set speed [lindex [melt::read_csv [file join $folder speed.csv] $melt::em::speed_columns "em speed"] 0]
    set left [melt::em::left_out]

    set lines {}
    lappend lines "# Segment currents: surrogate against direct transistor runs"
    lappend lines ""
    lappend lines "Made by `melt report` at commit [commit], from build/em/ as `melt drivers`, `melt em direct` and `melt em` left it (run by `make check`)."
    lappend lines ""
    lappend lines "Each cell drives its net through a driver model built from a few transistor runs. The inverters take the DC output current over gate and output voltage and, on the same grid, two capacitance tables from one AC analysis at each grid point: the current out of the output for each volt a second of the gate (c_gate) and of the output (c_node). melt_buf_1, melt_nand2_1 and melt_ebufn_1 carry their internal nodes as states: the cell is cut into stages of devices joined through internal nodes, each stage's currents into its nodes are tabulated over its pins and nodes by nested DC sweeps, and its capacitance tables, of each node through each axis, by one AC analysis at each point of a coarser grid. Two transients at 2 fF and 100 fF check every model. The net is the line of its layer and width: at each fit width the per-unit-length R and C of the longest fit net of that width, and between fit widths the conductance and capacitances per um interpolated linearly in width, with each far end loaded by melt_inv_1's pin, as the near-end admittance of victim and neighbour and the current of every victim segment, fitted with common poles from 1 MHz to 1 THz within 0.1 %. The neighbour is held low by melt_inv_1's model or switches the other way at the same slew. meltcore integrates both drivers into the near ends by BDF2 on 2000 time points a half cycle, which hold every corner of the input ramps and take backward Euler on the step after each, and takes peak, RMS and average over one cycle at 100 MHz."
    lappend lines ""
    lappend lines "The direct runs (config/em_points.csv) use lengths and slews that the fit never sees: 70, 300 and 1200 um and 0.07 and 0.35 ns against fit lengths of 25 to 3200 um and table slews of 10 ps to 1.5 ns, and the lumped case on the 25 um nets at 20, 50 and 150 fF. Beside them stand entries of the tables where the driver's first picoseconds set the peak: every cell on met1_25 and with 10 fF lumped there, at 10 ps with the neighbour quiet and opposite, and melt_inv_8 on met1_25 at 23 ps. The line models never read met1_25, whose own extraction carries these runs. Their figures come from ngspice's own `meas`. The error of each figure is |surrogate - direct| over max(5 % of direct, 2 uA); the em rows of signoff/melt.toml bound the worst over every kept cell at 1. The same points were used while the surrogate was built: the driver table's range past the rails, the BDF2 rule, the capacitance tables, the stage model of melt_buf_1 and the time points at the ramp corners each came from a miss here, so these points check the surrogate but are not untouched by its design."
    lappend lines ""
    lappend lines "## Worst error of each cell"
    lappend lines ""
    lappend lines "| cell | figure | worst | case | surrogate (uA) | direct (uA) | tables |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- |"
    foreach row $summary {
        set case "[dict get $row vector] on [dict get $row net] at [dict get $row slew_ns] ns, [dict get $row neighbour]"
        if {[dict get $row load_ff] ne ""} {
            append case ", [dict get $row load_ff] fF lumped"
        }
        append case ", segment [dict get $row segment]"
        lappend lines [format "| %s | %s | %.3f | %s | %.4g | %.4g | %s |" [dict get $row cell] [dict get $row figure] \
            [dict get $row ratio] $case [dict get $row surrogate_ua] [dict get $row direct_ua] \
            [expr {[dict get $row cell] in $left ? "left out" : "written"}]]
    }
    lappend lines ""
    lappend lines "Cells left out of the tables stand in signoff/pending with their measured error."
    lappend lines ""

    lappend lines {*}[driver_lines]

    lappend lines "## Worst error by layer and stimulus"
    lappend lines ""
    set groups {}
    foreach row $compare {
        set layer [lindex [melt::em::net_shape [dict get $row net]] 0 0]
        set stimulus [expr {[dict get $row load_ff] eq "" ? [dict get $row neighbour] : "lumped, [dict get $row neighbour]"}]
        set key [list [dict get $row cell] $layer $stimulus [dict get $row figure]]
        if {![dict exists $groups $key] || [dict get $row ratio] > [dict get $groups $key]} {
            dict set groups $key [dict get $row ratio]
        }
    }
    lappend lines "| cell | layer | stimulus | peak | RMS | average |"
    lappend lines "| --- | --- | --- | --- | --- | --- |"
    set seen {}
    foreach key [lsort [dict keys $groups]] {
        lassign $key cell layer stimulus
        if {[list $cell $layer $stimulus] in $seen} {
            continue
        }
        lappend seen [list $cell $layer $stimulus]
        lappend lines [format "| %s | %s | %s | %.3f | %.3f | %.3f |" $cell $layer $stimulus \
            [dict get $groups [list $cell $layer $stimulus peak]] [dict get $groups [list $cell $layer $stimulus rms]] \
            [dict get $groups [list $cell $layer $stimulus average]]]
    }
    lappend lines ""

    lappend lines "## Worst error by width"
    lappend lines ""
    lappend lines "The fit reads the minimum-width nets and one net at each wider fit width. The verification nets of 0.42 um lie between the fit widths 0.28 and 0.56 um, where the surrogate interpolates the conductance and capacitances per um."
    lappend lines ""
    set groups {}
    foreach row $compare {
        lassign [melt::em::net_shape [dict get $row net]] line length
        set key [list [lindex $line 0] [lindex $line 1] [dict get $row figure]]
        if {![dict exists $groups $key] || [dict get $row ratio] > [dict get $groups $key ratio]} {
            dict set groups $key $row
        }
    }
    lappend lines "| layer | width (um) | peak | RMS | average | worst case |"
    lappend lines "| --- | --- | --- | --- | --- | --- |"
    set seen {}
    foreach key [lsort -index 1 -real [lsort [dict keys $groups]]] {
        lassign $key layer width
        if {[list $layer $width] in $seen} {
            continue
        }
        lappend seen [list $layer $width]
        set worst {}
        foreach figure {peak rms average} {
            set row [dict get $groups [list $layer $width $figure]]
            if {$worst eq "" || [dict get $row ratio] > [dict get $worst ratio]} {
                set worst $row
            }
        }
        lappend lines [format "| %s | %s | %.3f | %.3f | %.3f | %s %s of %s on %s at %s ns, %s MHz, %s |" $layer $width \
            [dict get $groups [list $layer $width peak] ratio] [dict get $groups [list $layer $width rms] ratio] \
            [dict get $groups [list $layer $width average] ratio] [dict get $worst figure] [dict get $worst vector] \
            [dict get $worst cell] [dict get $worst net] [dict get $worst slew_ns] [dict get $worst toggle_mhz] \
            [dict get $worst neighbour]]
    }
    lappend lines ""

    lappend lines "## Settling bounds"
    lappend lines ""
    lappend lines "A point of the EM tables whose far end does not come within 1 % of its rail by the middle and the end of the cycle has no figures. For each cell and width, the longest length and the largest lumped load at which every slew of the table settles, and every shorter length and smaller load too, are given here and in build/em/settling.csv. A limit on the load must stay within them."
    lappend lines ""
    lappend lines "| cell | layer | width (um) | toggle (MHz) | longest length (um) | largest lumped load (fF) |"
    lappend lines "| --- | --- | --- | --- | --- | --- |"
    foreach row [melt::read_csv [melt::em::settling_path] $melt::em::settling_columns "settling bounds"] {
        lappend lines [format "| %s | %s | %s | %s | %s | %s |" [dict get $row cell] [dict get $row layer] \
            [dict get $row width_um] [dict get $row toggle_mhz] \
            [expr {[dict get $row longest_length_um] eq "" ? "none" : [dict get $row longest_length_um]}] \
            [expr {[dict get $row largest_load_ff] eq "" ? "none" : [dict get $row largest_load_ff]}]]
    }
    lappend lines ""

    lappend lines "## Histograms"
    lappend lines ""
    if {[auto_execok gnuplot] eq ""} {
        lappend lines "gnuplot is not on PATH here, so the histograms are text alone."
    } else {
        lappend lines "gnuplot is on PATH, but the histograms are drawn as text alone."
    }
    lappend lines ""
    lappend lines "Every comparison of every segment, as a share of its allowance, in bins of 0.1."
    foreach figure {peak rms average} {
        set values [lmap row $compare { expr {[dict get $row figure] eq $figure ? [dict get $row ratio] : [continue]} }]
        lappend lines ""
        lappend lines "$figure ([llength $values] comparisons):"
        lappend lines ""
        lappend lines "```"
        lappend lines {*}[histogram_lines [histogram $values 0.1 12] 0.1 ""]
        lappend lines "```"
    }
    lappend lines ""

    lappend lines "## Speed"
    lappend lines ""
    set direct [expr {[dict get $speed direct_s] / [dict get $speed direct_transients]}]
    set direct_run [expr {([dict get $speed direct_s] - [dict get $speed direct_loading_s]) / [dict get $speed direct_transients]}]
    set surrogate [expr {[dict get $speed surrogate_s] / [dict get $speed surrogate_transients]}]
    lappend lines "Both sides are timed at the points of config/em_points.csv, with the same driver models and the same device models (build/models/$::melt::corner.spice), each in one thread, in one run of `make check`."
    lappend lines ""
    lappend lines "| side | transients | time (s) | a transient (s) |"
    lappend lines "| --- | --- | --- | --- |"
    lappend lines [format "| ngspice, elapsed with the loading of the deck and models | %d | %.2f | %.3g |" \
        [dict get $speed direct_transients] [dict get $speed direct_s] $direct]
    lappend lines [format "| ngspice, elapsed without the loading | %d | %.2f | %.3g |" \
        [dict get $speed direct_transients] [expr {[dict get $speed direct_s] - [dict get $speed direct_loading_s]}] $direct_run]
    lappend lines [format "| surrogate, line fits apart | %d | %.2f | %.3g |" \
        [dict get $speed surrogate_transients] [dict get $speed surrogate_s] $surrogate]
    lappend lines ""
    lappend lines [format "The surrogate is %.0f times faster than ngspice with its loading and %.0f times without it; the goal is 1000 times. The %d line fits of these points took %.2f s more; each is made once a net and kept in build/lines. The written tables took %.1f s for %d surrogate transients." \
        [dict get $speed ratio_loading_included] [dict get $speed ratio_loading_excluded] [dict get $speed line_fits] \
        [dict get $speed line_fit_s] [dict get $speed table_s] [dict get $speed table_transients]]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
