* melt_ebufn_1 released by a rising TE_B
.include @MODELS@
.include @NETLIST@
.option temp=25

VDD vdd 0 @VDD@
VA a 0 @VDD@
VTE te_b 0 PWL(0 0 @START@ 0 @RISEN@ @VDD@)
X1 a te_b 0 0 vdd vdd z melt_ebufn_1
VSENSE z out 0
CLOAD out 0 @LOAD@
RPULL out pull 1k
VPULL pull 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
echo "MELTBEGIN 0"
save v(te_b) i(vsense) @m.x1.xp0.msky130_fd_pr__pfet_01v8[id] @m.x1.xn0.msky130_fd_pr__nfet_01v8[id]
tran @STEP@ @STOP@ 0 @STEP@
let rail = abs(@m.x1.xp0.msky130_fd_pr__pfet_01v8[id])
wrdata fall.txt v(te_b) i(vsense) rail
alter va dc = 0
alter vpull dc = @VDD@
tran @STEP@ @STOP@ 0 @STEP@
let rail = abs(@m.x1.xn0.msky130_fd_pr__nfet_01v8[id])
wrdata rise.txt v(te_b) i(vsense) rail
echo "MELTEND"
quit
.endc
.end
