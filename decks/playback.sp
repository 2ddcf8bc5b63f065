@TITLE@
.include @MODELS@
@NETLIST@
.option temp=@TEMP@
.param slew=@SLEW@ half=@HALF@ start=@START@ rise_ramp={slew/@RISE_SHARE@} fall_ramp={slew/@FALL_SHARE@}

VDD vdd 0 @VDD@
VSS vss 0 0

@BENCH@

.control
set num_threads=1
echo "MELTBEGIN 0"
save v(@INPUT@) v(far)
stop after @MOST_POINTS@
tran @STEP@ @STOP@ 0 @STEP@
let simulated = time[length(time) - 1]
echo "MELTPOINT 0 simulated $&simulated"
meas tran delay_first TRIG v(@INPUT@) VAL=@IN_RISE@ RISE=1 TARG v(far) VAL=@FIRST_THRESHOLD@ @FIRST_EDGE@=1
echo "MELTPOINT 0 delay_first $&delay_first"
meas tran slew_first TRIG v(far) VAL=@FIRST_FROM@ @FIRST_EDGE@=1 TARG v(far) VAL=@FIRST_TO@ @FIRST_EDGE@=1
echo "MELTPOINT 0 slew_first $&slew_first"
meas tran settled_first FIND v(far) AT=@MIDDLE@
echo "MELTPOINT 0 settled_first $&settled_first"
meas tran delay_second TRIG v(@INPUT@) VAL=@IN_FALL@ TD=@MIDDLE@ FALL=1 TARG v(far) VAL=@SECOND_THRESHOLD@ TD=@MIDDLE@ @SECOND_EDGE@=1
echo "MELTPOINT 0 delay_second $&delay_second"
meas tran slew_second TRIG v(far) VAL=@SECOND_FROM@ TD=@MIDDLE@ @SECOND_EDGE@=1 TARG v(far) VAL=@SECOND_TO@ TD=@MIDDLE@ @SECOND_EDGE@=1
echo "MELTPOINT 0 slew_second $&slew_second"
meas tran settled_second FIND v(far) AT=@END@
echo "MELTPOINT 0 settled_second $&settled_second"
echo "MELTEND"
quit
.endc
.end
