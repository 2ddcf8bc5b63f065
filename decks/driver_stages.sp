@TITLE@
.include @MODELS@
@NETLIST@
.option temp=@TEMP@

VDD vdd 0 @VDD@
VSS vss 0 0

@BENCHES@

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set appendwrite
rusage
@SWEEPS@
echo "MELTEND"
quit
.endc
.end
