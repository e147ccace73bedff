Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had no part in it. Each finding below
changed the plan, and none eased a limit of the specification. A second set of cases, found by reading the
plan only, follows the first. "Pending: corners" marks a run whose corner sweep exists in CI but whose
crossings of the ranges have not been run yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_cold, x falls below in and M1 enters triode, so the RGC stops isolating Cj
     - Serious
     - Wide lvt devices at low density, M1 in an isolated p-well with its body on its source, a
       pfet_01v8_lvt Rf-stage device whose gate capacitance is counted at x
     - op bench, project row headroom at every corner; ac at ss_cold
   * - R2
     - At ff_hot, M1's current in Rf puts the Rf-stage PMOS in triode
     - Serious
     - A degenerated PMOS bleed feeds M1's current into x, and the input sink is trimmed to it, so Rf
       carries 2 mV of drop at tt
     - op at ff_hot; ac, noise and function at ff_hot and ff_cold
   * - R3
     - A current-sink load at y gives a loop gain near 18 and 20% overshoot
     - Serious
     - Resistor load at y; loop gain 3.9 at tt
     - loop at every corner; step at ff_cold with 25 fF and 400 fF
   * - R4
     - R2 hung from the supply gives the booster a gain of 10 at ff_cold
     - Serious
     - M2's DC load is a PMOS current source on pbb, and R2 is an AC load through a 2 pF kit capacitor, so
       its drop never follows vdd
     - loop at 25 fF and 400 fF at every corner
   * - R5
     - A short pd pulse, or pd with the clock stopped, leaves ready high with the bias gone
     - Serious
     - pd clears the synchroniser and the counter asynchronously and gates every output
     - Icarus bench in make check on the RTL and the gate netlist, pd pulses of 1 to 9 ns at five clock
       phases and pd with the clock stopped; a 5 ns pd pulse between clock edges inside the wake run at
       every corner, project rows wake_pulse_*
   * - R6
     - A reference held on draws 26 uA in power-down
     - Serious
     - The bench reference is a kit PMOS mirror from vdd that stays biased; bias opens the iref path with a
       transmission gate in power-down, so the source collapses
     - powerdown at ff_hot; wake at every corner
   * - R7
     - The detector's Rp passed 10 to 15 uA of DC into the input
     - Moderate
     - DC block in the diffusion branch. It sits in series with Rp alone and is 0.5 pF, because a 1 nF block
       left a 100 us tail after wake-up
     - op logs the Rp current; offset mean; wake
   * - R8
     - The follower's sink leaves saturation at ss_cold
     - Moderate
     - lvt follower at 2.5 uA/um in an isolated p-well with its body on out, and a 2.5 uA/um sink
     - op headroom includes both sinks; function at ss_cold
   * - R9
     - The Rf heads add 410 Ohm, and ff_cold has the lowest Rf
     - Moderate
     - Rf of 2.4 kOhm with its heads, for margin at ff_cold and ff_hot
     - ac at ff_cold and ff_hot
   * - R10
     - The offset samples as full wake-ups would cost 90 CPU minutes
     - Moderate
     - The offset deck holds the analog chain only, at its operating point
     - make check prints each bench's run times
   * - R11
     - Bias-line and replica-buffer noise were missing from the budget
     - Moderate
     - RC filters on nb, pb and pbb that fast-start bypasses; replica buffer at full current
     - noise writes each device's share to noise_contributions.log in its run folder
   * - R12
     - An NMOS-input LA is off at the ss_cold output level
     - Moderate
     - The LA input model is a pfet_01v8 gate with its source at vdd
     - ac and function with that load at every corner
   * - R13
     - Supply ripple reaches out - ref above the replica's low-pass
     - Moderate
     - Package model and 100 pF of on-chip MIM decoupling in the function and wake benches
     - function and wake at every corner; psrr at every corner (R16). The datasheet's curve is pending

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The power-down and wake rows relied on a reference that switched off and on with pd
     - Serious
     - As R6. The reference stays on, and bias opens its path, so no bench source switches with pd
     - powerdown, wake
   * - 2
     - With pd tied low, a supply ramp leaves the counter in any state, and ready may rise before the bias
       exists
     - Moderate
     - pd must be held high until vdd is valid, as the port table states. No power-on reset is built
     - wake ramps the supply with pd high

Review of the first cut
-----------------------

The schematic first cut (commit 8bb5080) was read and run at the five corners and at fourteen crossings of the
ranges. The cases below changed the circuits or the benches; none eased a limit of the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - At fs, 1.62 V, 85 C with high resistors the bleed M6 sat 32 mV inside triode, and three more crossings
       left it under 50 mV
     - Serious
     - Bleed at 144/0.75 um with half the degeneration, booster loads M3 half as wide again, masters and
       replica alike (doc/failures/bleed-crossings.rst)
     - ``make crossings`` (doc/crossings.md), headroom row at every corner
   * - R15
     - The function bench judged each bit 0.5 UI after its input edge with a 2 mV margin, which passes a
       badly closed eye
     - Serious
     - Every phase from the input edge to 2 UI later is tried in 20 ps steps, bits are judged at the
       widest opening with a margin of a quarter of the half-swing (at least 2 mV), and the opening is
       printed as eye_pct
     - function at every corner, project row eye_pct
   * - R16
     - With the detector's well on a clean node, out - ref followed vdd with a gain of 0.54 at 10 MHz and
       0.82 at 100 MHz, because ref stopped copying the supply above the replica's low-pass
     - Serious
     - The replica's low-pass capacitor returns to vcore for 90% of its area, and the pb filter (25 kOhm,
       2 pF to vcore) makes y's supply gain flat (doc/failures/supply-rejection.rst)
     - psrr at every corner and at the crossings, project rows supply_rejection_10m and
       supply_rejection_100m; the gain with the well on vdd is printed for the datasheet
   * - R17
     - The bandwidth falls with the average photocurrent (287 MHz at 150 uA at tt)
     - Moderate
     - None in the circuit. The datasheet states the range over which every row holds
     - Photocurrent sweep of ``make datasheet-runs`` at tt, ss_cold and ss_hot (doc/photocurrent.md)
   * - R18
     - Zt dips 3.5% near 10 MHz
     - Minor
     - None needed at 1 Gb/s. The datasheet's AC curve starts at 1 kHz
     - ac at every corner from 1 kHz (doc/transimpedance.png)
   * - R19
     - A low-pass capacitor split at a fixed ratio missed 0.1 at 100 MHz because y's supply gain was not
       flat (0.86, 0.64, 0.93 at 1, 10 and 100 MHz at ss_cold)
     - Serious
     - The dip came from the pb line, which now tracks vcore across the band. Once the core lost its
       unscaled wire estimates, yraw tracked y within 0.02 to 400 MHz, so the split is 9:1 and no load was
       added on yraw
     - psrr at every corner, on the extracted core and at the crossings
   * - R20
     - The bench reference's diode sat on a clean source while its output device sat on vdd, so ripple
       modulated iref
     - Serious
     - In psrr the diode sits on the same vdd. In function and wake it sits on a source that copies the
       chip side of the package model, so its current stays out of the supply rows
     - psrr, function and wake at every corner
   * - R21
     - M1 and its replica cannot be interleaved, because their bodies differ
     - Moderate
     - Side by side in one deep n-well, each in its own p-well; other pairs interleaved 12:3 about one
       centre with a dummy at each end
     - LVS of the core (signoff/core.toml)
   * - R22
     - The deep n-well couples supply ripple into in through about 30 fF
     - Moderate
     - The deep n-well is fed from vcore through 21 kOhm and 0.5 pF (XRW, XCW in core.sp). signoff's LVS
       passes a cut tie, so scripts/check_dnw_tie.py checks it (pending row core-dnw-tie)
     - psrr on the extracted core; ``make check-layout``
   * - R23
     - The CI budget was stale
     - Moderate
     - Budget from the measured times of the extracted runs: function up to 345 s and wake up to 171 s a
       corner in CI. The pd pulse rides in the wake run, and the layout fault reruns only the core's LVS.
       The CI run of commit 23445b4 took 466 s of wall time and 41 CPU minutes on 8 cores
     - The CPU and wall time that .ci/run prints, and bench_times per bench
   * - R24
     - At ss_cold ready rose 37 ns before out and ref settled, and the clamp let them drift 30 mV apart
     - Moderate
     - A transmission gate cuts each output from its follower while clamped, and the clamp ties out to ref.
       ready rises two cycles after the clamp opens, 180 to 190 ns after release, and at the latest 200 ns
       with a metastable first flip-flop (doc/failures/clamp-fight.rst, ready-before-settling.rst)
     - wake at every corner, project rows clamp_mv and ready_after_settle_ns

Review of the supply-rejection change
-------------------------------------

The change for R16 and R19 (the replica's split low-pass capacitor, the 25 kOhm pb filter, the wider bleed and
booster loads, and the psrr bench, commits 0cedf39 to 6c40ec3) was reviewed against the specification and the
plan alone, and run at the five corners, the crossings and 30 mismatch samples. Supply rejection was found
met everywhere (at most 0.07 at 10 MHz and 0.05 at 100 MHz under mismatch at ss_cold).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The pb filter broke the wake-up: at ss_cold the outputs settled 478 ns after release and were 237 mV
       off when ready rose, because the fast-start bypass of pb (a pfet_01v8 with its body on vdd) barely
       conducted at pb's level
     - Serious
     - lvt bypasses for nb and pb, pb's a transmission gate with the PMOS body on pbm, each with a half-size
       dummy (doc/failures/pb-filter-wake.rst)
     - wake at every corner, rows wake_settle and wake_ready_after_settle
   * - C2
     - The wake bench took its final level inside the filter's tail, so it understated settling
     - Moderate (bench)
     - The tail is gone with C1. The final level is taken 270 ns after the second wake-up, and settling
       that runs into the pd pulse is reported as the pulse's start, so it fails the row
     - wake at every corner
   * - C3
     - Above 100 MHz the supply gain passes 0.1 (0.12 at 200 MHz and 0.39 at 500 MHz at ss_cold, extracted),
       where the clock's harmonics sit
     - Minor
     - None in the circuit. The function bench runs with the clock on the package-fed supply, and the
       datasheet gives the whole curve
     - function at every corner; psrr curves in doc/datasheet.md
   * - C4
     - Supply rejection degrades with the average photocurrent (0.094 at 60 uA and 0.116 at 70 uA at
       ss_cold, 10 MHz)
     - Minor
     - None. The datasheet's input range includes it
     - Photocurrent sweep at ss_cold (doc/photocurrent.md)

Review of the built specification and of the macro plan
-------------------------------------------------------

The built specification (drawn core, commit 9513915) was read by two readers with no part in the design, one
of the circuits and layout and one of the benches and model against the specification, and the plan for the
macro and the cancellation mode by a third. R25 to R30 come from the first two, P4 and P5 from the third.
The figures in the last column come from the runs named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R25
     - At ff_hot the 1.13 mA of M5 and Ry passed one via1 at each end of Ry, 3.9 times the kit's limit, and
       the M5 row's vcore join carried 1.42 mA through one via2
     - Serious
     - Every cut and strap of every drawn block sized from its branch current at ff_hot with a quarter of
       margin, and each high-current join recorded by its layout script
     - make check-density: scripts/check_density.py counts the cuts and strap widths in the GDS of the
       core, the follower, the bias block and the top against the op bench at ff_hot, and refuses a copy
       of the core with Ry's top terminal on one via1 (tests/cases/ry_one_via1.patch)
   * - R26, P4
     - The wake bench released pd at the best clock phase only; at the worst phase ready came at 189.8 ns
       and could not reach 180 ns by the count alone
     - Serious
     - The bench releases at the worst phase and puts its pd pulse at the best. The bias bypasses close
       from power-down until fast falls, the pbb bypass is a transmission gate, the masters run at
       160 uA, and the counts are 11, 13 and 15 (doc/failures/bias-fast-start.rst)
     - wake at every corner, project rows wake_ready_margin (180 ns), wake_ready_after_settle and
       wake_pulse_ready_after_settle (at least 5 ns)
   * - R27
     - The replica carried 0.5 to 0.8 of the main's wiring instead of a quarter, and its own bandwidth was
       334 MHz against 963 MHz; no bench broke its loops
     - Moderate
     - Replica trunks narrow, in the middle of the rows, between vss shields, M1R in a quarter-size p-well.
       The ratios are now 0.36 to 0.57; a quarter cannot be reached while the replica's units span half of
       each row (doc/failures/replica-strap-width.rst). The low-pass split moved to 900:121
     - loop at every corner, project rows stability_rgc_replica and stability_feedback_replica; psrr at
       every corner
   * - R28
     - The supply and power-down benches measured ready and dropped it, and the clock was held low only
     - Moderate (bench)
     - Both print ready_high and judge it; the power-down bench adds a window with the clock held high
     - supply and powerdown at every corner, project rows supply_ready and powerdown_ready
   * - R29
     - The model's offset was the nominal one, the same for every chip
     - Moderate (model)
     - scripts/model_fit.py takes the offset sigma of 30 mismatch samples of the offset bench's chain at
       its corner, and the model draws an offset per seed around its nominal level
     - model at every corner, project row model_offset_spread (400 seeds against the fitted sigma)
   * - R30
     - While clamped, out and ref floated and stepped by about 0.6 V in common mode when the clamp opened
     - Moderate
     - ref stays on its follower; out is tied to the reference follower's node through a switch matched to
       ref's own, with ordered gate edges; both are held at vss in power-down
       (doc/failures/clamp-hold-lag.rst)
     - wake at every corner, project rows wake_common and wake_pulse_common (20 mV), wake_clamp and
       wake_pulse_clamp (5 mV)
   * - P5
     - The macro's AC row needs the sequencer awake, which an operating point does not give, and it left
       out ss_hot
     - Serious
     - clamp and fast are labelled in the top and set by nodesets; v(clamp) is printed and judged; the row
       runs at tt, ss_cold, ss_hot and ff_hot
     - signoff/macro.toml, rows macro_bandwidth and macro_clamp
   * - P1
     - A cancellation current fed forward from the detector's well over-cancels, since the well also
       carries the carriers screened from in
     - Serious
     - circuits/cancel.sp nulls y against yr with a slow loop and drives an NMOS sink at in; nothing is
       fed forward
     - op with cancel high at 0 to 500 uA at every corner, project rows cancel_rf_drop (pending: the dark
       drop of ss_hot and ff_cold stays, doc/failures/cancel-rf-drop.rst), cancel_headroom and rssi_*
   * - P3
     - A 1 MHz cancellation corner fails the wake-up and Zt
     - Serious
     - The integrator's slow transconductor sets a corner of at most 0.17 MHz at 500 uA; the loop acquires
       during fast through a degenerated pair, from a preset near the sink's threshold; Zt is read at
       10 MHz with cancel high
     - cancel_ac at every corner (cancel_transimpedance, cancel_bandwidth, cancel_corner), cancel_loop
       (cancel_stability_fast), wake with cancel high at 100 uA (cancel_wake_*)
   * - L3
     - The cancellation loop's acquisition captures the bit that passes when the fast path ends
     - Serious
     - The acquiring loop crosses near 15 MHz at 100 uA, so it averages over about ten bits, and the
       integrator holds its last value
     - cancel_acquire at tt, project row cancel_acquire_rf_drop (DC drop across Rf over a pattern period
       from ready, PRBS7 of 40 uA peak to peak on 100 uA present from before the release)
   * - R32
     - The followers' 3 GHz target cost the input range with cancel low
     - Moderate
     - The cancellation mode holds y at its dark level up to 500 uA; the followers and the range with
       cancel low are unchanged
     - op and cancel_ac with cancel high at 0, 100 and 500 uA at every corner; the locked rows with cancel
       low as before
   * - R33
     - The top's wiring kicks out and ref when fast ends
     - Moderate
     - Path found: fast_n reaches the bias block about 0.3 ns after fast falls on the whole macro, so the
       nb bypass's dummy turns on while the bypass is still on (doc/failures/macro-fast-kick.rst). Not
       mended yet: both phases should come from one sequencer output through paths of equal delay
     - `make macro-wake`, doc/macro-wake.md (every wake row met at five corners on commit 3947f94)
   * - R34
     - .ci/run installed matplotlib with pip into the system python3, which Debian refuses
     - Moderate
     - .ci/run makes a virtual environment under build/venv (installing python3-venv where it is missing)
       and puts it first on the path
     - .ci/run; the environment was also made and its packages imported with Debian's python3 3.13
   * - R35
     - The documents claimed that any pd pulse clears the counter, a fully drawn macro and a 0.24 V dark
       low end
     - Moderate
     - pd held high 5 ns; mirror named; macro status and 0.18 V stated
     - Documents only; no run
