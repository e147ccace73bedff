* a capacitor whose value is cut off
.subckt core in x vss
C0 x vss 12f
C1 in x three
.ends
