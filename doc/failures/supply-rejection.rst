Supply ripple on out minus ref
==============================

The first psrr run (`signoff sim signoff/fienrx.toml psrr --corner tt`, commit 1d1ec2c) gave a gain from vdd to
out - ref of 0.44 at 10 MHz and 0.81 at 100 MHz. y copies vcore through the Rf stage, and the replica's yraw
copies it the same way, but the replica's 10 ns low-pass kept ref from following above 16 MHz.

We returned the low-pass capacitor to vcore for 90% of its area and to vss for the rest, so that yr follows
vcore above the corner with the gain that y has. That left 0.16 at 10 MHz at ss_cold, because y's supply gain
dipped from 0.86 at 1 MHz to 0.62 at 10 MHz there. The dip came from the pb line: ripple coupled into nb by
the drains of the mirrors moved the pb master's current, so pb stopped tracking vcore between 3 and 20 MHz and
the bleed injected the difference into x. The pb filter now has 2 pF to vcore behind 25 kOhm, so pb
tracks vcore across the band, and the worst locked corner gives 0.05 at both frequencies.

Before the fix the replica's yraw already tracked y within 0.02 up to 400 MHz once the core had lost its
unscaled wire estimates, so no extra load on yraw was needed on the schematic. The extracted core is judged by
the same bench.
