* second simulation of melt_inv_4 driving met1_300 with the neighbour held low, both far ends on melt_inv_1
.include @MODELS@
.include @DRIVER@
.include @RECEIVER@
.include @NET@
.option temp=25

VDD vdd 0 1.8

* 100 ps from 20 % to 80 %, so the full ramp takes 166.67 ps
VIN a 0 PWL(0 0 0.3n 0 0.46667n 1.8 3.3n 1.8 3.46667n 0)

XDRIVE a 0 0 vdd vdd v0 melt_inv_4
XNET v0 v50 n0 n50 met1_300
XHOLD vdd 0 0 vdd vdd n0 melt_inv_1
XVICTIM v50 0 0 vdd vdd victim_out melt_inv_1
XNEIGHBOUR n50 0 0 vdd vdd neighbour_out melt_inv_1

.tran 1p 6.5n
.meas tran delay_fall TRIG v(a) VAL=0.9 RISE=1 TARG v(v50) VAL=0.9 FALL=1
.meas tran delay_rise TRIG v(a) VAL=0.9 FALL=1 TARG v(v50) VAL=0.9 RISE=1
.meas tran slew_fall TRIG v(v50) VAL=1.44 FALL=1 TARG v(v50) VAL=0.36 FALL=1
.meas tran slew_rise TRIG v(v50) VAL=0.36 RISE=1 TARG v(v50) VAL=1.44 RISE=1

.control
set num_threads=1
run
echo "MELTEND"
quit
.endc
.end
