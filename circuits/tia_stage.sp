* Shunt-feedback stage

.subckt tia_stage gate x y pb vcore vss

* GAIN DEVICE
XM5 y gate vcore vcore sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=120 ps=144.1 ; 0.82 mA, V_SG 0.61 V at tt, so x stays above in at ss_cold
XRY y vss vss sky130_fd_pr__res_high_po_2p85 l=11.2                                            ; 1.4 kOhm sets the loop gain, 3.9 at tt; wide for matching to the replica

* FEEDBACK
XRF y x vss sky130_fd_pr__res_high_po_0p69 l=4.09                                              ; 2.4 kOhm with heads, for Zt margin at the low-resistor corners

* BLEED
XM6 x pb sb vcore sky130_fd_pr__pfet_01v8_lvt w=144 l=0.75 nf=36 ad=20.88 as=21.46 pd=216 ps=220 ; feeds M1's 160 uA so Rf carries no DC; W/L of 192 for a low V_DSAT, since it works within V_SG of M5 (0.39 V at fs, 1.62 V, 85 C)
XRBA vcore sb vss sky130_fd_pr__res_high_po_0p69 l=0.51                                        ; two bleed units in parallel, 0.05 V of degeneration; 0.51 um is the shortest strip that passes poly.1a
XRBB vcore sb vss sky130_fd_pr__res_high_po_0p69 l=0.51
.ends tia_stage
