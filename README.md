# Fienrx

Fienrx is a regulated-cascode (RGC) transimpedance front end for a monolithic short-reach optical receiver in SKY130. It takes the current of a 25 to 400 fF double photodiode and gives at least 60 dBOhm to 500 MHz. The RGC holds the detector node at a low impedance, so the detector capacitance barely moves the bandwidth. A PMOS common-source stage with a res_high_po feedback resistor sets the transimpedance. A quarter-scale replica of both stages gives the dark level on a second output, so the next limiting amplifier sees signal minus replica with process, supply and temperature drift removed. A small counter clamps both outputs after power-down until the bias has settled, then raises ready.

```
               vdd (n-well)                          hold (shared clamp node)
                   |                                   |              |
  detector    [Cj Rs, Cn0 Rp Rpd]      x                |              |
  junction ------------------> in --> RGC --> Rf stage --y--> follower --> out --> LA input
                                    M1 CG, M2 CS boost      replica 1/4 --yr--> follower --> ref --> LA input
  iref ---> bias: nb, pb, pbb lines, power-down header (vcore), fast-start filter bypass
  clk, pd --> sequencer --> fast, clamp, ready
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| in | input | 0.55 to 0.66 V | Detector anode; photocurrent flows into the pin |
| out | output | 0.24 to 0.94 V, dark | Signal output into a PMOS-input limiting amplifier. While clamped it is cut from its follower and tied to ref |
| ref | output | as out | Replica reference output |
| iref | input | 0.67 to 0.80 V | 20 uA sourced into the pin from a reference that stays on; the pin floats to vdd in power-down |
| clk | input | CMOS | 100 MHz clock |
| pd | input | CMOS | Power-down, active high, asynchronous. Must be held high while vdd ramps up |
| ready | output | CMOS | High once out and ref are released and within 5 mV of their final levels |
| vdd, vss | supply | 1.62 to 1.98 V | One supply for analog and logic, with 100 pF of decoupling on chip |

The levels are those of the op bench at the five corners. No power-on reset is built, so a supply ramp with pd low leaves the counter in an undefined state. The wake-up figures assume the bench reference, a kit PMOS mirror with 1 pF on the pin, whose charge helps the nb line up after release. ready rises 180 to 190 ns after pd falls, depending on the clock phase, and at the latest 200 ns when the first synchroniser flip-flop goes metastable.

## Results

Figures from the `.ci/run` of commit 23445b4 on a clean clone (`signoff run signoff/fienrx.toml` and `signoff run signoff/core.toml`), at tt and at the worst of the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot). The source column says what was simulated: the extracted core with the buffers, bias and sequencer as schematic, or the schematic blocks. The run ended SIGNOFF PASS for the core and SIGNOFF OPEN for the front end, with only the rows of signoff/pending open.

| Row | Limit | tt | Worst | Corner | Source |
|---|---|---|---|---|---|
| Transimpedance, Cj 400 fF | at least 60 dBOhm | 64.4 | 62.8 | ff_hot | extracted core |
| Bandwidth, Cj 400 fF | at least 500 MHz | 909 | 758 | ss_hot | extracted core |
| Bandwidth at tt (stretch) | at least 800 MHz | 909 | | | extracted core |
| Core alone to y, Cj 400 fF (core.toml) | at least 500 MHz | 964 | 836 | ff_hot | extracted core |
| Input noise to 500 MHz | at most 300 nA | 147 | 172 | ff_hot | extracted core |
| Overshoot, Cj 25 fF | at most 10% | 0.01 | 2.4 | ss_cold | extracted core |
| Overshoot, Cj 400 fF | at most 10% | 1.9 | 5.7 | ss_cold | extracted core |
| RGC phase margin, 25 and 400 fF | at least 45 deg | 79.1 | 79.1 | tt | schematic blocks with extracted wiring |
| Feedback phase margin, 25 and 400 fF | at least 45 deg | 88.5 | 82.2 | ss_cold | schematic blocks with extracted wiring |
| Supply current | at most 5 mA | 2.44 | | | extracted core |
| Power-down current | at most 10 uA | | 1.82 | ff_hot | extracted core |
| Release to ready | at most 200 ns | 181.8 | 182.0 | ss_cold | extracted core |
| Release to out and ref within 5 mV | at most 200 ns | 162.8 | 173.5 | ff_hot | extracted core |
| Ready after settling (project row) | at least 0 ns | 19.0 | 8.1 | ff_hot | extracted core |
| out - ref while clamped (project row) | at most 5 mV | 0.11 | 0.14 | ff_hot | extracted core |
| End of a 5 ns pd pulse to ready (project row) | at most 200 ns | 183.8 | 184.1 | ss_cold | extracted core |
| End of a 5 ns pd pulse to settled (project row) | at most 200 ns | 165.6 | 165.8 | ss_hot | extracted core |
| PRBS7 bit errors, 127 bits at 1 Gb/s | 0 | 0 | 0 | every corner | extracted core |
| Eye opening at the eye centre (project row) | at least 50% | 94.9 | 93.6 | ss_hot | extracted core |
| Gain from vdd to out - ref at 10 MHz (project row) | at most 0.1 | 0.032 | 0.053 | ss_cold | extracted core |
| Gain from vdd to out - ref at 100 MHz (project row) | at most 0.1 | 0.048 | 0.062 | ss_cold | extracted core |
| Headroom, V_DS - V_DSAT (project row) | at least 50 mV | 364 | 102 | ss_cold | schematic blocks (operating point) |
| Dark offset sigma, 30 samples (stretch) | at most 10 mV | 6.1 | | | extracted core |

The dark offset sigma was 9.6 mV on the first cut's schematic and is 8.1 mV on the current schematic (`signoff sim signoff/fienrx.toml offset --corner tt --samples 30 --schematic`); the extracted core draws each finger unit's mismatch on its own, which gives 6.1 mV. The whole check took 466 s of wall time and 41 CPU minutes on 8 cores, the function bench up to 345 s a corner.

The model, the sequencer's signoff benches and its stock flow, the circuit and logic faults, the Cj sweep and the datasheet are not built yet, so their rows stand open in `signoff/pending`.

## Drawn core

The RGC, the Rf stage and the replica are drawn as one core by `layout/core.tcl`, a Magic script that places the kit's device generators by coordinates. Main and replica devices of M2, M3, M5 and M6 share rows of 15 units with the replica's at positions 5, 8 and 11 and a dummy at each end. The resistor pairs are arrays of unit strips with the main's between the replica's. M1 and its replica sit side by side in one deep n-well, each in its own p-well, and the deep n-well is fed from vcore through a 21 kOhm and 0.5 pF filter. `signoff run signoff/core.toml` checks DRC in KLayout and Magic, LVS in Netgen and the core's own bandwidth row on the extraction, and plants one layout fault (a replica unit of M5 drawn as a main unit), which LVS catches.

![Drawn core](doc/core_layout.png)

The picture is rendered from the GDS by layout/render.py (`make layout-png`).

The extraction puts 63 fF of wiring on in, 79 fF on x and 53 fF on y, more than the plan's estimates of 20, 30 and 20 fF, mostly as coupling between neighbouring source and drain columns. Every row of signoff/fienrx.toml simulates this extraction for the core, with the other blocks as schematic. The loop bench breaks both loops inside the schematic blocks rgc and tia_stage, so make writes the extracted wiring on in, x, y, g1 and sb into build/loop/wire_caps.sp (scripts/node_caps.py), and the bench adds it as grounded capacitors. The op bench builds the chain from the same schematic blocks to reach each device by name, which gives the same operating point, because the extraction adds only capacitance.

signoff's LVS passes a deep n-well whose tie is cut, since the floating well extracts as a node with no device. `make check-layout` runs scripts/check_dnw_tie.py on the extraction, and on a copy with the tie cut, which it must refuse. The row core-dnw-tie in signoff/pending records this.

## Crossings

`make crossings` runs the op, ac, step, loop and psrr benches at 14 crossings of the ranges (fs and sf, slow process with low passives, fast process with high passives, at both supplies and temperatures) outside CI, and scripts/crossings_table.py writes doc/crossings.md from that run.

## Use

Build the sequencer netlist, the drawn core, its extraction and the loop bench's wiring, and characterise the main benches at tt:

```
make
make characterise
```

Run the tests and the whole sign-off, then print the pending list:

```
make check
```

`make check` is what `.ci/run` calls. It needs the tools of this machine on the path (ngspice, Yosys, Icarus Verilog, Magic, Netgen, KLayout and `signoff`) and the SKY130 kit under `$PDK_ROOT`. `make crossings` and `make layout-png` are not part of it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs every bench at the five corners and the offset bench over 30 mismatch samples, and holds each figure to the locked limits in `signoff/fienrx.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make check` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | One subcircuit a file: rgc, tia_stage, replica, core, sf_buffer, bias, and the top fienrx.sp |
| rtl | The sequencer in SystemVerilog |
| benches | ngspice decks, the detector, LA input and reference models, and the PRBS7 pattern written by scripts/prbs_pwl.py |
| scripts | Synthesis of the sequencer and its SPICE netlist, the pattern generator, bench run times, the crossings table, the deep n-well check and the node capacitance of the extraction |
| layout | The Magic script of the core and the KLayout script of its picture |
| crossings | The configuration of the crossing run |
| tests | Icarus bench of the sequencer and tests of the scripts; tests/cases holds their inputs, tests/faults the planted faults |
| doc | Design review, the crossing table, the layout picture and notes on design failures |
| signoff | Configuration, the locked limits and the pending list |
