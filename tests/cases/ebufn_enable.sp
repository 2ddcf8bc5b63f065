* melt_ebufn_1 enabled by a falling TE_B, Z held at @RAIL@ V until the switch opens
.include @MODELS@
.include @NETLIST@
.option temp=25

VDD vdd 0 @VDD@
VA a 0 PWL(@DATA@)
VTE te_b 0 PWL(@ENABLE@)
X1 a te_b 0 0 vdd vdd z melt_ebufn_1
CLOAD z 0 @LOAD@
VHOLD hold 0 PWL(@HOLD@)
VRAIL rail 0 @RAIL@
SHOLD z rail hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
echo "MELTBEGIN 0"
tran @STEP@ @STOP@ 0 @STEP@
wrdata enable.txt v(te_b) v(z) v(x1.pull)
echo "MELTEND"
quit
.endc
.end
