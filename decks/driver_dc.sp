@TITLE@
.include @MODELS@
@NETLIST@
.option temp=@TEMP@

VDD vdd 0 @VDD@
VSS vss 0 0
VG gate 0 0
VOUT out 0 0

@BENCHES@

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
echo "MELTBEGIN 0"
dc VOUT @LOW@ @HIGH@ @STEP@ VG @LOW@ @HIGH@ @STEP@
let points = length(v(out))
echo "MELTPOINT 0 points $&points"
wrdata current.txt v(gate) v(out) @CURRENTS@
rusage
echo "MELTEND"
quit
.endc
.end
