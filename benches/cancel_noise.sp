Fienrx input-referred noise current with cancel low and high, dark

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include awake_chain.sp

.param cj=400f

* Two chains on one supply, identical but for the cancel pin. Each is driven and read on its own.
vdd vdd 0 {vdd}
vref vref 0 {vdd}
Ij_low vdd junction_low dc 0 ac 1
Ij_high vdd junction_high dc 0 ac 1
Xlow junction_low out_low ref_low vdd vref vdd awake_chain enable=0
Xhigh junction_high out_high ref_high vdd vref vdd awake_chain enable=1

.control
ac lin 1 1meg 1meg
let zt_low = vm(out_low, ref_low)
let zt_high = vm(out_high, ref_high)
noise v(out_low, ref_low) Ij_low dec 20 10k 500meg 1
setplot noise2
let in_low_na = onoise_total/ac1.zt_low*1e9
noise v(out_high, ref_high) Ij_high dec 20 10k 500meg 1
setplot noise4
let in_high_na = onoise_total/ac1.zt_high*1e9
let noise_ratio = in_high_na/noise2.in_low_na
echo "in_low_na = $&noise2.in_low_na"
echo "in_high_na = $&in_high_na"
echo "noise_ratio = $&noise_ratio"
.endc
.end
