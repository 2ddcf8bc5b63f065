* hand check of melt_inv_1: saturation currents, the transition at the top load and the input charge
.include @MODELS@
.include @NETLIST@
.option temp=25

VDD vdd 0 1.8
VIN in 0 1.8
VOUT out 0 1.8
X1 in 0 0 vdd vdd out melt_inv_1

VRAMP ramp 0 PWL(0 0 50p 0 66.667p 1.8 10n 1.8 10.016667n 0)
X2 ramp 0 0 vdd vdd load melt_inv_1
CLOAD load 0 @LOAD@

.control
set num_threads=1
echo "MELTBEGIN 0"
op
let n_full = -i(vout)
echo "MELTPOINT 0 n_full $&n_full"
alter vout dc = 0.9
op
let n_half = -i(vout)
echo "MELTPOINT 0 n_half $&n_half"
alter vin dc = 0
alter vout dc = 0
op
let p_full = i(vout)
echo "MELTPOINT 0 p_full $&p_full"
alter vout dc = 0.9
op
let p_half = i(vout)
echo "MELTPOINT 0 p_half $&p_half"
tran 0.5p 20n
meas tran fall TRIG v(load) VAL=1.44 FALL=1 TARG v(load) VAL=0.36 FALL=1
meas tran rise TRIG v(load) VAL=0.36 RISE=1 TARG v(load) VAL=1.44 RISE=1
meas tran delay_fall TRIG v(ramp) VAL=0.9 RISE=1 TARG v(load) VAL=0.9 FALL=1
meas tran delay_rise TRIG v(ramp) VAL=0.9 FALL=1 TARG v(load) VAL=0.9 RISE=1
meas tran charge_rise INTEG i(vramp) FROM=0 TO=9n
meas tran charge_fall INTEG i(vramp) FROM=9n TO=20n
echo "MELTPOINT 0 fall $&fall rise $&rise delay_fall $&delay_fall delay_rise $&delay_rise charge_rise $&charge_rise charge_fall $&charge_fall"
echo "MELTEND"
quit
.endc
.end
