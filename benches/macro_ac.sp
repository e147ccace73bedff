Fienrx macro, junction current to out - ref

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp

.param cj=400f
vdd vdd 0 {vdd}
vref vref 0 {vdd}
Vclk clk 0 0
Vpd pd 0 0
Ij vdd junction dc 0 ac 1
Xreference iref vdd vref reference
Xdetector in junction vdd detector
Xdut in out ref iref clk pd ready vdd 0 fienrx
Xla out vdd la_input
Xla_ref ref vdd la_input

* The operating point has no history, so the sequencer's flip-flops are steered to the state that
* ready leaves them in: clamp open and fast low. clamp_v shows that they stayed there.
.nodeset v(xdut.clamp)=0 v(xdut.clamp_n)={vdd} v(xdut.fast)=0 v(xdut.fast_n)={vdd}

.control
save out ref xdut.clamp
op
let clamp_v = v(xdut.clamp)
echo "clamp_v = $&clamp_v"
ac dec 50 1meg 10g
let zt = vm(out, ref)
meas ac zt_lf find zt at=1meg
let edge = zt_lf/sqrt(2)
meas ac bw when zt=edge fall=1
let zt_dbohm = 20*log10(zt_lf)
let bw_mhz = bw/1e6
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
.endc
.end
