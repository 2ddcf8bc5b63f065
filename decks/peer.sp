@TITLE@
@DRIVE@

@CIRCUIT@

.options @SOLVER@ minbreak=@MINBREAK@
.tran @STEP@ @STOP@ 0 @STEP@

.control
set num_threads=1
set numdgt=16
set wr_singlescale
set wr_vecnames
stop after @MOST_POINTS@
run
linearize
wrdata nodes.txt @VECTORS@
rusage all
echo "MELTEND"
quit
.endc
.end
