* Source-follower output buffer with clamp

.subckt sf_buffer in out nb clamp clamp_n hold pd vdd vss

* FOLLOWER
XM7 vdd in source source sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=120 ps=137.5 ; lvt at 2.5 uA/um in an isolated p-well, body on its source: the least V_GS, so a one at ss_cold still leaves the sink in saturation
XM8 source nb vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=60 ad=17.4 as=17.98 pd=120 ps=142  ; 15 times the nb master, 300 uA: the LA input needs no more

* OUTPUT SWITCH
* The clamp cuts out from its follower and ties it to hold, which the top joins to ref. The reference
* buffer's clamp is tied open, so ref stays on its own follower and one follower drives both outputs
* towards the dark level. The signal follower runs on, so y sees no step when the clamp opens.
XM9 out open source vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 70 to 250 Ohm with XM10 over the output range
XM10 out clamp source vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* CLAMP
* XM9 takes its gate from a local inverter of clamp rather than from clamp_n, which rises before clamp falls.
* The tie then lets go before the outputs reach their followers.
XM11 out clamp hold vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; as wide as the output switch: out follows ref within a mV while the reference follower slews at release
XM12 out clamp_n hold vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM13 open clamp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 open clamp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* POWER-DOWN LEVEL
XM15 source pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; the sink is off in power-down, so this holds both outputs at vss rather than leaving them floating

* WIRE ESTIMATE
Cw1 out vss 20f
Cw2 in vss 10f
.ends sf_buffer
