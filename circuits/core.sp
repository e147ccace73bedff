* Input stage, feedback stage and replica

.include rgc.sp
.include tia_stage.sp
.include replica.sp

.subckt core in y yr pb pbb vcore vss
Xrgc in in x pbb vcore vss rgc
Xtia x x y pb vcore vss tia_stage
Xreplica inr inr xr xr yr pb pbb vcore vss replica

* DEEP N-WELL BIAS
* The deep n-well under both M1 wells couples to in and inr. It is fed from vcore through a low-pass so
* that supply ripple stays off the input.
XRW vcore dnw vss sky130_fd_pr__res_high_po_0p35 l=20     ; about 20 kOhm
XCW dnw vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16           ; 0.5 pF, 10 ns with XRW, and back within the wake-up
.ends core
