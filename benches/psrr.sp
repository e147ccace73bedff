Fienrx supply rejection, vdd to out minus ref

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include awake_chain.sp

* The reference's diode sits on the rippling vdd like its output device, so iref stays put and the figure
* is the front end's own.
.param cj=400f
.param iph=0
vdd vdd 0 dc {vdd} ac 1
vwell well 0 dc {vdd} ac 0
Ij vdd junction dc {iph}
Xchain junction out ref vdd vdd well awake_chain

.control
save out ref
ac dec 20 1meg 1g
let gain = vm(out, ref)
meas ac supply_gain_10m find gain at=10meg
meas ac supply_gain_100m find gain at=100meg
let out_gain = vm(out)
meas ac out_gain_100m find out_gain at=100meg
wrdata supply_gain.txt v(out) - v(ref)

* WELL ON VDD
alter @vwell[acmag] = 1
ac dec 20 1meg 1g
let gain = vm(out, ref)
meas ac supply_gain_well_10m find gain at=10meg
meas ac supply_gain_well_100m find gain at=100meg
wrdata supply_gain_well.txt v(out) - v(ref)
.endc
.end
