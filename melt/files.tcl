namespace eval melt {}

proc melt::read_text {path {what file}} {
    if {![file readable $path]} {
        error "$what $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# written beside and renamed, so that a stopped run leaves no half file
proc melt::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.partial $path
}

# a finite number; Tcl takes nan and inf for numbers, and ngspice may print them
proc melt::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# rows of a plain CSV file (no quoting) as dicts by column
proc melt::read_csv {path columns {what file}} {
    set lines [split [string trim [read_text $path $what]] \n]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "$path: the first line must be '[join $columns ,]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path: garbled line '$line'"
        }
        set row {}
        foreach column $columns value $fields {
            dict set row $column $value
        }
        lappend rows $row
    }
    return $rows
}

# rows of dicts as plain CSV; a field holding a comma or a line break is refused
proc melt::write_csv {path columns rows} {
    set lines [list [join $columns ,]]
    foreach row $rows {
        set fields {}
        foreach column $columns {
            if {![dict exists $row $column]} {
                error "$path: a row has no $column"
            }
            set value [dict get $row $column]
            if {[string first , $value] >= 0 || [string first \n $value] >= 0} {
                error "$path: the $column '$value' holds a comma or a line break"
            }
            lappend fields $value
        }
        lappend lines [join $fields ,]
    }
    write_text $path [join $lines \n]\n
}
