* three nodes with known wiring
.subckt core in x y vss
C0 x vss 12f
C1 in x 3.5f
C2 y vss 0.02p
+
C3 y
+ in 1e-15
XM1 x g in in sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends
