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
* the pull goes to the rail opposite the driven output, and the delay ends on the drain current of
* the rail device, because the stack node's charge reaches the output after the cell has let go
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

  * a device's current is kept only when saved, and reset drops the list
  save v(in) i(vsense) @RAIL_FIRST@ @RAIL_SECOND@
  alter cload = $&load_now
  alter vpull dc = 0
@HIGH_DATA@
  tran $&step_now $&stop_now
  meas tran peak_first MAX i(vsense) FROM=@START@ TO=$&stop_now
  let rail_first = abs(@RAIL_FIRST@)
  meas tran drive_first MAX rail_first FROM=0 TO=@START@
  let threshold_first = @SHARE@ * drive_first
  meas tran delay_first TRIG v(in) VAL=@IN_RELEASE@ @RELEASE_EDGE@=1 TARG rail_first VAL=$&threshold_first FALL=1
  echo "MELTPOINT $&k delay_first $&delay_first peak_first $&peak_first"
  alter vpull dc = @VDD@
@LOW_DATA@
  tran $&step_now $&stop_now
  meas tran peak_second MIN i(vsense) FROM=@START@ TO=$&stop_now
  let rail_second = abs(@RAIL_SECOND@)
  meas tran drive_second MAX rail_second FROM=0 TO=@START@
  let threshold_second = @SHARE@ * drive_second
  meas tran delay_second TRIG v(in) VAL=@IN_RELEASE@ @RELEASE_EDGE@=1 TARG rail_second VAL=$&threshold_second FALL=1
  echo "MELTPOINT $&k delay_second $&delay_second peak_second $&peak_second"
  let k = k + 1
end
echo "MELTEND"
quit
.endc
.end
