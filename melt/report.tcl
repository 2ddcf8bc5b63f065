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
    return "arc from [dict get $arc pin]: worst between-point error [error_text [dict get $arc worst]]"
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

proc melt::report::write_cells {path cells missing} {
    set lines {}
    lappend lines "# Cell characterisation"
    lappend lines ""
    lappend lines "Made by `melt lib` after `melt char` (both run by `make`) at commit [commit]."
    lappend lines "Each table starts from 7 x 7 points and gains a point on an axis where bilinear interpolation misses the simulated geometric midpoint of an interval by more than 2.5 % or 1 ps, up to 12 points an axis."
    lappend lines "The worst error is the largest share of that bound left after refinement, over the four tables of the arc and the midpoints of every interval of either axis at the points of the other."
    lappend lines "The centres of the grid cells, off the grid in both axes, are simulated as well and their worst error is given apart. They do not steer the refinement."
    lappend lines ""
    lappend lines "| cell | arc | slews x loads | top load (fF) | worst error (share of bound) | worst error | worst error at centres | ngspice sessions | points |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach cell $cells {
        foreach arc [dict get $cell arcs] {
            lappend lines [format "| %s | %s to %s | %d x %d | %.4g | %.2f | %s | %s | %d | %d |" \
                [dict get $cell name] [dict get $arc pin] [dict get $cell output] \
                [llength [dict get $arc slews]] [llength [dict get $arc loads]] \
                [expr {[dict get $arc top] * 1e15}] [dict get $arc worst ratio] \
                [error_text [dict get $arc worst]] [error_text [dict get $arc centre]] \
                [dict get $arc sessions] [dict get $arc simulated]]
        }
    }
    lappend lines ""
    if {[dict size $missing] == 0} {
        lappend lines "Every table met the bound, so every cell is in the library."
    } else {
        lappend lines "Left out of the library:"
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
