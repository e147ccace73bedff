* Regulated-cascode input stage

.subckt rgc in sense x pbb vcore vss

* COMMON GATE
XM1 x g1 in in sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=80 ps=95.22 ; isolated p-well, body on source; 160 uA at 2 uA/um keeps its V_GS, and so g1, low

* BOOSTER
XM2 g1 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=60 ps=74.06 ; wide, so in sits near 0.6 V and leaves M1 and M3 their V_DS
XM3 g1 pbb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 nf=72 ad=26.1 as=26.68 pd=324 ps=328 ; four times the pbb master, 320 uA; wide, since g1 leaves it little V_DS at fs, 1.62 V, -40 C
XR2 g1 c2 vss sky130_fd_pr__res_high_po_0p69 l=0.9                                          ; 830 Ohm, A2 near 4.3 at tt
XC2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                              ; R2 is an AC load only, so its drop never follows vdd

* INPUT SINK
XR1 in vss vss sky130_fd_pr__res_high_po_2p85 l=31.6                                         ; 3.7 kOhm draws the bleed's 160 uA through M1 at tt, 47 nA of noise; wide, since its mismatch reaches y times Rf
.ends rgc
