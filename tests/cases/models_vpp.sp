* a capacitor of the legacy discrete part, which the include leaves out
.include @MODELS@

V1 top 0 1.8
X1 top 0 0 sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_shieldl1

.control
set num_threads=1
echo "MELTBEGIN 0"
op
let v = v(top)
echo "MELTPOINT 0 v $&v"
echo "MELTEND"
quit
.endc
.end
