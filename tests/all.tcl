set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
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
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
