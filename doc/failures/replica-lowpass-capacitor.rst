Replica low-pass capacitor beyond the generator's size
======================================================

The schematic gives XCLP in replica a 30.4 um square plate. The kit's MIM generator stops at 30 um on either side and
draws a 30 um plate instead, so `signoff extract signoff/core.toml core` reports:

    Xreplica/XCLP is cap_mim_m3_1 area=924.16 in the schematic and area=900 in the layout

Two or four smaller capacitors in parallel do not help, because LVS merges parallel MIM capacitors by count, not by
area, and compares each one's w and l. The schematic now gives XCLP a 30 um plate and XCLPS a 10 um one, a 9:1 split between vcore and vss, and the psrr
bench was run again on it. Once the replica's wiring was redrawn narrow and shielded, the psrr runs at ss_cold put the
best split at an 11 um XCLPS (900:121), which the schematic and layout now carry.
