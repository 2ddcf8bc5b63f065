@TITLE@
.include @MODELS@
@NETLIST@
.option temp=@TEMP@
.param start=@START@ release_ramp=1e-10

VDD vdd 0 @VDD@
VSS vss 0 0
VIN in 0 PWL(0 @DRIVEN@ {start} @DRIVEN@ {start+release_ramp} @RELEASED@)
@SIDES@

* each transient makes a plot of its own, so its measurements are printed before the next one
* the pull goes to the rail opposite the driven output
VPULL pull 0 0
RPULL out pull @PULL@
VSENSE pin out 0

X1 @CONNECT@ @CELL@
CLOAD out 0 1e-15

.control
set num_threads=1
@VECTORS@
let k = 0
while k < @POINTS@
  echo "MELTBEGIN $&k"
  let release_now = release_ramps[k]
  let load_now = loads[k]
  let step_now = steps[k]
  let stop_now = stops[k]
  alterparam release_ramp = $&release_now
  reset
  alter cload = $&load_now
  alter vpull dc = 0
@HIGH_DATA@
  tran $&step_now $&stop_now
  meas tran peak_first MAX i(vsense) FROM=@START@ TO=$&stop_now
  let threshold_first = @SHARE@ * peak_first
  meas tran delay_first TRIG v(in) VAL=@IN_RELEASE@ @RELEASE_EDGE@=1 TARG i(vsense) VAL=$&threshold_first FALL=1
  echo "MELTPOINT $&k delay_first $&delay_first peak_first $&peak_first"
  alter vpull dc = @VDD@
@LOW_DATA@
  tran $&step_now $&stop_now
  meas tran peak_second MIN i(vsense) FROM=@START@ TO=$&stop_now
  let threshold_second = @SHARE@ * peak_second
  meas tran delay_second TRIG v(in) VAL=@IN_RELEASE@ @RELEASE_EDGE@=1 TARG i(vsense) VAL=$&threshold_second RISE=1
  echo "MELTPOINT $&k delay_second $&delay_second peak_second $&peak_second"
  let k = k + 1
end
echo "MELTEND"
quit
.endc
.end
