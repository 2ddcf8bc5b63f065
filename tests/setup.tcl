package require tcltest
namespace import ::tcltest::*
set tests [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $tests] melt]
package require melt
set cases [file join $tests cases]
file mkdir [file join [file dirname $tests] build tests]
::tcltest::configure -tmpdir [file join [file dirname $tests] build tests]

set temporaries {}

proc temporary {name} {
    set path [file join [::tcltest::temporaryDirectory] melt-test-[pid]-$name]
    file delete -force $path
    file mkdir $path
    lappend ::temporaries $path
    return $path
}

proc finish {} {
    foreach path $::temporaries {
        file delete -force $path
    }
    cleanupTests
}
