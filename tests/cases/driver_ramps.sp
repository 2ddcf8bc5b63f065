* second simulation of the capacitances of melt_inv_1 at 0 V in and 0.9 V out
.include @MODELS@
.include @NETLIST@
.option temp=25

VDD vdd 0 1.8

* the output ramped up and down through 0.9 V at 18 V/ns, the gate held at 0 V
VGN gn 0 0
VON on 0 PWL(0 0.7 1n 0.7 1.0222222n 1.1 2n 1.1 2.0222222n 0.7)
VSN pn on 0
XN gn 0 0 vdd vdd pn melt_inv_1

* the gate ramped up and down through 0 V at 18 V/ns, the output held at 0.9 V
VGG gg 0 PWL(0 -0.2 1n -0.2 1.0222222n 0.2 2n 0.2 2.0222222n -0.2)
VOG og 0 0.9
VSG pg og 0
XG gg 0 0 vdd vdd pg melt_inv_1

.control
set num_threads=1
echo "MELTBEGIN 0"
tran 0.1p 2.5n 0 0.1p
meas tran node_up FIND i(vsn) AT=1.0111111n
meas tran node_down FIND i(vsn) AT=2.0111111n
meas tran gate_up FIND i(vsg) AT=1.0111111n
meas tran gate_down FIND i(vsg) AT=2.0111111n
echo "MELTPOINT 0 node_up $&node_up node_down $&node_down gate_up $&gate_up gate_down $&gate_down"
echo "MELTEND"
quit
.endc
.end
