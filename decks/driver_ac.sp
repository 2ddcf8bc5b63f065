@TITLE@
.include @MODELS@
@NETLIST@
.option temp=@TEMP@

VDD vdd 0 @VDD@
VSS vss 0 0

* the gate swings in the copies of side g, the output in those of side o
VGG gate_g 0 0 ac 1
VOG out_g 0 0 ac 0
VGO gate_o 0 0 ac 0
VOO out_o 0 0 ac 1

@BENCHES@

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set appendwrite
echo "MELTBEGIN 0"
@LOOP@
echo "MELTPOINT 0 points $&row"
rusage
echo "MELTEND"
quit
.endc
.end
