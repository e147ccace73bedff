Fienrx output follower, bandwidth from in to out

.include ../circuits/sf_buffer.sp
.include la_input.sp

* BIAS
* in sits on a diode of the Rf stage's PMOS at its current, near y, and nb on the bias block's
* mirror master at 20 uA, so the follower runs at its own level and current at every corner.
vdd vdd 0 {vdd}
Iy level 0 0.82m
XMlevel level level vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=120 ps=144.1
Inb vdd nb 20u
XMmaster nb nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=8 ps=13.74

* BUFFERS
* As in the top, awake: the clamp open, hold on the reference buffer's follower. A controlled
* source copies the level onto in, so that in's AC current does not move the level.
Ein in step level 0 1
Vstep step 0 dc 0 ac 1
Xbuffer in out nb 0 vdd ref_follower out_follower 0 vdd 0 sf_buffer
Xbuffer_ref level ref nb 0 vdd ref_follower ref_follower 0 vdd 0 sf_buffer
Xla out vdd la_input
Xla_ref ref vdd la_input

.control
save in out
ac dec 50 10meg 100g
let gain = vm(out)/vm(in)
meas ac gain_lf find gain at=10meg
let edge = gain_lf/sqrt(2)
meas ac bw when gain=edge fall=1
let bw_ghz = bw/1e9
echo "bw_ghz = $&bw_ghz"
.endc
.end
