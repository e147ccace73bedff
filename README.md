# Fienrx

Fienrx is a regulated-cascode (RGC) transimpedance front end for a monolithic short-reach optical receiver in SKY130. It takes the current of a 25 to 400 fF double photodiode and gives at least 60 dBOhm to 500 MHz. The RGC holds the detector node at a low impedance, so the detector capacitance barely moves the bandwidth. A PMOS common-source stage with a res_high_po feedback resistor sets the transimpedance. A quarter-scale replica of both stages gives the dark level on a second output, so the next limiting amplifier sees signal minus replica with process, supply and temperature drift removed. A small counter clamps out to the reference follower after power-down until the bias has settled, then raises ready. With cancel high, a slow loop takes the average photocurrent out at the input and reports a tenth of it on rssi.

Every block but the cancellation block is drawn. The macro's GDS, LEF and stub have no cancel or rssi pin yet, and the whole macro is not extracted. `make` hands over build/layout/fienrx.gds and fienrx.lef, the blackbox stub macro/fienrx.v for the digital flow, and the real-number model.

```
               vdd (n-well)
                   |
  detector    [Cj Rs, Cn0 Rp Rpd]      x
  junction ------------------> in --> RGC --> Rf stage --y--> follower --+-- switch --> out --> LA input
                                    M1 CG, M2 CS boost                  hold (clamped)
                                                                         |
                                    replica 1/4 ------------yr--> follower --+-- switch --> ref --> LA input
  iref ---> bias: nb, pb, pbb lines, power-down header (vcore), filter bypass from release to the end of fast
  cancel --> cancellation: y against yr, integrator, sink at in ---------------------------------> rssi
  clk, pd --> sequencer --> fast, clamp, ready
```

## Ports

| Port | Direction | Level | Edge | Layer | Function |
|---|---|---|---|---|---|
| in | input | 0.55 to 0.66 V | left | metal4 | Detector anode; photocurrent flows into the pin |
| out | output | see below, dark | right | metal3 | Signal output into a PMOS-input limiting amplifier. While clamped it is cut from its follower and tied to the reference follower |
| ref | output | as out | right | metal3 | Replica reference output |
| iref | input | 0.67 to 0.80 V | left | metal4 | 20 uA sourced into the pin from a reference that stays on; the pin floats to vdd in power-down |
| clk | input | CMOS | bottom | metal3 | 100 MHz clock |
| pd | input | CMOS | bottom | metal4 | Power-down, active high, asynchronous. Must be held high while vdd ramps up. Hold high for at least 5 ns |
| ready | output | CMOS | bottom | metal3 | High once out and ref are released and within 5 mV of their final levels |
| cancel | input | CMOS | not drawn yet | | High: the average photocurrent is taken out at in. A static setting, changed only while pd is high |
| rssi | output | 0 to 1 V into 20 kOhm | not drawn yet | | A tenth of the cancelled current, sourced into a resistor to vss; none while cancel is low |
| vdd | supply | 1.62 to 1.98 V | top | metal4 | One supply for analog and logic; the macro carries 80 pF of decoupling |
| vss | supply | 0 V | bottom | metal4 | Analog and logic ground, joined only at this pin |

The levels are those of the op bench at the five corners; out and ref sit at 0.18 V (ss_cold) to 0.85 V (ff_hot) when dark. No power-on reset is built, so a supply ramp with pd low leaves the counter in an undefined state. The wake-up figures assume the bench reference, a kit pfet_01v8 mirror of 4/2 um with 1 pF on the pin, and the macro's own decoupling behind a 1 Ohm, 1 nH package. Released just after the clock edge that the first synchroniser flip-flop samples (the worst phase), ready rises 169.7 to 170.2 ns after pd falls, and after a 5 ns pd pulse that ends just before that edge (the best phase) 162.3 to 162.7 ns after its end, with the outputs settled before ready rises in both cases (the run named under Results). A release inside the first flip-flop's recovery window, where it may go metastable, was not simulated.

## Results

Figures from the sign-off in `.ci/run` on commit 53b6c62, whose circuits and benches are those of the final commit, at tt and at the worst of its corners: bias.toml, core.toml and sf_buffer.toml ended SIGNOFF PASS, fienrx.toml and macro.toml SIGNOFF OPEN with the rows of signoff/pending. Every row of signoff/fienrx.toml simulates the extracted core, followers and bias block with the schematic of the cancellation block and the sequencer's routed netlist (signoff labels such a run "schematic"), with cancel low unless the cancellation mode's section says otherwise. The whole macro's row could not run, since the macro has no cancellation block yet; its figures are those of commit bd9b207. doc/datasheet.md gives the same table with the curves.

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

The make check of that CI run took 944 s of wall time and 4,964 CPU seconds (83 CPU minutes) on 8 cores, against 1,297 s and 7,086 CPU seconds (118 CPU minutes) for `.ci/run` on a clean clone of commit d4f5b9a, before the mode, measured on this machine in the same session (that earlier run shared the machine with two ngspice runs of another job). The long benches now solve with KLU and take the steps their data need: the function bench at most 50 ps, supply and power-down 1 ns, step 10 ps, the model fit's wake-up 1 ns. Over the five corners the function bench took 739 s of ngspice time (up to 157 s a corner), wake 1,317 s (10 runs with the mode's, up to 177 s), model 773 s, supply 285 s, power-down 257 s and the mode's eye 421 s (scripts/bench_times.py).

## Cancellation mode

With cancel high, circuits/cancel.sp takes the average photocurrent out at in. A slow loop compares y with the replica's yr through 20 kOhm, integrates their difference on 6 pF and drives a degenerated NMOS sink at in, so M1 keeps its dark current and Rf carries only the dark current that the replica carries too. rssi sources a tenth of the sink's current through a cascoded lvt mirror into a resistor to vss. With cancel low the integrator is held at vss, the sink and rssi carry nothing, and every row of the specification holds as without the block.

The loop acquires during fast through a second transconductor, a pair degenerated by 2 kOhm that reaches the integrator through a switch with a dummy. From the release until fast rises, a source follower presets the integrator near the sink's threshold, because the loop has no gain while the sink is off. The slow transconductor runs on about 40 nA a side in weak inversion, which puts the high-pass corner at 0.17 MHz at worst (500 uA, ss_cold) and lets it slew the integrator at about 13 mV/us, so a step of several hundred uA of average light takes tens of microseconds to be taken out. pd and cancel low both clear the integrator.

Figures from the sign-off in `.ci/run` on commit 53b6c62, whose circuits and benches are those of the final commit. The rows are the project's own.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Zt at 10 MHz, cancel high, 0 to 500 uA | at least 60 dBOhm | 64.1 | 62.4 | ff_hot, 0 uA | met |
| Bandwidth, cancel high, 0 to 500 uA | at least 500 MHz | 903 | 747 | ss_hot, 500 uA | met |
| High-pass corner, cancel high | at most 0.2 MHz | 0.137 | 0.173 | ss_cold, 500 uA | met |
| Headroom, cancel high, 0 to 500 uA | at least 50 mV | 202 | 98.6 | ss_cold, 500 uA | met |
| DC drop across Rf, cancel high, 0 to 500 uA | at most 20 mV | 8.6 | 58.7 | ss_hot, 500 uA | missed at ss_hot and ff_cold, pending |
| rssi error at 5 uA | at most 0.225 uA | 0.084 | 0.130 | ff_hot | met |
| rssi error at 100 uA | at most 0.7 uA | 0.287 | 0.532 | ff_hot | met |
| rssi error at 500 uA | at most 2.7 uA | 0.488 | 1.197 | ff_hot | met |
| rssi with cancel low at 500 uA | at most 0.01 uA | 0.00004 | 0.0096 | ff_hot | met |
| Noise with cancel high over cancel low, dark | at most 1.1 | 1.002 | 1.004 | ff_cold | met |
| Eye, 40 uA PRBS7 at 1 Gb/s on 500 uA, awake | at least 50% | 99.2 | 94.9 | ss_cold | met, 0 bit errors |
| Loop phase margin, fast path on, 100 and 500 uA | at least 45 deg | 74.7 | 64.0 | ff_cold, 500 uA | met |
| Release to ready, cancel high, 100 uA | at most 200 ns | 169.9 | 170.2 | ss_hot | met |
| Release to settled, cancel high, 100 uA | at most 200 ns | 222.4 | 222.4 | tt | missed at tt, ss_cold and ss_hot, pending |
| Ready after settling, cancel high, 100 uA | at least 5 ns | -52.4 | -52.4 | tt | missed at tt, ss_cold and ss_hot, pending |
| DC drop across Rf over a pattern after ready, wake-up under PRBS7 light, 100 uA | at most 20 mV | 1.04 | | tt only | met |
| Supply current, cancel high, 500 uA (photocurrent included) | at most 5 mA | 3.56 | | tt only | met |
| Power-down current, cancel high | at most 10 uA | | 2.80 | ff_hot | met |

The DC drop across Rf is the dark drop that the core has with cancel low as well, about 55 mV at ss_hot and 50 mV at ff_cold, which the loop cannot see because the replica carries it too (doc/failures/cancel-rf-drop.rst). The wake-up rows fail because the bench's final levels come after a second acquisition at the pd pulse, a few mV from the first, and the slow loop still moves them (doc/failures/cancel-dark-wake.rst). The block is not drawn yet, so every row simulates its schematic, the macro's LVS fails, and the model does not carry the mode; signoff/pending lists each.

## Behavioural model

model/fienrx_model.sv is a real-number model of the front end for chip simulation in Icarus. It contains the sequencer's RTL and model/front_end_model.sv, which carries the detector branch (Cj, Rs, and Cn0, Rp, Rpd with its DC block), the amplifier's input resistance, two amplifier poles and the low-frequency transimpedance, white input noise from a seeded generator, the dark levels of out and ref (their difference is the dark offset), and the wake-up: both outputs sit at the power-down level while pd is high, ref settles from the release with out tied to it while the clamp is on, and out settles to its own dark level once the clamp opens. Each seed draws its own dark offset of out around the nominal level, with the sigma of the transistors' mismatch. The model is a state-space system that is discretised exactly for an input held over each step, so any step is stable.

The parameters come from an include file, fienrx_params.svh, which scripts/model_fit.py writes for one corner from runs of the transistors: an AC run of the awake chain with the extracted core (transimpedance, input resistance at 1 MHz, dark levels), a .noise run (input noise to 500 MHz, spread evenly over that band), and a power-down and wake-up of the whole front end with the sequencer as its routed netlist (power-down level, settling from the release and after the clamp opens), and 30 mismatch samples of the awake chain with the seeds of the dark offset row (the offset sigma). The fit divides the detector's current division out of the transimpedance and fits two poles to the magnitude of the rest up to 1.5 times its -3 dB edge. scripts/response.py holds the bandwidth, overshoot and two-pole fit, with tests on known one-pole and two-pole responses.

The model bench (`model` in signoff/fienrx.toml) fits the model at each corner, drives the model with tones at the AC run's frequencies (benches/model_tones.sv) and prints the model's bandwidth against the transistors'. It also runs benches/model_offset.sv, 400 copies of the model with fixed seeds, and prints the spread of their dark offsets against the fitted sigma (project row model_offset_spread). The logic bench (`logic`) fits the model at tt and runs benches/logic_tb.sv, a self-checking bench of the sequencer's RTL around the model: wake-ups at several clock phases, pd pulses down to 5 ns between clock edges, the clock stopped in power-down and while awake, ready against the model's settling, and a reset test that counts every unknown output after pd.

## Sequencer flow

flow/run.sh takes the sequencer through the stock OpenROAD flow with sky130_fd_sc_hd at 100 MHz, timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate in flow/constraint.sdc, and writes the routed design's SPICE netlist with OpenROAD's write_cdl (build/sequencer/sequencer.sp), which every bench with the sequencer simulates. pd is an asynchronous clear whose release only the first synchroniser stage can see, so the SDC bounds its delay to every clear pin at 5 ns and waives its removal check. `flow/run.sh report` (the `flow` bench) prints the worst setup and hold slack of both corners and the router's violations. The Icarus bench tests/sequencer_tb.sv runs on the RTL and on the routed netlist in `make check`.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| Rf drawn and entered in the 0.35 um high-resistance poly instead of the 0.69 um one, so Rf nearly doubles and the model's poles move | tests/faults/feedback_resistor_narrow.patch | row bandwidth |
| The pb filter capacitors drawn and entered with their plates on vss instead of vcore | tests/faults/pb_filter_to_ground.patch | row supply_rejection_100m |
| The counter started from the first synchroniser stage | tests/faults/synchroniser_one_stage.patch | row logic_bench |
| A replica unit of M5 drawn as a main unit (signoff/core.toml) | tests/faults/layout_replica_unit.patch | LVS |
| The signal follower's clamp pin left out of the top's routes (signoff/macro.toml) | tests/faults/macro_clamp_open.patch | LVS |
| The signal-strength copy drawn as two of the sink's ten units, so rssi reports a fifth of the cancelled current | tests/faults/rssi_copy_double.patch | row rssi_100u |

`make check` also draws copies that the project's own checks must refuse: the core with Ry's top terminal on one via1 (tests/cases/ry_one_via1.patch, the current-density check) and the core and the follower with their deep n-well ties cut (tests/cases/dnw_tie_cut.patch and dnw_tie_cut_sf_buffer.patch, the deep n-well check).

## Cj sweep

`make cj-sweep` runs the ac and step benches at Cj of 25, 50, 100, 200 and 400 fF at the five corners on the extracted core, and scripts/cj_sweep.py writes the bandwidth, the overshoot and the ratio of the bandwidths at 400 and 25 fF into doc/cj-sweep.md, with failed measurements listed. The bandwidth grows slightly with Cj, by 3 to 6%, because the input stage's input impedance turns inductive above about 10 MHz and peaks with the detector's capacitance.

## Datasheet

doc/datasheet.md describes the front end for its users: pins, operating conditions, the results table, the main curves, supply rejection, the average-photocurrent range, the model and the integration rules. `make datasheet-runs` runs the signoff benches that the curves need, including a photocurrent sweep at tt, ss_cold and ss_hot, and `make datasheet-plots` draws the curves (scripts/datasheet_plots.py, with matplotlib) and writes doc/photocurrent.md.

## Drawn blocks

Each leaf is drawn by a short Magic script under layout/ that places the kit's device generators by coordinates and shares its drawing procedures from layout/draw.tcl: the core (RGC, Rf stage and replica) by core.tcl, the output follower by sf_buffer.tcl (one cell, placed twice) and the bias block by bias.tcl. Each has a configuration of kind analog with DRC in KLayout and Magic, LVS in Netgen, extraction and one row on the block alone at tt, ss_cold, ss_hot and ff_hot, and every row of signoff/fienrx.toml simulates the three extractions with the sequencer's routed netlist.

| Block | Configuration | Row on the block alone | Size |
|---|---|---|---|
| core | signoff/core.toml | core_bandwidth, junction current to y, Cj 400 fF, at least 500 MHz | 108 x 149 um |
| sf_buffer | signoff/sf_buffer.toml | follower_bandwidth, in to out into the LA input, at least 3 GHz | 32 x 43 um |
| bias | signoff/bias.toml | bias_settle, release to nb and vcore - pb within 1% for good, at most 100 ns | 94 x 180 um |

In the core, main and replica devices of M2, M3, M5 and M6 share rows of 15 units with the replica's at positions 5, 8 and 11 and a dummy at each end, and the resistor pairs are arrays of unit strips with the main's between the replica's. M1 and its replica sit in one deep n-well, each in its own p-well (M1R's a quarter of M1's), and the deep n-well is fed from vcore through a 21 kOhm and 0.5 pF filter. The metal3 trunks run over the rows' centre line, the replica's narrow ones in the middle between two vss shields. The extraction puts 52 fF of wiring on in, 80 fF on x and 48 fF on y; the replica's inr, xr, yraw and g1r carry 0.57, 0.36, 0.40 and 0.35 of the main's wiring, and g1 couples 2.6 fF to g1r (all from `signoff extract signoff/core.toml core` on commit e90be97). A quarter cannot be reached while the replica's units span half of each row. The replica tracks the main to 471 MHz at tt (inr to yraw), against 995 MHz for the main.

The loop bench breaks the main's and the replica's loops inside the schematic blocks, so make writes the extracted wiring on in, x, y, g1, sb and their replica nodes into build/loop/wire_caps.sp (scripts/node_caps.py), and the bench adds it as grounded capacitors. The op bench builds the chain from the schematic blocks of the core and from copies of the follower and bias schematics that make writes under other names (build/op/named_blocks.sp), to reach each device by name; the extraction adds only capacitance, so the operating point is the same.

signoff's LVS passes a deep n-well whose tie is cut, since the floating well extracts as a node with no device. `make check-layout` runs scripts/check_dnw_tie.py on the core's extraction and on the follower's, and on copies with the tie cut, which it must refuse. The rows core-dnw-tie and sf_buffer-dnw-tie in signoff/pending record this.

## Current density

Every cut and strap that carries a branch current is sized from that current at ff_hot (ff, 1.98 V, 85 C) against the kit's limits at 90 C from its technology LEF: per cut 0.36 mA for mcon, 0.29 mA for via1, 0.48 mA for via2 and via3 and 2.49 mA for via4, per um of width 2.8 mA for metal1 and metal2 and 6.8 mA for metal3 and metal4. Each script records its high-current joins in build/layout/CELL.joins, and `make check-density` (scripts/check_density.py) runs the op bench at ff_hot, counts each join's cuts or measures its strap's width in the GDS, and fails on any join over its limit. It must also refuse a copy of the core whose Ry terminal is back on one via1, as in the core's first drawing.

## Macro

layout/fienrx.tcl draws the top cell fienrx, 372 x 392 um (0.146 mm2). The signal runs left to right: in enters on the left edge, over the core's left part on metal4, and out and ref leave the followers on the right edge. The bias block sits above the core's supply end, the two followers are stacked on the right with the reference one above, and the sequencer's routed GDS from the flow sits in the bottom right corner, farthest from in, inside an n-well ring on vdd. The core has a p+ ring on vss. Between the core and the blocks above it, nets run on metal4 tracks and reach their pins on metal3 drops, so only a track and a drop of one net ever meet. Analog vss runs along the bottom edge, and the sequencer's ground reaches the vss pin on its own lead, so the two meet only at the pin. Beside the core, 80 nfet_01v8 units of 4 x 8/4 um give 80 pF of decoupling from vdd to vss, which the function and wake benches take from circuits/fienrx.sp instead of a bench capacitor. The flow's pin shapes carry no metal under their labels, so the top paints metal3 over each of them.

![Whole macro](doc/macro_layout.png)

The pictures are rendered from the GDS by layout/render.py (`make layout-png`).

`signoff run signoff/macro.toml` checks the top cell alone with the leaves and the routed standard cells below it: DRC, LVS of the whole against circuits/fienrx.sp with the sequencer's routed netlist (build/macro/fienrx.sp, written by make), the LEF that Magic writes (build/layout/fienrx.lef), extraction, and the bandwidth from the junction current to out - ref of the whole extracted macro at 400 fF at tt, ss_cold, ss_hot and ff_hot. An operating point has no history, so scripts/macro_ac.py first wakes the macro up in a transient and then sets every node of the AC run's operating point from its end by nodesets, and v(clamp) is printed and judged. macro/fienrx.v is a blackbox stub of the pins for the digital flow.

## Crossings

`make crossings` runs the op, ac, step, loop and psrr benches at 14 crossings of the ranges (fs and sf, slow process with low passives, fast process with high passives, at both supplies and temperatures) outside CI, on the extracted core, followers and bias block, and scripts/crossings_table.py writes doc/crossings.md from that run. Its last run started on commit bd9b207 and wrote the table on 79c76e9, whose leaf scripts draw the same layouts (compared cell by cell); every row was met at every crossing.

## Wake-up of the whole macro

`make macro-wake` extracts the whole macro (`signoff extract signoff/macro.toml fienrx`) and runs the wake bench on that flat netlist at the five corners through crossings/macro_wake.toml, outside CI, and scripts/macro_wake_table.py writes doc/macro-wake.md. Its last run, on commit 3947f94 (before the cancel and rssi pins), met every wake row at every corner: ready 170.0 to 170.9 ns, settled 116.3 to 141.7 ns after the release, ready at least 29.1 ns after settling, and a common-mode move of at most 2.7 mV. The settling figure at tt is 141 ns on the whole macro against 65 ns on the leaves, because fast_n reaches the bias block about 0.3 ns after fast falls through the top's wiring, so the nb bypass's dummy turns on while the bypass is still on and out and ref dip by 5.5 mV (doc/failures/macro-fast-kick.rst). That skew is not mended yet. Until the cancellation block is drawn into the macro, the wake bench names pins that the extracted macro lacks, and the target fails.

## Use

Build the sequencer through the flow, the drawn leaves, the macro with its GDS, LEF and LVS netlist, the core's extraction and the loop and op benches' inputs, and characterise the main benches at tt:

```
make
make characterise
```

Run the tests and the whole sign-off, then print the pending list:

```
make check
```

`make check` is what `.ci/run` calls. It needs the tools of this machine on the path (ngspice, Yosys, OpenROAD, Icarus Verilog, Magic, Netgen, KLayout and `signoff`), OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and matplotlib and KLayout's Python module. `.ci/run` installs the two Python packages into a virtual environment under build/venv and puts it first on the path, so it also works where python3 is a distribution's, which refuses pip installs into its own environment (it installs python3-venv where that is missing). To run `make check` by hand, do the same:

```
python3 -m venv build/venv
build/venv/bin/python3 -m pip install matplotlib==3.10.0 klayout==0.30.12
PATH=$PWD/build/venv/bin:$PATH make check
```

`make crossings`, `make macro-wake`, `make cj-sweep`, `make datasheet-runs`, `make datasheet-plots` and `make layout-png` are not part of it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `make check` runs it on every configuration in signoff/: fienrx.toml (kind models) runs every bench at the five corners and the offset bench over 30 mismatch samples, and holds each figure to the locked limits in `signoff/fienrx.limits.toml` and to the project's own rows; core.toml, sf_buffer.toml and bias.toml check each drawn leaf, and macro.toml the whole macro. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make check` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | One subcircuit a file: rgc, tia_stage, replica, core, sf_buffer, bias, cancel, and the top fienrx.sp with the macro's decoupling |
| rtl | The sequencer in SystemVerilog |
| model | The real-number model of the front end |
| flow | The sequencer's configuration, constraints and script for the stock OpenROAD flow |
| benches | ngspice decks, the detector, LA input and reference models, the PRBS7 pattern written by scripts/prbs_pwl.py, and the model's tone bench and the logic bench in SystemVerilog |
| scripts | The model's fit and benches, the macro's AC bench, the response measurements, the Cj sweep table, the datasheet plots, the pattern generator, bench run times, the crossings table, the deep n-well and current-density checks and the node capacitance of the extraction |
| layout | The Magic scripts of the core, the follower, the bias block and the top, their shared drawing procedures, and the KLayout script of the pictures |
| macro | The blackbox stub of the macro's pins for the digital flow |
| crossings | The configurations of the crossing run and of the whole macro's wake-up |
| tests | Icarus bench of the sequencer and tests of the scripts; tests/cases holds their inputs, tests/faults the planted faults |
| doc | Datasheet with its curves, design review, the crossing, Cj sweep and photocurrent tables, the layout pictures and notes on design failures |
| signoff | Configuration, the locked limits and the pending list |
