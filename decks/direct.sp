@TITLE@
.include @MODELS@
@NETLIST@
.option temp=@TEMP@
.param slew=1e-10 half=5e-9 start=@START@ rise_ramp={slew/@RISE_SHARE@} fall_ramp={slew/@FALL_SHARE@}@PARAMS@

VDD vdd 0 @VDD@
VSS vss 0 0

* a released output is held at the rail that it leaves, and let go before the enabling edge
VHOLD hold 0 PWL(0 1 {start/2} 1 {start/2+1e-12} 0)
.model melt_hold sw vt=0.5 vh=0.1 ron=1 roff=1e12

@BENCHES@

.control
set num_threads=1
@VECTORS@
@LOADED@let k = 0
while k < @POINTS@
  echo "MELTBEGIN $&k"
  let slew_now = slews[k]
  let half_now = halves[k]
  let step_now = steps[k]
  let stop_now = stops[k]
  let from_now = @START@
  let middle_now = middles[k]
  let to_now = ends[k]
  alterparam slew = $&slew_now
  alterparam half = $&half_now@ALTERS@
  reset
@SAVES@
  tran $&step_now $&stop_now 0 $&step_now
  let simulated = time[length(time) - 1]
  echo "MELTPOINT $&k simulated $&simulated"
@MEASURES@
  destroy all
  let k = k + 1
end
@USAGE@echo "MELTEND"
quit
.endc
.end
