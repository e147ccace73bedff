Wake-up tail of the pb filter
=============================

The 25 kOhm and 2 pF pb filter that supply rejection needed (see Supply ripple on out minus ref) made the
wake-up miss its row: `signoff sim signoff/fienrx.toml wake --corner ss_cold` settled 223 ns after release, and
out was still 145 mV from its final level when ready rose. Three causes were found in the same deck run out to
1 us.

- The fast-start bypass of the pb filter was a pfet_01v8 with its body on vdd. pb sits near 0.73 V at
  ss_cold, so the device was barely on and pb trailed pbm by up to 140 mV when fast fell. It then settled
  with the filter's 50 to 80 ns.
- A wider bypass with its body on pb coupled its gate step into pb through the well and put 5 to 6 mV on pb
  at turn-off, which the bleed turns into 12 mV at out.
- The nb bypass, a standard nfet of 2 um, was barely on too, and nb kept a tail that the pb master copied.

Both bypasses are now lvt devices. pb has a transmission gate with the PMOS body on pbm, and every bypass
device has a half-size dummy on the filtered side, driven by the opposite phase, to take back its channel
charge. The same wake run then settled in 163 ns at ss_cold and 163 to 174 ns at the five corners, with ready
8 to 19 ns after settling.
