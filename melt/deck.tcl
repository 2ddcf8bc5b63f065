namespace eval melt::deck {}

proc melt::deck::template {name} {
    return [melt::read_text [file join $::melt::root decks $name.sp] "deck template $name:"]
}

proc melt::deck::fill {text fields} {
    set mapping {}
    dict for {name value} $fields {
        lappend mapping "@$name@" $value
    }
    set filled [string map $mapping $text]
    set left [lsort -unique [regexp -all -inline {@[A-Z][A-Z0-9_]*@} $filled]]
    if {[llength $left] > 0} {
        error "deck fields not filled: [join $left {, }]"
    }
    return $filled
}

proc melt::deck::number {value} {
    if {![string is double -strict $value]} {
        error "deck value is not a number: $value"
    }
    return [format %.6e $value]
}

# one element a line, to stay clear of ngspice's line length; a vector of
# one element is a scalar to ngspice and cannot be indexed, so it is padded
# with a copy of its element and the loop count stays at one
proc melt::deck::vector {name values} {
    if {[llength $values] == 0} {
        error "vector $name is empty"
    }
    if {[llength $values] == 1} {
        lappend values [lindex $values 0]
    }
    set lines [list "let $name = vector([llength $values])"]
    set index 0
    foreach v $values {
        lappend lines "let $name\[$index\] = [number $v]"
        incr index
    }
    return [join $lines \n]
}
