Fienrx dark offset, signal minus replica

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include awake_chain.sp

.param cj=400f
vdd vdd 0 {vdd}
vref vref 0 {vdd}
Ij vdd junction dc 0
Xchain junction out ref vdd vref vdd awake_chain

.control
op
let offset_mv = (v(out) - v(ref))*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
