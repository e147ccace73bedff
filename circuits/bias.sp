* Bias lines with power-down header and fast start

.subckt bias iref pd fast fast_n nb pb pbb vcore vdd vss

* POWER-DOWN LOGIC
XMI1 pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3 pd_d pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 ; drives the header's gate, so the pd pin sees small gates only and a short pd pulse reaches the sequencer at full swing
XMI4 pd_d pd_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
XMH vcore pd_d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=435.8 ; hvt, since the standard device leaks 7.8 uA at ff_hot; 28 mV drop at 2.2 mA at ss_cold

* BYPASS CONTROL
* The filters are bypassed from pd until fast falls, so the lines charge from the release rather than from
* the first fast cycle. hold is precharged in power-down and discharged by a quarter of the nb master's
* current, which covers the 20 to 30 ns before fast rises; bypass = fast or hold.
XMT1 hold pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 hold nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58                ; 5 uA
XCT hold vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                              ; 0.3 pF: hold falls 40 (ff_hot) to 97 ns (ss_cold) after the release, inside fast
XMT3 hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1 stack1 fast vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2 bypass_n hold stack1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG3 bypass_n fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4 bypass_n hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG5 bypass fast_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG6 bypass hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG7 bypass fast_n stack2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG8 stack2 hold_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE DIODE
XMS1 iref pd_n ndio vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; opened in power-down, so the reference source collapses
XMS2 iref pd ndio vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74       ; the PMOS half carries it at ss_cold, where the NMOS barely turns on
XMD ndio ndio vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=8 ps=13.74               ; nb master, 20 uA

* NB FILTER
XRN ndio nb vss sky130_fd_pr__res_high_po_0p35 l=3.97                                          ; 5 kOhm into the 2 pF of sink and master gates on nb: no capacitor of its own, which the 20 uA of iref would have to charge after a release
XMBN ndio bypass nb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 ; lvt, since nb leaves a standard device barely on at ss_cold
XMBND nb bypass_n nb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16     ; half-size dummies take back the bypass's channel charge on both sides
XMBNE ndio bypass_n ndio vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* PB MASTER
XMN1 pbm nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=32 ad=9.28 as=9.86 pd=64 ps=73.22     ; 160 uA, so pb slews and settles early in the wake-up
XMP1 pbm pbm sbm vcore sky130_fd_pr__pfet_01v8_lvt w=144 l=0.75 nf=36 ad=20.88 as=21.46 pd=216 ps=220 ; a copy of the bleed at its current
XRBA vcore sbm vss sky130_fd_pr__res_high_po_0p69 l=0.51
XRBB vcore sbm vss sky130_fd_pr__res_high_po_0p69 l=0.51

* PB FILTER
* The bypass is a small transmission gate of 0.15 um devices. Its channel charge at turn-off moves pb by
* under 0.5 mV, which would decay only with the filter and move the bleed, and with it y, late in the
* wake-up; a wider lvt gate left 2 to 4 mV.
XRP pbm pb vss sky130_fd_pr__res_high_po_0p35 l=24                                           ; 25 kOhm and 2 pF to vcore: pb tracks vcore across the band, so the bleed adds no supply ripple at x
XCPA pb vcore sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6                                      ; two plates, since the kit's largest is 30 um
XCPB pb vcore sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
XMBP pbm bypass_n pb pbm sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMBPN pbm bypass pb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* PBB MASTER
XMN2 pbbm nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=32 ad=9.28 as=9.86 pd=64 ps=73.22
XMP2 pbbm pbbm vcore vcore sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=36 ad=13.05 as=13.63 pd=162 ps=166 ; half the booster load, 160 uA

* PBB FILTER
XRQ pbbm pbb vss sky130_fd_pr__res_high_po_0p35 l=3.97
XCQ pbb vcore sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMBQ pbbm bypass_n pbb pbbm sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMBQN pbbm bypass pbb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* POWER-DOWN CLAMPS
* The PMOS lines are tied to vcore, not vdd: pulled above the floating vcore well they would forward-bias
* the drain junctions of the masters and leak into the core.
XMPD1 ndio pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD2 nb pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU1 pb pd_n vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU2 pbb pd_n vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
