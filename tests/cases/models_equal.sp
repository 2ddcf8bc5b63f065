* @CELL@ with @KIND@: one transient of both edges
@MODELS@
.include @NETLIST@
.option temp=@TEMP@

VDD vdd 0 @VDD@
VIN in 0 PWL(0 0 100p 0 @RISEN@ @VDD@ 2n @VDD@ @FALLEN@ 0)
@INSTANCE@
CLOAD out 0 5f

.control
set num_threads=1
set numdgt=15
set wr_singlescale
echo "MELTBEGIN 0"
tran 0.5p 4n
wrdata output.txt v(out)
meas tran delay_first TRIG v(in) VAL=@IN_RISE@ RISE=1 TARG v(out) VAL=@FIRST_THRESHOLD@ @FIRST_EDGE@=1
meas tran delay_second TRIG v(in) VAL=@IN_FALL@ FALL=1 TARG v(out) VAL=@SECOND_THRESHOLD@ @SECOND_EDGE@=1
meas tran slew_first TRIG v(out) VAL=@FIRST_FROM@ @FIRST_EDGE@=1 TARG v(out) VAL=@FIRST_TO@ @FIRST_EDGE@=1
meas tran slew_second TRIG v(out) VAL=@SECOND_FROM@ @SECOND_EDGE@=1 TARG v(out) VAL=@SECOND_TO@ @SECOND_EDGE@=1
print delay_first delay_second slew_first slew_second
echo "MELTEND"
quit
.endc
.end
