@TITLE@
.include @MODELS@
@NETLIST@
.option temp=@TEMP@
.param slew=1e-10 half=5e-9 load=1e-15 start=@START@ rise_ramp={slew/@RISE_SHARE@} fall_ramp={slew/@FALL_SHARE@}

VDD vdd 0 @VDD@
VSS vss 0 0

* a released output is held at the rail that it leaves, and let go before the enabling edge
VHOLD hold 0 PWL(0 1 {start/2} 1 {start/2+1e-12} 0)
.model melt_hold sw vt=0.5 vh=0.1 ron=1 roff=1e12

@BENCHES@

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
@POINTS@
rusage
echo "MELTEND"
quit
.endc
.end
