@TITLE@
.include @MODELS@
@NETLIST@
.option temp=@TEMP@
.param start=1e-9 enable_ramp=1e-10 release_ramp=1e-10 second=2e-9 third=3e-9 change=2.3e-9 hold_from=2.4e-9 let_go=2.9e-9
.param released_first=@RELEASED_FIRST@ held_first=0.2e-9 change_first=0.4e-9 let_go_first=0.9e-9

VDD vdd 0 @VDD@
VSS vss 0 0
* the cell first drives the output to the rail that the first enabling edge starts from, so that
* both edges start with the charge that the cell last left on its stack nodes
VIN in 0 PWL(0 @DRIVEN@ {released_first} @DRIVEN@ {released_first+release_ramp} @RELEASED@ {start} @RELEASED@
+ {start+enable_ramp} @DRIVEN@ {second} @DRIVEN@ {second+release_ramp} @RELEASED@ {third} @RELEASED@ {third+enable_ramp} @DRIVEN@)
@SIDES@

* the released output is held at the rail that it leaves when enabled, and let go before each enabling edge
VRAIL rail 0 PWL(0 0 {change} 0 {change+10e-12} @VDD@)
VHOLD hold 0 PWL(0 0 {held_first} 0 {held_first+1e-12} 1 {let_go_first} 1 {let_go_first+1e-12} 0
+ {hold_from} 0 {hold_from+1e-12} 1 {let_go} 1 {let_go+1e-12} 0)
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
  let second_now = seconds[k]
  let third_now = thirds[k]
  let change_now = changes[k]
  let hold_now = hold_froms[k]
  let let_go_now = let_gos[k]
  let start_now = starts[k]
  let held_first_now = held_firsts[k]
  let change_first_now = change_firsts[k]
  let let_go_first_now = let_go_firsts[k]
  let load_now = loads[k]
  let step_now = steps[k]
  let stop_now = stops[k]
  alterparam enable_ramp = $&enable_now
  alterparam release_ramp = $&release_now
  alterparam second = $&second_now
  alterparam third = $&third_now
  alterparam change = $&change_now
  alterparam hold_from = $&hold_now
  alterparam let_go = $&let_go_now
  alterparam start = $&start_now
  alterparam held_first = $&held_first_now
  alterparam change_first = $&change_first_now
  alterparam let_go_first = $&let_go_first_now
  reset
  alter cload = $&load_now
  tran $&step_now $&stop_now
  meas tran delay_first TRIG v(in) VAL=@IN_ENABLE@ @ENABLE_EDGE@=1 TARG v(out) VAL=@OUT_RISE@ TD=$&start_now RISE=1
  meas tran delay_second TRIG v(in) VAL=@IN_ENABLE@ @ENABLE_EDGE@=2 TARG v(out) VAL=@OUT_FALL@ TD=$&third_now FALL=1
  meas tran slew_first TRIG v(out) VAL=@LOW_RISE@ TD=$&start_now RISE=1 TARG v(out) VAL=@HIGH_RISE@ TD=$&start_now RISE=1
  meas tran slew_second TRIG v(out) VAL=@HIGH_FALL@ TD=$&third_now FALL=1 TARG v(out) VAL=@LOW_FALL@ TD=$&third_now FALL=1
  meas tran charge_first INTEG i(vin) FROM=$&let_go_first_now TO=$&second_now
  meas tran charge_second INTEG i(vin) FROM=$&second_now TO=$&third_now
  echo "MELTPOINT $&k delay_first $&delay_first delay_second $&delay_second slew_first $&slew_first slew_second $&slew_second charge_first $&charge_first charge_second $&charge_second"
  let k = k + 1
end
echo "MELTEND"
quit
.endc
.end
