* an RC of 253 time points to 20 ns, stopped at a limit of time points
V1 a 0 PULSE(0 1 1n 1p 1p 5n 10n)
R1 a b 1k
C1 b 0 1e-16
R2 b c 1k
C2 c 0 1p
.control
set num_threads=1
echo "MELTBEGIN 0"
stop after @MOST_POINTS@
tran 0.1n 20n
let simulated = time[length(time) - 1]
echo "MELTPOINT 0 simulated $&simulated"
echo "MELTEND"
quit
.endc
.end
