Clamp that lagged the reference and kicked the common mode
==========================================================

The clamp of the design review's R30 cut out from its follower and tied it to ref through a hold switch,
while ref stayed on the reference buffer's own follower. Two things went wrong with it.

Lag through the hold switch
---------------------------

At release the header turns on within about 0.3 ns, yr jumps with vcore through the replica's low-pass
capacitor, and the reference follower drives ref up at about 1.6 V/ns. out followed through the hold switch
and its own load (the LA input and the switches), so it lagged. With the first hold switch (a 2 um NMOS and a
4 um PMOS) the wake bench at tt gave clamp_mv of 185.8 mV, run as the wake deck of commit 30a48d8 with those
two devices in place of the 12 um ones. Widening both to 12 um brought it to 33.9 mV
(`signoff sim signoff/fienrx.toml wake --corner tt` on commit 30a48d8), still far above 5 mV, because the
lag only falls with the switch's resistance while its junctions add to out's load.

The hold switch now takes ref's follower node (the new port follower, joined by the top to the main buffer's
hold) instead of ref. out then reaches that node through the hold switch exactly as ref reaches it through
the reference buffer's own output switch: same device, same load, same gate drive. Both lag equally and
out - ref stays small.

The gate drive has to match as well. With the hold switch driven straight from the sequencer's clamp and the
reference buffer's switch from vdd, the switch's channel pulled the clamp line up with the outputs at
release, the main switch was the stronger, and out led ref by 6.2 mV at tt. Each buffer now drives its
switch gates from its own local gates, and the device that holds a gate high in the reference buffer is as
strong as the one that holds it in the main buffer. With a weak holding device on one side only, out - ref
reached 4.9 mV at ff_hot.

Common-mode kick when the clamp opens
-------------------------------------

When the clamp opened, out dipped by 60 mV and ref by 13 mV for about 0.3 ns (common_mv 44.0 mV at tt on
commit 30a48d8). The hold switch's NMOS turned off well before the output switch, whose gate came from a
slow local inverter, turned on. For that gap out floated with the hold switch's channel charge on it. At
the output levels (0.2 to 0.9 V) the NMOS carries almost all of that charge, so a PMOS of the same size does
not cancel it.

Two simpler orders also failed in runs of the wake deck with signoff's start-up file. Fast complementary
edges on both switches still left 20.7 mV at tt, because the NMOS that turns off loses its channel early in
its gate's edge while the one that turns on gains its channel late in its own. Fast engaging and slow
releasing gates built from one inverter and one NAND gave 2.6 mV at tt, but after a 5 ns pd pulse at
ss_cold the clamp closed 2 ns late and out - ref reached 316 mV.

The gates now engage at once and release slowly and in order. open rises through a weak PMOS over about a
nanosecond, and shut starts to fall through weak NMOS only once open is well up, so the output switch is on
before the hold switch lets go. Each channel's charge then leaves slowly into a node that a follower holds.
The strong devices that close the clamp are separate from the weak ones that open it. Both switches are
NMOS only, for the follower's bandwidth (see the note Follower short of 3 GHz once drawn).

With the drawn buffer, the wake bench (`signoff sim signoff/fienrx.toml wake` on commit 8740fbd) gives
the figures below, against limits of 5 mV for the clamp and 20 mV for the common mode.

=======  ==========  ===========  ==================  ===================
Corner   clamp (mV)  common (mV)  clamp, pulse (mV)   common, pulse (mV)
=======  ==========  ===========  ==================  ===================
tt       1.65        1.39         0.58                3.16
ss_cold  0.84        2.07         0.35                0.95
ss_hot   1.13        2.21         0.47                1.77
ff_cold  0.76        2.12         0.65                2.46
ff_hot   1.36        2.27         0.53                4.43
=======  ==========  ===========  ==================  ===================
