# run inside Magic, after the net's variables: net layer width spacing
# neighbour_width taps (x of every tap in um) inset (um)

drc off
cellname rename (UNNAMED) $net

# victim below, neighbour above
set length [lindex $taps end]
set neighbour_low [expr {$width + $spacing}]
set neighbour_high [expr {$neighbour_low + $neighbour_width}]
box values 0 0 ${length}um ${width}um
paint $layer
box values 0 ${neighbour_low}um ${length}um ${neighbour_high}um
paint $layer

# one port label a net, at its near end; a second port on the net crashes extresist
box values 0 0 0 ${width}um
label v0 c $layer
port make 1
box values 0 ${neighbour_low}um 0 ${neighbour_high}um
label n0 c $layer
port make 2

# extresist drops a label on the far edge, so the last tap sits one grid step inside
set victim_middle [expr {$width / 2.0}]
set neighbour_middle [expr {($neighbour_low + $neighbour_high) / 2.0}]
set last [expr {[llength $taps] - 1}]
for {set index 1} {$index <= $last} {incr index} {
    set x [lindex $taps $index]
    if {$index == $last} {
        set x [expr {$x - $inset}]
    }
    box values ${x}um ${victim_middle}um ${x}um ${victim_middle}um
    label v$index c $layer
    box values ${x}um ${neighbour_middle}um ${x}um ${neighbour_middle}um
    label n$index c $layer
}

save $net
extract all
extresist tolerance 1
extresist all
puts "MELTEND"
quit -noprompt
