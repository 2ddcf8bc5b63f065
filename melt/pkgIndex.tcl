package ifneeded melt 0.1 [list apply {{dir} {
    namespace eval ::melt [list variable root [file dirname [file normalize $dir]]]
    foreach file {files table deck ngspice liberty verilog cells nets direct driver stages playback sweep fit macro lossless lossy surrogate em reduce report flow} {
        source [file join $dir $file.tcl]
    }
    package provide melt 0.1
}} $dir]
