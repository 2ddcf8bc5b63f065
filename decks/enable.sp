@TITLE@
.include @MODELS@
@NETLIST@
.option temp=@TEMP@
.param start=1e-9 enable_ramp=1e-10 release_ramp=1e-10 second=2e-9

VDD vdd 0 @VDD@
VSS vss 0 0
* each enabling edge starts from the disabled steady state: the operating point with the enable
* pin released, the data at the level that the output goes to and the output held at the rail
* that it leaves; the output is let go before the edge, and released again after it
VIN in 0 PWL(0 @RELEASED@ {start} @RELEASED@ {start+enable_ramp} @DRIVEN@ {second} @DRIVEN@
+ {second+release_ramp} @RELEASED@)
@SIDES@

VRAIL rail 0 0
VHOLD hold 0 PWL(0 1 @LET_GO@ 1 {@LET_GO@+1e-12} 0)
SHOLD out rail hold 0 melt_hold
.model melt_hold sw vt=0.5 vh=0.1 ron=1 roff=1e12

X1 @CONNECT@ @CELL@
CLOAD out 0 1e-15

.control
set num_threads=1
@VECTORS@
let k = 0
while k < @POINTS@
  echo "MELTBEGIN $&k"
  let enable_now = enable_ramps[k]
  let release_now = release_ramps[k]
  let start_now = starts[k]
  let second_now = seconds[k]
  let load_now = loads[k]
  let step_now = steps[k]
  let stop_now = stops[k]
  alterparam enable_ramp = $&enable_now
  alterparam release_ramp = $&release_now
  alterparam start = $&start_now
  alterparam second = $&second_now
  reset
  alter cload = $&load_now

  * each transient makes a plot of its own, so its measurements are printed before the next one
  alter vrail dc = 0
@HIGH_DATA@
  tran $&step_now $&stop_now
  meas tran delay_first TRIG v(in) VAL=@IN_ENABLE@ @ENABLE_EDGE@=1 TARG v(out) VAL=@OUT_RISE@ TD=$&start_now RISE=1
  meas tran slew_first TRIG v(out) VAL=@LOW_RISE@ TD=$&start_now RISE=1 TARG v(out) VAL=@HIGH_RISE@ TD=$&start_now RISE=1
  meas tran charge_first INTEG i(vin) FROM=@LET_GO@ TO=$&second_now
  meas tran charge_second INTEG i(vin) FROM=$&second_now TO=$&stop_now
  echo "MELTPOINT $&k delay_first $&delay_first slew_first $&slew_first charge_first $&charge_first charge_second $&charge_second"
  alter vrail dc = @VDD@
@LOW_DATA@
  tran $&step_now $&second_now
  meas tran delay_second TRIG v(in) VAL=@IN_ENABLE@ @ENABLE_EDGE@=1 TARG v(out) VAL=@OUT_FALL@ TD=$&start_now FALL=1
  meas tran slew_second TRIG v(out) VAL=@HIGH_FALL@ TD=$&start_now FALL=1 TARG v(out) VAL=@LOW_FALL@ TD=$&start_now FALL=1
  echo "MELTPOINT $&k delay_second $&delay_second slew_second $&slew_second"
  let k = k + 1
end
echo "MELTEND"
quit
.endc
.end
