* Fienrx front end

.subckt fienrx_analog in out ref iref pd cancel rssi fast fast_n clamp clamp_n vdd vss
Xcore in y yr pb pbb vcore vss core
Xcancel in y yr control control cancel rssi fast fast_n pd nb vcore vdd vss cancel
Xbuffer y out nb clamp clamp_n ref_follower out_follower pd vdd vss sf_buffer
Xbuffer_ref yr ref nb vss vdd ref_follower ref_follower pd vdd vss sf_buffer
Xbias iref pd fast fast_n nb pb pbb vcore vdd vss bias
.ends fienrx_analog

.subckt fienrx in out ref iref clk pd cancel ready rssi vdd vss
Xanalog in out ref iref pd cancel rssi fast fast_n clamp clamp_n vdd vss fienrx_analog
Xsequencer clamp clamp_n clk fast fast_n pd ready vss vdd sequencer

* DECOUPLING
XCdecouple vss vdd vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 m=80 ad=4.64 as=6.96 pd=32 ps=50.8 ; 80 pF of gate on vdd, so the clock's supply current stays on the chip
.ends fienrx
