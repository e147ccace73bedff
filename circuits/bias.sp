* Bias lines with power-down header and fast start

.subckt bias iref pd fast fast_n nb pb pbb vcore vdd vss

* POWER-DOWN LOGIC
XMI1 pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH vcore pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=400 l=0.15 nf=40 ad=58 as=60.9 pd=400 ps=425.8 ; hvt, since the standard device leaks 7.8 uA at ff_hot; 28 mV drop at 2.2 mA at ss_cold

* REFERENCE DIODE
XMS1 iref pd_n ndio vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; opened in power-down, so the reference source collapses
XMS2 iref pd ndio vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8 ps=17.16       ; the PMOS half carries it at ss_cold, where the NMOS barely turns on
XMD ndio ndio vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=8 ps=13.74               ; nb master, 20 uA

* NB FILTER
XRN ndio nb vss sky130_fd_pr__res_high_po_0p35 l=3.97                                          ; 5 kOhm and 1 pF, 5 ns: removes line noise above 30 MHz and still settles within the wake-up
XCN nb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMBN ndio fast nb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=12.9 ps=25.8 ; bypass while fast; lvt, since nb leaves a standard device barely on at ss_cold
XMBND nb fast_n nb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58        ; half-size dummy takes back the bypass's channel charge

* PB MASTER
XMN1 pbm nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=32 ps=41.22     ; 80 uA, so pb slews in the fast-start window
XMP1 pbm pbm sbm vcore sky130_fd_pr__pfet_01v8_lvt w=72 l=0.75 nf=18 ad=10.44 as=11.02 pd=108 ps=112 ; half the bleed, at half its current
XRB vcore sbm vss sky130_fd_pr__res_high_po_0p69 l=0.51                                       ; one bleed unit

* PB FILTER
* The bypass is a transmission gate of lvt devices, because pb sits near mid-supply at ss_cold, where a
* single device with its body on a rail barely conducts. Settling of the 50 ns filter after fast ends
* would otherwise move the bleed, and with it y, late in the wake-up.
XRP pbm pb vss sky130_fd_pr__res_high_po_0p35 l=24                                           ; 25 kOhm and 2 pF to vcore: pb tracks vcore across the band, so the bleed adds no supply ripple at x
XCP pb vcore sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XMBP pbm fast_n pb pbm sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8 ; body on pbm, which takes its gate-to-well charge at turn-off
XMBPD pb fast pb pbm sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; half-size dummies take back each device's channel charge
XMBPN pbm fast pb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XMBPND pb fast_n pb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PBB MASTER
XMN2 pbbm nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=32 ps=41.22
XMP2 pbbm pbbm vcore vcore sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=18 ad=6.525 as=7.105 pd=81 ps=85 ; a quarter of the booster load, 80 uA

* PBB FILTER
XRQ pbbm pbb vss sky130_fd_pr__res_high_po_0p35 l=3.97
XCQ pbb vcore sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMBQ pbbm fast_n pbb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN CLAMPS
* The PMOS lines are tied to vcore, not vdd: pulled above the floating vcore well they would forward-bias
* the drain junctions of the masters and leak into the core.
XMPD1 ndio pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU1 pb pd_n vcore vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU2 pbb pd_n vcore vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATE
Cw1 nb vss 40f
Cw2 pb vss 30f
Cw3 pbb vss 30f
Cw4 vcore vss 50f
.ends bias
