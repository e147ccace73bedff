* Quarter-scale replica of the input and feedback stages

.subckt replica inr sense xr gate yr pb pbb vcore vss

* COMMON GATE
XM1 xr g1r inr inr sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=20 ps=31.74

* BOOSTER
XM2 g1r sense vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=20 ps=21.16
XM3 g1r pbb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=18 ad=6.525 as=7.105 pd=81 ps=85
XR2A g1r c2a vss sky130_fd_pr__res_high_po_0p69 l=0.9
XR2B c2a c2b vss sky130_fd_pr__res_high_po_0p69 l=0.9
XR2C c2b c2c vss sky130_fd_pr__res_high_po_0p69 l=0.9
XR2D c2c c2r vss sky130_fd_pr__res_high_po_0p69 l=0.9
XC2 c2r vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* INPUT SINK AND DETECTOR STAND-IN
XR1A inr r1a vss sky130_fd_pr__res_high_po_2p85 l=31.6
XR1B r1a r1b vss sky130_fd_pr__res_high_po_2p85 l=31.6
XR1C r1b r1c vss sky130_fd_pr__res_high_po_2p85 l=31.6
XR1D r1c vss vss sky130_fd_pr__res_high_po_2p85 l=31.6
XCIN inr vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                       ; 100 fF, a quarter of the largest detector

* GAIN DEVICE
XM5 yraw gate vcore vcore sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3 ad=5.8 as=5.8 pd=40 ps=41.16
XRYA yraw rya vss sky130_fd_pr__res_high_po_2p85 l=11.2
XRYB rya ryb vss sky130_fd_pr__res_high_po_2p85 l=11.2
XRYC ryb ryc vss sky130_fd_pr__res_high_po_2p85 l=11.2
XRYD ryc vss vss sky130_fd_pr__res_high_po_2p85 l=11.2

* FEEDBACK
XRFA yraw rfa vss sky130_fd_pr__res_high_po_0p69 l=4.09
XRFB rfa rfb vss sky130_fd_pr__res_high_po_0p69 l=4.09
XRFC rfb rfc vss sky130_fd_pr__res_high_po_0p69 l=4.09
XRFD rfc xr vss sky130_fd_pr__res_high_po_0p69 l=4.09

* BLEED
XM6 xr pb sbr vcore sky130_fd_pr__pfet_01v8_lvt w=36 l=0.75 nf=9 ad=5.22 as=5.8 pd=54 ps=58
XRBA vcore rba vss sky130_fd_pr__res_high_po_0p69 l=0.51
XRBB rba sbr vss sky130_fd_pr__res_high_po_0p69 l=0.51

* LOW-PASS
XRLP yraw yr vss sky130_fd_pr__res_high_po_0p69 l=9.39                              ; 5 kOhm and 2 pF, 10 ns: most of the replica's own noise stays out of the band, and ref still settles in the wake-up
XCLP yr vcore sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                          ; 900:121 to vcore, so ref copies supply ripple above the corner as y does; set on the psrr bench
XCLPS yr vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends replica
