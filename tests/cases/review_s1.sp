S1 melt_inv_8 peak output current vs lumped load
.include @MODELS@
.include @NETLIST@
.temp 25
.option method=gear

vdd vpwr 0 1.8
* 100 MHz square wave, 167 ps full ramp (100 ps 20-80 %)
va a 0 pulse(0 1.8 1n 167p 167p 4.833n 10n)
xdut a 0 0 vpwr vpwr y melt_inv_8
vsense y yc 0
cload yc 0 6f

.control
set num_threads=1
foreach load 6f 10f 15f 25f 50f 100f 200f 300f 1000f
  alter cload $load
  tran 1p 30n 0 5p
  meas tran imax max i(vsense) from=20n to=30n
  meas tran imin min i(vsense) from=20n to=30n
  meas tran irms rms i(vsense) from=20n to=30n
  echo "RESULT load=$load imax=$&imax imin=$&imin irms=$&irms"
  destroy all
end
quit
.endc
.end
