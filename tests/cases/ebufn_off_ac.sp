* melt_ebufn_1 released output: AC at the pin
.include @MODELS@
.include @NETLIST@
.option temp=25

VDD vdd 0 @VDD@
VA a 0 0
VTE te_b 0 @VDD@
VPIN z 0 DC 0 AC 1
X1 a te_b 0 0 vdd vdd z melt_ebufn_1

.control
set num_threads=1
let k = 0
while k <= @STEPS@
  echo "MELTBEGIN $&k"
  let bias = k * @VDD@ / @STEPS@
  alter vpin dc = $&bias
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let admittance = -i(vpin)
  let conductance = real(admittance)
  let capacitance = imag(admittance) / (2 * pi * @FREQUENCY@)
  echo "MELTPOINT $&k bias $&bias conductance $&conductance capacitance $&capacitance"
  let k = k + 1
end
echo "MELTEND"
quit
.endc
.end
