source [file join [file dirname [file normalize [info script]]] setup.tcl]

set ::melt::build [temporary lossless]

proc conjugate {matrix} {
    lmap row $matrix { lmap value $row { list [lindex $value 0] [expr {-[lindex $value 1]}] } }
}

proc scaled_model {model factor} {
    foreach key {D E} {
        dict set model $key [melt::fit::scaled [dict get $model $key] $factor]
    }
    dict set model residues [lmap residue [dict get $model residues] { melt::fit::scaled $residue $factor }]
    return $model
}

# one real pole, one complex pair, D and E, none of them symmetric
set pair_residue {{{3e9 1e9} {5e8 -2e9}} {{4e8 -1e9} {1e9 4e9}}}
set made_up [dict create \
    poles {{-2e8 0.0} {-1e9 6e9} {-1e9 -6e9}} \
    residues [list {{{1e9 0.0} {2e8 0.0}} {{-3e8 0.0} {3e9 0.0}}} $pair_residue [conjugate $pair_residue]] \
    D {{{0.02 0.0} {-0.005 0.0}} {{-0.004 0.0} {0.01 0.0}}} \
    E {{{1e-12 0.0} {-2e-13 0.0}} {{-1e-13 0.0} {3e-12 0.0}}}]

# realisation

test realise-ac {the written subcircuit has the Y of its model at two frequencies} -body {
    set text [melt::lossless::realise $made_up made_up {p1 p2}]
    set error [melt::lossless::realise_error $made_up $text made_up {p1 p2} {p1 p2} {1e7 2e9} realise_ac]
    expr {$error < 1e-6 ? "within" : "off by $error"}
} -result within

test realise-header {ports written in another order than Y keep their entries} -body {
    set text [melt::lossless::realise $made_up reordered {p1 p2} {p2 p1}]
    set error [melt::lossless::realise_error $made_up $text reordered {p1 p2} {p2 p1} {3e8} realise_header]
    list [lindex [split $text \n] 0] [expr {$error < 1e-6 ? "within" : "off by $error"}]
} -result {{.subckt reordered p2 p1} within}

test realise-past-bound {a subcircuit written from Y scaled by 1 + 2e-6 is caught} -body {
    set text [melt::lossless::realise [scaled_model $made_up [expr {1 + 2e-6}]] scaled {p1 p2}]
    set error [melt::lossless::realise_error $made_up $text scaled {p1 p2} {p1 p2} {1e7 2e9} realise_scaled]
    expr {$error > 1e-6 && $error < 3e-6 ? "caught" : "error $error"}
} -result caught

test realise-unstable {a pole in the right half plane fails} -body {
    melt::lossless::realise [dict replace $made_up poles {{2e8 0.0} {-1e9 6e9} {-1e9 -6e9}}] bad {p1 p2}
} -returnCodes error -result {pole 1 (2e8, 0.0) lies in the right half plane}

test realise-lone-member {a complex pole without its conjugate after it fails} -body {
    melt::lossless::realise [dict replace $made_up poles {{-2e8 0.0} {-1e9 6e9} {-1e9 -5e9}}] bad {p1 p2}
} -returnCodes error -result {pole 2 (-1e9, 6e9) is not followed by its conjugate}

test realise-complex-residue {a real pole with a complex residue fails} -body {
    set residues [lreplace [dict get $made_up residues] 0 0 {{{1e9 1.0} {2e8 0.0}} {{-3e8 0.0} {3e9 0.0}}}]
    melt::lossless::realise [dict replace $made_up residues $residues] bad {p1 p2}
} -returnCodes error -result {pole 1 is real but its residue is complex}

test realise-counts {fewer residues than poles fail} -body {
    melt::lossless::realise [dict replace $made_up residues [lrange [dict get $made_up residues] 0 1]] bad {p1 p2}
} -returnCodes error -result {the rational model has 3 poles and 2 residues}

test realise-garbled {a residue entry that is no number fails} -body {
    set residues [lreplace [dict get $made_up residues] 0 0 {{{1e9 0.0} {2e8 0.0}} {{-3e8 0.0} {three 0.0}}}]
    melt::lossless::realise [dict replace $made_up residues $residues] bad {p1 p2}
} -returnCodes error -result {residue 1 is not a 2 x 2 matrix of {re im}}

test realise-ports {a header that names other ports than Y fails} -body {
    melt::lossless::realise $made_up bad {p1 p2} {p1 p3}
} -returnCodes error -result {the subcircuit ports 'p1 p3' are not the ports 'p1 p2' of Y}

# choice of the conventional fit

test least-first {the first fit is taken when its error is the lesser} -body {
    dict get [melt::lossless::least_error {{order 10 error 0.1} {order 20 error 0.3}}] order
} -result 10

test least-last {the last fit is taken when its error is the lesser} -body {
    dict get [melt::lossless::least_error {{order 10 error 0.3} {order 20 error 0.1}}] order
} -result 20

test least-none {no fit to choose from fails} -body {
    melt::lossless::least_error {}
} -returnCodes error -result {no fit to choose from}

# order search of the conventional fit

# a stand-in fitter: the error of each order from fake_errors (1.0 where
# none is given), every order asked for kept in fake_calls
proc fake_fit {frequencies matrices order} {
    lappend ::fake_calls $order
    set error 1.0
    if {[dict exists $::fake_errors $order]} {
        set error [dict get $::fake_errors $order]
    }
    if {$error eq "fail"} {
        error "singular least squares"
    }
    return [dict create errors [list 0.0 $error] converged 1 iterations 3]
}

proc search {errors} {
    set ::fake_errors $errors
    set ::fake_calls {}
    set fit [melt::lossless::fit_orders {frequencies {1e6} matrices {{}}} fake_fit]
    list [dict get $fit order] [dict get $fit within] $::fake_calls
}

test search-between {the least order within the bound between two coarse orders is found} -body {
    search {67 0.002 68 0.001 80 1e-9 100 1e-9}
} -result {67 1 {10 20 40 60 80 61 62 63 64 65 66 67}}

test search-least-not-best {the least passing order is taken over a later one of smaller error} -body {
    list [search {67 0.004 80 1e-9}] [search {67 1e-9 80 0.004}]
} -result {{67 1 {10 20 40 60 80 61 62 63 64 65 66 67}} {67 1 {10 20 40 60 80 61 62 63 64 65 66 67}}}

test search-pass-then-fail {an order that passes below one that fails is taken} -body {
    search {61 0.3 62 0.004 63 0.2 80 1e-9}
} -result {62 1 {10 20 40 60 80 61 62}}

test search-fail-then-pass {an error that rises before it falls below the bound is stepped through} -body {
    search {61 0.02 62 0.9 63 0.003 80 1e-9}
} -result {63 1 {10 20 40 60 80 61 62 63}}

test search-no-bisection {a pass low in the interval is found though the middle order fails} -body {
    search {65 0.001 70 0.5 80 1e-9}
} -result {65 1 {10 20 40 60 80 61 62 63 64 65}}

test search-bound-edges {an error just past the bound misses and one just inside passes} -body {
    search [list 67 [expr {0.005 * (1 + 1e-6)}] 68 [expr {0.005 * (1 - 1e-6)}] 80 1e-9]
} -result {68 1 {10 20 40 60 80 61 62 63 64 65 66 67 68}}

test search-coarse-only {the coarse order is taken when every order below it misses} -body {
    search {80 0.001}
} -result {80 1 {10 20 40 60 80 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79}}

test search-first-coarse {the first coarse order passing ends the search} -body {
    search {10 0.004 20 1e-9}
} -result {10 1 10}

test search-none {with no order within the bound the fit of least error is taken and marked not within} -body {
    set ::fake_errors {100 0.2 120 0.4}
    set fit [melt::lossless::fit_orders {frequencies {1e6} matrices {{}}} fake_fit]
    list [dict get $fit order] [dict get $fit within] [lmap item [dict get $fit tried] { dict get $item order }]
} -result {100 0 {10 20 40 60 80 100 120}}

test search-tried {every fit is listed with its order, error, convergence and relocations} -body {
    set ::fake_errors {62 0.004 80 1e-9}
    set fit [melt::lossless::fit_orders {frequencies {1e6} matrices {{}}} fake_fit]
    lrange [dict get $fit tried] end-1 end
} -result {{converged 1 iterations 3 order 61 error 1.0} {converged 1 iterations 3 order 62 error 0.004}}

test search-fit-fails {a fit that fails stops the search with its order named} -body {
    search {61 fail 80 1e-9}
} -returnCodes error -result {conventional fit of order 61: singular least squares}

test search-garbled-error {a fit whose error is no number fails} -body {
    search {62 nan 80 1e-9}
} -returnCodes error -result {conventional fit of order 62 gives the error 'nan'}

test search-no-errors {a fit that gives no errors fails} -body {
    melt::lossless::fit_orders {frequencies {1e6} matrices {{}}} {apply {{frequencies matrices order} {
        dict create converged 1 iterations 3
    }}}
} -returnCodes error -result {conventional fit of order 10 gives no errors}

test search-orders {orders that do not rise fail} -setup {
    set saved $melt::lossless::orders
    set melt::lossless::orders {10 40 20}
} -body {
    search {}
} -cleanup {
    set melt::lossless::orders $saved
} -returnCodes error -result {the orders '10 40 20' of the conventional fit are not rising positive integers}

test search-vectfit {on three resonances the vector fit steps from 2 poles up to 6, under a coarse 8} -setup {
    set saved $melt::lossless::orders
    set melt::lossless::orders {2 8}
} -body {
    set poles {}
    set residues {}
    foreach {re im residue} {-2e7 1e8 1e7 -4e7 5e8 3e7 -1e8 2e9 8e7} {
        lappend poles [list $re $im] [list $re [expr {-$im}]]
        lappend residues [list [list [list $residue 2e6]]] [list [list [list $residue -2e6]]]
    }
    set model [dict create poles $poles residues $residues D {{{0.01 0.0}}} E {{{0.0 0.0}}}]
    set frequencies {}
    for {set k 0} {$k < 120} {incr k} {
        lappend frequencies [expr {1e6 * 1e4 ** ($k / 119.0)}]
    }
    set matrices [lmap frequency $frequencies { melt::fit::rational_at $model $frequency }]
    set fit [melt::lossless::fit_orders [dict create frequencies $frequencies matrices $matrices]]
    list [dict get $fit order] [dict get $fit within] [lmap item [dict get $fit tried] { dict get $item order }]
} -cleanup {
    set melt::lossless::orders $saved
} -result {6 1 {2 8 3 4 5 6}}

# difference of two runs

proc run_of {values} {
    set run [dict create times {0.0 5e-11 1e-10}]
    foreach node {2 9 17 10} list $values {
        dict set run values $node $list
    }
    return $run
}

test difference-first-node {the first node is picked when its difference is the larger} -body {
    set peer [run_of {{0 0.5 0.2} {0 0 0} {0 0.1 0} {0 0 0.1}}]
    set model [run_of {{0 0.2 0.2} {0 0 0} {0 0.1 0} {0 0 0.2}}]
    set worst [melt::lossless::worst_difference $peer $model 2.0]
    list [dict get $worst node] [dict get $worst time] [format %.3f [dict get $worst share]]
} -result {2 5e-11 0.150}

test difference-last-node {the last node is picked when its difference is the larger} -body {
    set peer [run_of {{0 0.5 0.2} {0 0 0} {0 0.1 0} {0 0 0.1}}]
    set model [run_of {{0 0.4 0.2} {0 0 0} {0 0.1 0} {0 0 0.4}}]
    set worst [melt::lossless::worst_difference $peer $model 2.0]
    list [dict get $worst node] [dict get $worst time] [format %.3f [dict get $worst share]]
} -result {10 1e-10 0.150}

test difference-grid {runs on different time grids fail} -body {
    set peer [run_of {{0 0 0} {0 0 0} {0 0 0} {0 0 0}}]
    set model [dict replace $peer times {0.0 6e-11 1e-10}]
    melt::lossless::worst_difference $peer $model 1.0
} -returnCodes error -result {the runs are on different time grids: 5e-11 s against 6e-11 s}

test difference-amplitude {a source with no step fails} -body {
    set peer [run_of {{0 0 0} {0 0 0} {0 0 0} {0 0 0}}]
    melt::lossless::worst_difference $peer $peer 0.0
} -returnCodes error -result {the source step '0.0' is not above zero}

# reading a run

test nodes-read {every node of the bench is read at every time} -body {
    set run [melt::lossless::read_nodes [file join $cases lossless_nodes.txt] {2 9 17 10}]
    list [llength [dict get $run times]] [lindex [dict get $run values 17] 2]
} -result {3 1.8673417063013741e-04}

test nodes-missing {a node missing from a run's output fails} -body {
    melt::lossless::read_nodes [file join $cases lossless_nodes_missing.txt] {2 9 17 10}
} -returnCodes error -match glob -result {*lossless_nodes_missing.txt: no column v(17)}

test nodes-garbled {a garbled voltage fails} -body {
    melt::lossless::read_nodes [file join $cases lossless_nodes_garbled.txt] {2 9 17 10}
} -returnCodes error -match glob -result {*lossless_nodes_garbled.txt, line 3: '3.37132668048O4884e-03' is not a number}

test cpu-read {the analysis time is taken from the log} -body {
    melt::lossless::cpu_time [file join $cases lossless_cpu.txt]
} -result 0.103327

test cpu-missing {a log without the analysis time fails} -body {
    melt::lossless::cpu_time [file join $cases lossless_cpu_missing.txt]
} -returnCodes error -match glob -result {*lossless_cpu_missing.txt: no 'Total analysis time' figure}

test cpu-garbled {an analysis time that is no number fails} -body {
    melt::lossless::cpu_time [file join $cases lossless_cpu_garbled.txt]
} -returnCodes error -match glob -result {*lossless_cpu_garbled.txt: the total analysis time '-nan' is not a number}

# the peer bench

test subckt-ports {a subcircuit of three ports fails} -body {
    melt::lossless::subckt_text [file join $cases lossless_three_ports.sp] three_ports
} -returnCodes error -match glob -result {*lossless_three_ports.sp: .subckt three_ports has 3 ports, not 4 (a1 b1 a2 b2)}

test subckt-absent {a file without the named subcircuit fails} -body {
    melt::lossless::subckt_text [file join $cases lossless_three_ports.sp] line_macro
} -returnCodes error -match glob -result {*lossless_three_ports.sp: no .subckt line_macro}

test drive-peer {the mended peer gives its source and four terminations, and a 1 V step} -body {
    set drive [melt::lossless::drive [melt::sweep::mend_peer]]
    list [llength [split [dict get $drive lines] \n]] [dict get $drive amplitude]
} -result {5 1}

# the mended peer with one line changed by a regular expression
proc peer_variant {name pattern replacement} {
    set text [melt::read_text [melt::sweep::mend_peer]]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "peer_variant: '$pattern' does not match one line"
    }
    set path [file join [temporary lossless_$name] $name.cir]
    melt::write_text $path $text
    return $path
}

test drive-no-load {a peer deck without one of its terminations fails} -body {
    melt::lossless::drive [peer_variant no_load {^RL .*$} {* no load here}]
} -returnCodes error -match glob -result {*no_load.cir: no RL}

test drive-no-pulse {a peer deck whose source is no pulse fails} -body {
    melt::lossless::drive [peer_variant dc {^VS .*$} {VS 1 0 DC 1}]
} -returnCodes error -match glob -result {*dc.cir: source VS is not a PULSE: 'VS 1 0 DC 1'}

test playback-own-line {the peer's own line as a subcircuit plays back with no difference} -body {
    lassign [melt::lossless::peer_subckt] path name
    set result [melt::lossless::playback $path $name]
    list [expr {[dict get $result share] < 1e-9}] [expr {[dict get $result peer_cpu] > 0}] \
        [expr {[dict get $result model_cpu] > 0}]
} -result {1 1 1}

finish
