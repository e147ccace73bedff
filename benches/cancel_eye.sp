Fienrx 1 Gb/s PRBS7 eye with cancel high, from an awake operating point

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include awake_chain.sp
.include prbs7_mean.sp

.param cj=400f
.param average=500u

* The pattern source idles at its own mean (64 ones in 127 of 40 uA), so the operating point is
* the chain settled at the average photocurrent, and the loop sees no step when the bits start.
vdd vdd 0 {vdd}
vref vref 0 {vdd}
Ibase vdd junction dc {average - 20.1575u}
Xchain junction out ref vdd vref vdd awake_chain enable=1

* A maximum step of 20 ps stopped ngspice at a pattern edge with a time step too small, so it is 10 ps.
.option klu
.control
save out ref pattern
tran 20p 150n 0 10p
linearize out ref pattern
let level = v(ref) - v(out)
let expected = v(pattern)
let first = 1000
source $ROOT/benches/eye_scan.ctl
.endc
.end
