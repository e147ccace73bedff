Two-pole fit of the amplifier
=============================

The first fit of the model's two amplifier poles solved the complex response for the denominator's
coefficients by linear least squares (Levy's method) over 10 MHz to 2 GHz, with the amplifier's input
impedance taken as a resistor and an inductor fitted to v(in)/i(in). At tt the model's bandwidth came out
12% below the extracted core's 908 MHz, and anywhere from 14% low to 32% high as the fitted band moved. The
transimpedance from the amplifier's input current stays flat to 400 MHz and then falls faster than two poles
can, and Levy's method weights the high frequencies by the square of the frequency, so the fit leans on the
steep part above the band. The input impedance is no better behaved: it falls from 24 to 16 Ohm at 10 MHz and
rises to about 105 + 48j Ohm at 1 GHz, which a series resistor and inductor cannot follow.

We now divide the detector's current division (the detector deck's elements and the amplifier's input
resistance at 1 MHz) out of the extracted response and fit the two poles to the magnitude of what is left, up
to 1.5 times its -3 dB edge. The squared magnitude of a two-pole low-pass is a polynomial in f squared, so the
fit stays linear. The model's bandwidth then lies within 2.6% of the transistors' at each of the five corners
(the fit of scripts/model_fit.py, run through signoff sim at each corner on the circuits of commit 38a98b5).
At 25 fF and tt the same fit gives 898 MHz against the transistors' 858 MHz, 4.7% fast, because the inductive
input impedance that lifts the extracted core's bandwidth at 400 fF is not in the model.
