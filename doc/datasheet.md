# Fienrx datasheet

Fienrx is a transimpedance front end for a monolithic short-reach optical receiver in SKY130. It takes the current of a 25 to 400 fF double photodiode and gives at least 60 dBOhm to 500 MHz at every corner. A regulated-cascode input stage (M1 common gate, M2 common-source booster, both nfet_01v8_lvt) holds the detector node at about 24 Ohm at low frequency, so the detector's capacitance barely moves the bandwidth. A PMOS common-source stage with a res_high_po feedback resistor sets the transimpedance, and an NMOS source follower drives out. A quarter-scale replica of the chain drives ref with the dark level of out, so a limiting amplifier that takes out - ref sees the signal with process, supply and temperature drift removed. A bias block with power-down headers and fast-start pull-ups feeds both, and a small counter clamps both outputs after power-down until the bias has settled, then raises ready.

Every block but the cancellation block is drawn. The macro's GDS, LEF and stub have no cancel or rssi pin yet, and the whole macro is not extracted. The drawn macro measures 372 x 392 um. Every figure below marked extracted simulates the extracted core, followers and bias block, with the schematic of the cancellation block and the sequencer's routed netlist as transistors; the macro's own row simulates the extraction of the whole top cell on commit bd9b207, before the cancel and rssi pins.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | 0.55 to 0.66 V | Detector anode; photocurrent flows into the pin |
| out | output | 0.18 to 0.85 V, dark | Signal output into a PMOS-input limiting amplifier. While clamped it is cut from its follower and tied to the reference follower |
| ref | output | as out | Replica reference output |
| iref | input | 0.67 to 0.80 V | 20 uA sourced into the pin from a reference that stays on; the pin floats to vdd in power-down |
| clk | input | CMOS | 100 MHz clock |
| pd | input | CMOS | Power-down, active high, asynchronous. Must be held high while vdd ramps up. Hold high for at least 5 ns |
| ready | output | CMOS | High once out and ref are released and within 5 mV of their final levels |
| cancel | input | CMOS | Not in the drawn macro yet. High: the average photocurrent is taken out at in. Change it only while pd is high |
| rssi | output | 0 to 1 V into 20 kOhm | Not in the drawn macro yet. A tenth of the cancelled current, sourced into a resistor to vss; none while cancel is low |
| vdd, vss | supply | 1.62 to 1.98 V | One supply for analog and logic |

The levels are those of the op bench at the five corners, dark.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Detector junction capacitance | 25 to 400 fF |
| Average photocurrent, cancel low | 0 to 20 uA, swept at tt, ss_cold and ss_hot |
| Average photocurrent, cancel high | 0 to 500 uA, at 0, 100 and 500 uA at every corner |
| Reference current | 20 uA into iref |
| Clock | 100 MHz |
| Load on out and ref | one side of a PMOS-input pair (pfet_01v8, 10/0.15 um) and 30 fF of wiring each |

## Performance

The table gives each row at tt and at the worst of its corners (tt; ss_cold at 1.62 V and -40 C; ss_hot at 1.62 V and 85 C; ff_cold at 1.98 V and -40 C; ff_hot at 1.98 V and 85 C; the slow corners with high and the fast with low passives). The figures come from the sign-off in `.ci/run` on commit 53b6c62, in which bias.toml, core.toml and sf_buffer.toml ended SIGNOFF PASS and fienrx.toml and macro.toml SIGNOFF OPEN with the rows of signoff/pending, and are those of the README; the whole macro's row is from commit bd9b207, since the macro has no cancellation block yet. The source column says what was simulated: extracted leaves means the extracted core, followers and bias block with the schematic of the cancellation block and the sequencer's routed netlist as transistors, and extracted macro the extraction of the whole top cell.

| Row | Limit | tt | Worst | Corner | Source |
|---|---|---|---|---|---|
| Transimpedance, Cj 400 fF | at least 60 dBOhm | 64.3 | 62.6 | ff_hot | extracted leaves |
| Bandwidth, Cj 400 fF | at least 500 MHz | 884.1 | 737.4 | ss_hot | extracted leaves |
| Bandwidth at tt (stretch) | at least 800 MHz | 908 | | | extracted leaves |
| Whole macro, junction current to out - ref, Cj 400 fF (macro.toml), commit bd9b207, not run since the pins changed | at least 500 MHz | 922 | 766 | ss_hot | extracted macro |
| Core alone to y, Cj 400 fF (core.toml) | at least 500 MHz | 931 | 790 | ff_hot | extracted core |
| Follower alone into the LA input (sf_buffer.toml) | at least 3 GHz | 4.47 | 3.37 | ss_hot | extracted follower |
| Bias lines settled after release (bias.toml) | at most 100 ns | 44.7 | 48.3 | ss_hot | extracted bias |
| Input noise to 500 MHz | at most 300 nA | 144.9 | 167.9 | ff_hot | extracted leaves |
| Overshoot, Cj 25 fF | at most 10% | 0.031 | 1.21 | ss_cold | extracted leaves |
| Overshoot, Cj 400 fF | at most 10% | 0.734 | 4.43 | ss_cold | extracted leaves |
| RGC phase margin, 25 and 400 fF | at least 45 deg | 79.4 | 79.4 | tt | schematic blocks with extracted wiring |
| Feedback phase margin, 25 and 400 fF | at least 45 deg | 90.8 | 85.1 | ss_cold | schematic blocks with extracted wiring |
| Replica RGC phase margin (project row) | at least 45 deg | 72.7 | 72.3 | ff_cold | schematic blocks with extracted wiring |
| Replica feedback phase margin (project row) | at least 45 deg | 106.4 | 101.1 | ss_cold | schematic blocks with extracted wiring |
| Supply current | at most 5 mA | 3.36 | | | extracted leaves |
| ready high where the supply current is averaged (project row) | 1 | 1 | 1 | every corner | extracted leaves |
| Power-down current, clock held low and high | at most 10 uA | | 2.59 | ff_hot | extracted leaves |
| ready rose before the second power-down (project row) | 1 | 1 | 1 | every corner | extracted leaves |
| Release to ready, worst clock phase | at most 200 ns | 169.9 | 170.2 | ss_hot | extracted leaves |
| Release to ready, worst clock phase (project row) | at most 180 ns | 169.9 | 170.2 | ss_hot | extracted leaves |
| Release to out and ref within 5 mV | at most 200 ns | 60.0 | 115.9 | ss_cold | extracted leaves |
| Ready after settling (project row) | at least 5 ns | 109.9 | 54.2 | ss_cold | extracted leaves |
| out - ref while clamped (project row) | at most 5 mV | 1.60 | 1.60 | tt | extracted leaves |
| Common-mode move from the clamp's opening (project row) | at most 20 mV | 1.34 | 2.53 | ff_cold | extracted leaves |
| End of a 5 ns pd pulse to ready (project row) | at most 200 ns | 162.4 | 162.7 | ss_hot | extracted leaves |
| End of a 5 ns pd pulse to settled (project row) | at most 200 ns | 133.2 | 148.4 | ss_hot | extracted leaves |
| Ready after settling, pd pulse (project row) | at least 5 ns | 29.2 | 14.3 | ss_hot | extracted leaves |
| out - ref while clamped, pd pulse (project row) | at most 5 mV | 0.530 | 0.681 | ss_hot | extracted leaves |
| Common-mode move, pd pulse (project row) | at most 20 mV | 2.49 | 6.17 | ss_hot | extracted leaves |
| PRBS7 bit errors, 127 bits at 1 Gb/s | 0 | 0 | 0 | every corner | extracted leaves |
| Eye opening at the eye centre (project row) | at least 50% | 92.7 | 92.5 | ss_hot | extracted leaves |
| Gain from vdd to out - ref at 10 MHz (project row) | at most 0.1 | 0.038 | 0.076 | ss_cold | extracted leaves |
| Gain from vdd to out - ref at 100 MHz (project row) | at most 0.1 | 0.037 | 0.079 | ss_cold | extracted leaves |
| Headroom, V_DS - V_DSAT (project row) | at least 50 mV | 363.5 | 99.9 | ss_cold | schematic blocks (operating point) |
| Dark offset sigma, 30 samples (stretch) | at most 10 mV | 7.1 | | | extracted leaves |
| Model bandwidth against the transistors | at most 15% | 2.16 | 2.81 | ss_cold | model against extracted leaves |
| Model offset spread against the transistors' sigma (project row) | at most 10% | 0.76 | 0.76 | tt | model against extracted leaves |
| Failures of the logic bench | 0 | 0 | | | sequencer RTL around the model |
| Unknown outputs after reset | 0 | 0 | | | sequencer RTL around the model |
| Setup slack at 100 MHz, 5% derate | at least 0 ns | | 2.40 | slow Liberty | routed sequencer |
| Hold slack, 5% derate | at least 0 ns | | 0.21 | fast Liberty | routed sequencer |
| Routing and DRC violations | 0 | | 0 | | routed sequencer |

Rows marked "project row" are the project's own additions to the specification's rows; the stretch rows gate nothing. The overshoot and the phase margins hold at 25 and 400 fF, and doc/cj-sweep.md gives the bandwidth at 25, 50, 100, 200 and 400 fF at each corner.

## Curves

The curves come from `make datasheet-runs` on commit 3309519, whose circuits are those of the results above, with the extracted leaves, and `make datasheet-plots` (scripts/datasheet_plots.py) on the commit after it, which changed only documents and the wake plot's title. Each picture names its run in its corner.

Transimpedance from the junction current to out at the five corners, Cj 400 fF.

![Transimpedance against frequency](transimpedance.png)

Response of out to a 10 uA photocurrent step at tt, with 25 and 400 fF on the detector.

![Step response](step.png)

Eye of out - ref for PRBS7 at 1 Gb/s, with 40 uA for a one and 0 for a zero, at tt, folded over two unit intervals.

![Eye at 1 Gb/s](eye.png)

Power-up and wake-up at tt: the supply ramps to 100 ns with pd high, pd falls at 302.5 ns, just after a clock edge, and a 5 ns pd pulse follows the first wake-up. In power-down both outputs are held at vss. From the release ref follows its own follower, and out is tied to the reference follower while the clamp is on, so both reach the dark level together and out moves only by the dark offset when the clamp opens.

![Wake-up](wake.png)

## Supply rejection

The gain from vdd to out - ref stays below 0.1 up to 100 MHz at every corner when the detector's n-well sits on a clean node (project rows supply_rejection_10m and supply_rejection_100m, 0.078 and 0.075 at worst, ss_cold). Above that it rises, where the clock's harmonics lie. With the detector's well on vdd, the well's capacitance couples the ripple straight into in, and the gain passes 0.1 near 10 MHz. The dashed curves below are for the well on vdd, from the psrr runs of `make datasheet-runs` on commit 3309519.

![Supply rejection against frequency](supply_rejection.png)

## Average photocurrent

The input stage carries the bleed current (about 160 uA) less the average photocurrent, so the bandwidth falls as the average photocurrent grows, and the input stage turns off near the bleed current. The average photocurrent also pulls out below ref by the transimpedance times the current, about 100 mV at 60 uA, and at ss_cold, where the dark level is lowest, out's follower sink then leaves saturation. The supply rejection degrades with the photocurrent as well.

doc/photocurrent.md gives the rows of the ac, noise, step, op, psrr and loop benches at tt, ss_cold and ss_hot from 0 to 150 uA (`make datasheet-runs` on commit 3309519). Every row holds up to 120 uA at tt and 80 uA at ss_hot, where the bandwidth is the first row to fail, and up to 20 uA at ss_cold, where the headroom of out's follower sink and the supply rejection at 10 MHz fail at 40 uA. The range at ss_cold was 55 uA before the follower's sink was widened to 670 uA for its 3 GHz bandwidth; no finer sweep between 20 and 40 uA was run.

![Transimpedance and bandwidth against average photocurrent](photocurrent.png)

## Cancellation mode

With cancel high a slow loop compares y with the replica's yr, integrates the difference and sinks the average photocurrent at in through a degenerated NMOS, so the input stage and Rf stay at their dark operating point. rssi sources a tenth of the sink's current. The transimpedance then has a high-pass corner, and is read at 10 MHz. Figures from the sign-off in `.ci/run` on commit 53b6c62, schematic of the cancellation block with the extracted leaves:

| Average photocurrent | 0 uA | 100 uA | 500 uA |
|---|---|---|---|
| Zt at 10 MHz, worst corner (dBOhm) | 62.4 | 62.4 | 62.4 |
| Bandwidth, worst corner (MHz) | 758 | 754 | 747 |
| High-pass corner, worst corner (MHz) | 0.0017 | 0.115 | 0.173 |
| DC drop across Rf, tt / worst (mV) | 5.1 / 54.8 | 6.8 / 56.7 | 8.6 / 58.7 |
| rssi error, worst (uA), limit 0.7 and 2.7 | | 0.532 | 1.197 |
| Eye, 40 uA PRBS7 at 1 Gb/s, worst (%) | | | 94.9 |

At 5 uA the rssi error is 0.130 uA at worst (ff_hot) against 0.225 uA. With cancel low the ranges of the section above hold, and in the dark the noise with cancel high is within 0.5% of that with cancel low. The DC drop across Rf stays at the core's dark drop, about 55 mV at ss_hot and 50 mV at ff_cold, with cancel low or high; the project's 20 mV row is unmet at those two corners. Curves of the mode are not drawn yet.

- Use the mode when the average photocurrent can exceed the range with cancel low, or when the limiting amplifier slices at ref: with cancel low, out sits the transimpedance times the average current below ref.
- Change cancel only while pd is high. The loop acquires during the wake-up's fast phase and then holds.
- The high-pass corner is at most 0.17 MHz at 500 uA and falls with the current (0.06 to 0.12 MHz at 100 uA). A run of identical bits droops by the run length over the corner's time constant: PRBS7 at 1 Gb/s (runs of 7 bits) sees under 1% of the swing; a line code must keep runs under about 45 ns for a droop under 5% at 500 uA.
- The slow loop slews at about 13 mV/us at its integrator, so a step of the average light of several hundred uA is taken out in tens of microseconds, not at the corner's rate.
- After a wake-up at 100 uA, ready still rises at 170 ns, but the slow loop moves the outputs for microseconds after either a release or a short pd pulse, so the bench's settling figure passes 200 ns at tt, ss_cold and ss_hot (140 ns at the fast corners). In the dark with cancel high, out stands a few mV above ref after a wake-up. Both are in the pending list.

## Behavioural model

model/fienrx_model.sv is a real-number model of the front end for chip simulation in Icarus: the sequencer's RTL and model/front_end_model.sv with the detector branch, the amplifier's input resistance and two poles, the transimpedance, the input noise, the dark levels of out and ref, and the wake-up. Its parameters are written per corner by scripts/model_fit.py from transistor runs of the extracted leaves into fienrx_params.svh, which the model includes (compile with `-I` on its folder). The model's bandwidth lies within 3.1% of the transistors' at every corner at 400 fF (the model bench in the run of commit bd9b207; the row allows 15%). At 25 fF and tt it gave 898 MHz against the transistors' 858 MHz, 4.7% fast, on the circuits of commit 38a98b5 (not rerun since), because the input stage's inductive input impedance, which lifts the transistors' bandwidth at 400 fF, is not in the model (doc/failures/model-pole-fit.rst). The model holds both outputs at the power-down level while pd is high; from the release ref settles exponentially with out tied to it, and once the clamp opens out settles to its own dark level, with the time constants that put them within 5 mV when the transistors got there. Each seed draws a dark offset of out with the sigma of 30 mismatch samples of the transistors at the same corner. It knows nothing of the supply, the well or the photocurrent's effect on the bias.

## Integration rules

- Hold pd high while vdd ramps up. No power-on reset is built, so a ramp with pd low leaves the counter in an undefined state, and ready may follow the ramp for its first tens of nanoseconds before pd's own level is defined.
- The macro carries 80 pF of MOS decoupling between vdd and vss. The wake-up and eye figures assume it behind a 1 Ohm, 1 nH package and no other decoupling.
- Place the macro with in facing the detector and out and ref facing the limiting amplifier; pin edges and layers are in build/layout/fienrx.lef. The substrate isolation of the sequencer (distance, a p+ ring around the core, an n-well ring around the sequencer, and logic and analog vss joined only at the pin) is drawn, not simulated, since the extraction does not model the substrate.
- Drive iref with 20 uA from a reference that stays on through power-down, with about 1 pF on the pin. The wake-up figures assume a kit pfet_01v8 mirror of 4/2 um with 1 pF on the pin, whose charge on the pin helps the nb line up after release.
- Follow with a PMOS-input limiting amplifier. The dark level of out and ref runs from 0.18 to 0.85 V over the corners, which an NMOS pair would not take at the low end.
- Bias the detector's n-well from a filtered node rather than from vdd. On vdd the well's capacitance brings the supply gain up to 0.1 near 10 MHz.
- Give out and ref the same load. ref is the dark level of out only when both see the same limiting-amplifier input.
- Run the clock at 100 MHz. The wake-up counts clock cycles, so a slower clock lengthens it in proportion and a faster one opens the clamp before the bias has settled.
- Keep the average photocurrent within the range above, or use the cancellation mode.

## Sequencer

The sequencer goes through the stock OpenROAD flow with sky130_fd_sc_hd at 100 MHz (flow/run.sh), and every bench that includes the sequencer simulates its routed netlist. With a 5% derate the worst setup slack is 2.40 ns at the slow corner (ss, 100 C, 1.60 V) and the worst hold slack 0.21 ns at the fast corner (ff, -40 C, 1.95 V), with no routing violation (the flow bench in the run of commit 2b39f42). pd is an asynchronous clear. Only the first synchroniser stage can see its release, so its removal check is waived, and its delay to every clear pin is held within 5 ns.

| Count after the release | fast | clamp | ready |
|---|---|---|---|
| pd high | low | high | low |
| 1 to 11 (after two synchroniser cycles) | high | high | low |
| 12 | low | high | low |
| 13 and 14 | low | low | low |
| 15 on | low | low | high |

ready therefore rises 17 clock edges after the release, 160 to 170 ns at 100 MHz depending on the clock's phase. A shorter pd pulse can disturb the bias without clearing the counter, so ready can stay high while out and ref are more than 5 mV from their final levels. The bias block closes its filter bypasses from the release until fast falls, so the lines charge from the release and not from the first fast cycle.
