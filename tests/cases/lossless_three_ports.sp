.subckt three_ports a1 b1 a2
r1 a1 b1 50
r2 a2 0 50
.ends three_ports
