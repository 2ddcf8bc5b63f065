* subcircuits for the port check of the playback bench
.subckt continued v0 v3
+ n0 n3
R1 v0 v3 10
R2 n0 n3 10
C1 v3 0 1f
C2 n3 0 1f
.ends continued

.subckt swapped v0 n0 v3 n3
R1 v0 v3 10
R2 n0 n3 10
.ends swapped

.subckt uneven v0 v3 n0 n2
R1 v0 v3 10
R2 n0 n2 10
.ends uneven

.subckt extra v0 v3 n0 n3 m0
R1 v0 v3 10
R2 n0 n3 10
.ends extra

.subckt twice v0 v3 n0 n3
R1 v0 v3 10
R2 n0 n3 10
.ends twice

.subckt twice v0 v3 n0 n3
R1 v0 v3 20
R2 n0 n3 20
.ends twice
