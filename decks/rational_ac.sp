@TITLE@
@CIRCUIT@

@SOURCES@

.control
set num_threads=1
set numdgt=16
set appendwrite
@STEPS@
echo "MELTEND"
quit
.endc
.end
