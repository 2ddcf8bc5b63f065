namespace eval melt::ngspice {
    variable running 0
    variable finished {}
    variable listing 0
}

proc melt::ngspice::cores {} {
    if {[info exists ::env(MELT_JOBS)] && $::env(MELT_JOBS) ne ""} {
        if {![string is integer -strict $::env(MELT_JOBS)] || $::env(MELT_JOBS) < 1} {
            error "MELT_JOBS must be a positive integer, not '$::env(MELT_JOBS)'"
        }
        return $::env(MELT_JOBS)
    }
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

proc melt::ngspice::models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [melt::kit]
    set path [file join $env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "kit $kit: device models $path cannot be read"
    }
    return $path
}

proc melt::ngspice::folder {job} {
    return [file join $::melt::build run $job]
}

# a job is done when its deck is unchanged and its log ran to the end
proc melt::ngspice::done {job deck} {
    set dir [folder $job]
    set log [file join $dir ngspice.log]
    if {![file exists $log] || ![file exists [file join $dir deck.sp]]} {
        return 0
    }
    set channel [open [file join $dir deck.sp]]
    set old [read $channel]
    close $channel
    if {$old ne $deck} {
        return 0
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [regexp -line {^MELTEND$} $text]
}

proc melt::ngspice::prepare {job deck} {
    set dir [folder $job]
    file delete -force $dir
    file mkdir $dir
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # the kit's start-up file sets the device-parameter behaviour that its models expect
    set spinit [file join [file dirname [models]] spinit]
    if {![file readable $spinit]} {
        error "kit start-up file $spinit cannot be read"
    }
    file copy -force $spinit [file join $dir .spiceinit]
    return $dir
}

proc melt::ngspice::command {job} {
    return "cd [folder $job] && ngspice -b deck.sp > ngspice.log 2>&1"
}

proc melt::ngspice::finish {job channel} {
    variable running
    variable finished
    fconfigure $channel -blocking 1
    read $channel
    set status 0
    if {[catch {close $channel} message]} {
        set status 1
    }
    incr running -1
    dict set finished $job $status
}

# runs every job not yet done, at most MELT_JOBS at once
proc melt::ngspice::run {jobs} {
    variable running
    variable finished
    variable listing
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set limit [cores]
    set queue {}
    dict for {job deck} $jobs {
        if {![done $job $deck]} {
            prepare $job $deck
            lappend queue $job
        }
    }
    if {$listing && [llength $queue] > 0} {
        foreach job $queue {
            puts [command $job]
        }
        error MELT_LISTED
    }
    set finished {}
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set channel [open |[list sh -c [command $job]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list melt::ngspice::check $job $channel]
            incr running
        }
        vwait melt::ngspice::running
    }
    dict for {job status} $finished {
        if {$status != 0} {
            set log [file join [folder $job] ngspice.log]
            if {[catch {read_log $job} message]} {
                error $message
            }
            error "job $job: ngspice exited with an error (log $log)"
        }
    }
}

proc melt::ngspice::check {job channel} {
    read $channel
    if {[eof $channel]} {
        finish $job $channel
    }
}

proc melt::ngspice::read_log {job} {
    set log [file join [folder $job] ngspice.log]
    if {![file readable $log]} {
        error "job $job: no log at $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [parse $job $text $log]
}

# results by point from the MELTPOINT lines; any error inside a point names it
proc melt::ngspice::parse {job text log} {
    set point setup
    set results {}
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^MELTBEGIN (\d+)$} $line -> point]} {
            continue
        }
        if {[regexp {^MELTPOINT (\d+) (.*)$} $line -> index pairs]} {
            if {$index ne $point} {
                error "job $job, point $index: result outside its point (log $log)"
            }
            if {[llength $pairs] % 2 != 0} {
                error "job $job, point $index: garbled result line '$line' (log $log)"
            }
            foreach {name value} $pairs {
                if {![melt::finite $value]} {
                    error "job $job, point $index: measurement $name is missing or not a number ('$value') (log $log)"
                }
                dict set results $index $name $value
            }
            continue
        }
        if {$line eq "MELTEND"} {
            set ended 1
            continue
        }
        if {[regexp -nocase {error|failed|not found|singular|timestep too small|aborted} $line]} {
            error "job $job, point $point: ngspice said '[string trim $line]' (log $log)"
        }
    }
    if {!$ended} {
        error "job $job, point $point: the run stopped before its end (log $log)"
    }
    return $results
}

# results of a finished job, with every expected measurement at every point
proc melt::ngspice::results {job count names} {
    set results [read_log $job]
    set log [file join [folder $job] ngspice.log]
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $results $index]} {
            error "job $job, point $index: no result (log $log)"
        }
        foreach name $names {
            if {![dict exists $results $index $name]} {
                error "job $job, point $index: measurement $name is missing (log $log)"
            }
        }
    }
    return $results
}
