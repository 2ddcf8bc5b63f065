* a circuit file that ends the deck it is placed in
.subckt ended v0 v3 n0 n3
R1 v0 v3 10
R2 n0 n3 10
.ends ended
.end
