* runner case: RC step, three points
V1 in 0 PWL(0 0 1n 0 1.01n 1)
R1 in out 1k
C1 out 0 1p

.control
set num_threads=1
let values = vector(3)
let values[0] = 1e-12
let values[1] = @SECOND@
let values[2] = 3e-12
let k = 0
while k < 3
  echo "MELTBEGIN $&k"
  let c = values[k]
  alter c1 = $&c
  tran 1p 20n
  meas tran rise TRIG v(out) VAL=0.2 RISE=1 TARG v(out) VAL=0.8 RISE=1
  echo "MELTPOINT $&k rise $&rise"
  let k = k + 1
end
echo "MELTEND"
quit
.endc
.end
