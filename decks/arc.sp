@TITLE@
.include @MODELS@
@NETLIST@
.option temp=@TEMP@
.param slew=1e-10 hold=1e-9 start=@START@ ramp={slew/@RISE_SHARE@} fall_ramp={slew/@FALL_SHARE@}

VDD vdd 0 @VDD@
VSS vss 0 0
VIN in 0 PWL(0 0 {start} 0 {start+ramp} @VDD@ {start+ramp+hold} @VDD@ {start+ramp+hold+fall_ramp} 0)
@SIDES@
X1 @CONNECT@ @CELL@
CLOAD out 0 1e-15

.control
set num_threads=1
@VECTORS@
let k = 0
while k < @POINTS@
  echo "MELTBEGIN $&k"
  let slew_now = slews[k]
  let hold_now = holds[k]
  let load_now = loads[k]
  let step_now = steps[k]
  let stop_now = stops[k]
  let middle_now = middles[k]
  alterparam slew = $&slew_now
  alterparam hold = $&hold_now
  reset
  alter cload = $&load_now
  tran $&step_now $&stop_now
  meas tran delay_first TRIG v(in) VAL=@IN_RISE@ RISE=1 TARG v(out) VAL=@FIRST_THRESHOLD@ @FIRST_EDGE@=1
  meas tran delay_second TRIG v(in) VAL=@IN_FALL@ FALL=1 TARG v(out) VAL=@SECOND_THRESHOLD@ @SECOND_EDGE@=1
  meas tran slew_first TRIG v(out) VAL=@FIRST_FROM@ @FIRST_EDGE@=1 TARG v(out) VAL=@FIRST_TO@ @FIRST_EDGE@=1
  meas tran slew_second TRIG v(out) VAL=@SECOND_FROM@ @SECOND_EDGE@=1 TARG v(out) VAL=@SECOND_TO@ @SECOND_EDGE@=1
  meas tran charge_first INTEG i(vin) FROM=0 TO=$&middle_now
  meas tran charge_second INTEG i(vin) FROM=$&middle_now TO=$&stop_now
  echo "MELTPOINT $&k delay_first $&delay_first delay_second $&delay_second slew_first $&slew_first slew_second $&slew_second charge_first $&charge_first charge_second $&charge_second"
  let k = k + 1
end
echo "MELTEND"
quit
.endc
.end
