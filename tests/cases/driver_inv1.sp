* driver model check of melt_inv_1: pull-up current at half the supply, and 50 % delays into 5 fF at a 100 ps slew
.include @MODELS@
.include @NETLIST@
.option temp=25

VDD vdd 0 1.8
VIN in 0 0
VOUT out 0 0.9
X1 in 0 0 vdd vdd out melt_inv_1

VRAMP ramp 0 PWL(0 0 100p 0 266.6667p 1.8 3n 1.8 3.1666667n 0)
X2 ramp 0 0 vdd vdd load melt_inv_1
CLOAD load 0 5f

.control
set num_threads=1
echo "MELTBEGIN 0"
op
let pull_up = i(vout)
echo "MELTPOINT 0 pull_up $&pull_up"
tran 0.1p 6n 0 0.1p
meas tran fall TRIG v(ramp) VAL=0.9 RISE=1 TARG v(load) VAL=0.9 FALL=1
meas tran rise TRIG v(ramp) VAL=0.9 FALL=1 TARG v(load) VAL=0.9 RISE=1
echo "MELTPOINT 0 fall $&fall rise $&rise"
echo "MELTEND"
quit
.endc
.end
