S2 melt_inv_8 RMS current, lumped 400 fF vs distributed 2.4 mm met1 wire
.include @MODELS@
.include @NETLIST@
.temp 25
.option method=gear

vdd vpwr 0 1.8
va a 0 pulse(0 1.8 1n 167p 167p 4.833n 10n)

* lumped load
xlump a 0 0 vpwr vpwr yl melt_inv_8
vlump yl ylc 0
clump ylc 0 400f

* wire of 50 pi sections, 42 ohm and 8 fF each (2100 ohm, 400 fF total)
xwire a 0 0 vpwr vpwr yw melt_inv_8
vwire yw w0 0
cw0 w0 0 4f
vseg1 w0 w0s 0
rw1 w0s w1 42
cw1 w1 0 8f
rw2 w1 w2 42
cw2 w2 0 8f
rw3 w2 w3 42
cw3 w3 0 8f
rw4 w3 w4 42
cw4 w4 0 8f
rw5 w4 w5 42
cw5 w5 0 8f
rw6 w5 w6 42
cw6 w6 0 8f
rw7 w6 w7 42
cw7 w7 0 8f
rw8 w7 w8 42
cw8 w8 0 8f
rw9 w8 w9 42
cw9 w9 0 8f
rw10 w9 w10 42
cw10 w10 0 8f
rw11 w10 w11 42
cw11 w11 0 8f
rw12 w11 w12 42
cw12 w12 0 8f
rw13 w12 w13 42
cw13 w13 0 8f
rw14 w13 w14 42
cw14 w14 0 8f
rw15 w14 w15 42
cw15 w15 0 8f
rw16 w15 w16 42
cw16 w16 0 8f
rw17 w16 w17 42
cw17 w17 0 8f
rw18 w17 w18 42
cw18 w18 0 8f
rw19 w18 w19 42
cw19 w19 0 8f
rw20 w19 w20 42
cw20 w20 0 8f
rw21 w20 w21 42
cw21 w21 0 8f
rw22 w21 w22 42
cw22 w22 0 8f
rw23 w22 w23 42
cw23 w23 0 8f
rw24 w23 w24 42
cw24 w24 0 8f
rw25 w24 w25 42
cw25 w25 0 8f
rw26 w25 w26 42
cw26 w26 0 8f
rw27 w26 w27 42
cw27 w27 0 8f
rw28 w27 w28 42
cw28 w28 0 8f
rw29 w28 w29 42
cw29 w29 0 8f
rw30 w29 w30 42
cw30 w30 0 8f
rw31 w30 w31 42
cw31 w31 0 8f
rw32 w31 w32 42
cw32 w32 0 8f
rw33 w32 w33 42
cw33 w33 0 8f
rw34 w33 w34 42
cw34 w34 0 8f
rw35 w34 w35 42
cw35 w35 0 8f
rw36 w35 w36 42
cw36 w36 0 8f
rw37 w36 w37 42
cw37 w37 0 8f
rw38 w37 w38 42
cw38 w38 0 8f
rw39 w38 w39 42
cw39 w39 0 8f
rw40 w39 w40 42
cw40 w40 0 8f
rw41 w40 w41 42
cw41 w41 0 8f
rw42 w41 w42 42
cw42 w42 0 8f
rw43 w42 w43 42
cw43 w43 0 8f
rw44 w43 w44 42
cw44 w44 0 8f
rw45 w44 w45 42
cw45 w45 0 8f
rw46 w45 w46 42
cw46 w46 0 8f
rw47 w46 w47 42
cw47 w47 0 8f
rw48 w47 w48 42
cw48 w48 0 8f
rw49 w48 w49 42
cw49 w49 0 8f
rw50 w49 w50 42
cw50 w50 0 4f

.control
set num_threads=1
tran 1p 30n 0 5p
meas tran lump_rms rms i(vlump) from=20n to=30n
meas tran lump_max max i(vlump) from=20n to=30n
meas tran lump_min min i(vlump) from=20n to=30n
meas tran drv_rms rms i(vwire) from=20n to=30n
meas tran drv_max max i(vwire) from=20n to=30n
meas tran drv_min min i(vwire) from=20n to=30n
meas tran seg_rms rms i(vseg1) from=20n to=30n
meas tran seg_max max i(vseg1) from=20n to=30n
meas tran seg_min min i(vseg1) from=20n to=30n
meas tran far_rise trig v(a) val=0.9 rise=3 targ v(w50) val=0.9 fall=3
meas tran lump_rise trig v(a) val=0.9 rise=3 targ v(yl) val=0.9 fall=3
meas tran lump_t1090 trig v(yl) val=0.18 rise=2 targ v(yl) val=1.62 rise=2
meas tran far_t1090 trig v(w50) val=0.18 rise=2 targ v(w50) val=1.62 rise=2
quit
.endc
.end
