Supply ripple through the reference switch
==========================================

While bias was being drawn, the NMOS half of the iref switch (XMS1, 4 um lvt at L = 0.15 um) was split into
two fingers of 2 um to fit a row of that finger width. The psrr deck of
`signoff sim signoff/fienrx.toml psrr --corner ss_cold` on commit 2850fac, run in ngspice with schematic
variants of bias, gave a gain from vdd to out - ref at 10 MHz of 0.052 with one 4 um finger and 0.079 with
two 2 um fingers. Every other change of that round moved it by less than 0.001. The narrower fingers fall in
another bin of the kit's model, and at ss_cold the switch then passes more of the pin's ripple into ndio,
which every mirror copies. We did not take the cause further.

XMS1 is drawn again as one 4 um finger. With the drawn bias, the same bench on commit cb32aeb gives 0.059 at
10 MHz and 0.061 at 100 MHz at ss_cold, the worst corner, and 0.030 and 0.029 at tt. A change of the switch's
finger width needs that bench at ss_cold.
