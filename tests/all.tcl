set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# failing cases that stand as listed misses, one a line: file, test, reason
set misses {}
set channel [open [file join $here misses]]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} {
        continue
    }
    if {![regexp {^(\S+\.test)\s+(\S+)\s+(\S.*)$} $line -> file test reason]} {
        puts "tests/misses: garbled line '$line', which counts as one failure"
        incr failed
        continue
    }
    dict set misses [list $file $test] $reason
}
close $channel
set listed 0

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set code [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no test summary, so the whole file counts as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$code != 0} {
        puts "$name: exited with an error, which counts as one failure"
        incr failed
    }

    # no test of this project is meant to be left out, so a skipped one counts as failed
    if {$skip > 0} {
        puts "$name: $skip tests were skipped and count as failed"
        incr failed $skip
    }

    # a listed miss does not fail the run, and one that passes must leave the list
    set failures [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    set failing [lmap {line test} $failures { set test }]
    dict for {key reason} $misses {
        lassign $key listed_file test
        if {$listed_file ne $name} {
            continue
        }
        if {$test in $failing} {
            puts "$name: $test is a listed miss: $reason"
            incr failed -1
            incr listed
        } else {
            puts "$name: $test is listed in tests/misses but did not fail; take it off the list"
            incr failed
        }
    }
}
foreach key [dict keys $misses] {
    if {![file exists [file join $here [lindex $key 0]]]} {
        puts "tests/misses: [lindex $key 0] does not exist, which counts as one failure"
        incr failed
    }
}
puts "$passed passed, $failed failed, $listed listed misses"
exit [expr {$failed > 0}]
