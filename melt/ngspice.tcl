namespace eval melt::ngspice {
    variable running 0
    variable finished {}
    variable listing 0

    # includes written or checked in this process, by path
    variable includes {}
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

# the kit's model library, whose corner section the include is cut from
proc melt::ngspice::kit_library {} {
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

# the include of the corner's models that every deck loads, rewritten when
# the kit's section gives another text
proc melt::ngspice::models {} {
    variable includes
    set path [file join $::melt::build models $::melt::corner.spice]
    if {![dict exists $includes $path] || ![file exists $path]} {
        write_include [kit_library] $::melt::corner $path
        dict set includes $path 1
    }
    return $path
}

# the .param lines and continuous models of one section of a model library;
# the legacy discrete part (corners/, rescap/) is left out, because no cell
# uses it and it takes most of the loading time of a session
proc melt::ngspice::include_text {library section} {
    set folder [file dirname [file normalize $library]]
    set lines [split [melt::read_text $library "model library"] \n]
    set where "$library, section $section"
    set start -1
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && [string equal -nocase $name $section]} {
            set start $index
            break
        }
        incr index
    }
    if {$start < 0} {
        error "$library has no section $section"
    }

    set kept [list "* written by melt::ngspice::models from $library, section $section:\
        its .param lines and continuous models, without the legacy discrete part"]
    set ended 0
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        set number [expr {$index + 1}]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.endl(\s+(\S+))?$} $line -> - name]} {
            if {$name ne "" && ![string equal -nocase $name $section]} {
                error "$where: line $number ends section $name"
            }
            set ended 1
            break
        }
        if {[regexp -nocase {^\.param\s+\S} $line]} {
            lappend kept $line
            continue
        }
        if {[regexp -nocase {^\.(include|inc)(\s|$)} $line -> keyword]} {
            set argument [string range $line [string length .$keyword] end]
            set file [include_path $argument "$where, line $number"]
            if {[file pathtype $file] ne "absolute"} {
                set file [file join $folder $file]
            }
            set file [file normalize $file]
            set part [lindex [file split [string range $file [string length $folder] end]] 1]
            if {[string first $folder/ $file] != 0 || $part ni {continuous corners rescap}} {
                error "$where, line $number: the include '$line' is neither a continuous model (continuous/) nor the legacy discrete part (corners/, rescap/)"
            }
            if {$part ne "continuous"} {
                continue
            }
            if {![file readable $file]} {
                error "$where, line $number: continuous model $file cannot be read"
            }
            lappend kept ".include \"$file\""
            continue
        }
        error "$where, line $number: '$line' is neither a .param line nor an .include"
    }
    if {!$ended} {
        error "$where: no .endl"
    }
    return [join $kept \n]\n
}

# the file named by an .include, quoted or bare
proc melt::ngspice::include_path {argument where} {
    set argument [string trim $argument]
    if {$argument eq ""} {
        error "$where: an .include without a path"
    }
    set quote [string index $argument 0]
    if {$quote in {\" '}} {
        set end [string first $quote $argument 1]
        if {$end < 0} {
            error "$where: the path of an .include has no closing quote ($argument)"
        }
        set path [string range $argument 1 [expr {$end - 1}]]
        set rest [string range $argument [expr {$end + 1}] end]
    } else {
        regexp {^(\S+)(.*)$} $argument -> path rest
    }
    if {$path eq "" || [string trim $rest] ne ""} {
        error "$where: garbled .include '$argument'"
    }
    return $path
}

# writes the include only when its text changes, so that its time stamp
# stays; the partial file is named by process, because make -j2 runs two
# steps that may both write it
proc melt::ngspice::write_include {library section path} {
    set text [include_text $library $section]
    if {[file exists $path] && [melt::read_text $path] eq $text} {
        return 0
    }
    file mkdir [file dirname $path]
    set partial $path.[pid].partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
    return 1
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
    set spinit [file join [file dirname [kit_library]] spinit]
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
    set limit {}
    set lines [split $text \n]
    for {set number 0} {$number < [llength $lines]} {incr number} {
        set line [lindex $lines $number]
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

        # a device that no loaded file defines; ngspice only warns of a model
        # and then fails on the element, in a message that does not name it
        if {[regexp -nocase {unknown subckt:\s+(.*)$} $line -> element]} {
            set name [lindex [lsearch -all -inline -not [regexp -all -inline {\S+} $element] *=*] end]
            error "job $job, point $point: subcircuit $name is not defined; ngspice said '[string trim $line]' (log $log)"
        }
        if {[regexp -nocase {can't find model '([^']*)'} $line -> name]} {
            error "job $job, point $point: model $name is not defined; ngspice said '[string trim $line]' (log $log)"
        }

        # the limit of time points that a playback sets with `stop after`;
        # ngspice names the limit when it is met, which at the run's last
        # point ends nothing, and says that the run was interrupted otherwise
        if {[regexp -nocase {condition met:\s*stop\s+after\s+(\d+)} $line -> limit]} {
            continue
        }
        if {[regexp -nocase {simulation interrupted} $line]} {
            if {$limit ne ""} {
                error "job $job, point $point: the transient stopped at its limit of $limit time points, short of its end (log $log)"
            }
            error "job $job, point $point: ngspice said '[string trim $line]' (log $log)"
        }

        if {[regexp -nocase {error|failed|not found|singular|timestep too small|aborted} $line]} {
            set message [string trim $line]

            # the element and the reason follow a message that ends in a colon
            if {[string index $message end] eq ":"} {
                foreach next [lrange $lines [expr {$number + 1}] [expr {$number + 2}]] {
                    if {[string trim $next] eq ""} {
                        break
                    }
                    append message " [string trim $next]"
                }
            }
            error "job $job, point $point: ngspice said '$message' (log $log)"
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
