Fienrx input-referred noise current

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include awake_chain.sp

.param iph=0

vdd vdd 0 {vdd}
vref vref 0 {vdd}
Ij vdd junction dc {iph} ac 1
Xchain junction out ref vdd vref vdd awake_chain

.control
ac lin 1 1meg 1meg
let zt_lf = vm(out,ref)
noise v(out,ref) Ij dec 20 10k 500meg 1
setplot noise2
let in_rms_na = onoise_total/ac1.zt_lf*1e9
echo "in_rms_na = $&in_rms_na"
print all > noise_contributions.log
.endc
.end
