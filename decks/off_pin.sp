@TITLE@
.include @MODELS@
@NETLIST@
.option temp=@TEMP@

VDD vdd 0 @VDD@
VSS vss 0 0
@SIDES@
VOUT out 0 PWL(0 0 @START@ 0 @RISEN@ @VDD@ @MIDDLE@ @VDD@ @FALLEN@ 0)
X1 @CONNECT@ @CELL@

.control
set num_threads=1
echo "MELTBEGIN 0"
tran @STEP@ @STOP@
meas tran charge_first INTEG i(vout) FROM=0 TO=@MIDDLE@
meas tran charge_second INTEG i(vout) FROM=@MIDDLE@ TO=@STOP@
echo "MELTPOINT 0 charge_first $&charge_first charge_second $&charge_second"
echo "MELTEND"
quit
.endc
.end
