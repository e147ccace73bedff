# Wake-up of the whole extracted macro

We run the wake bench on the flat netlist of the whole macro from `signoff extract signoff/macro.toml fienrx`, with the top's wiring and the sequencer's routed cells, at the corners tt, ss_cold, ss_hot, ff_cold, ff_hot, and every figure meets its limit. signoff labels these runs schematic, since the configuration includes that netlist as it is.

The configuration (crossings/macro_wake.toml) includes none of the locked limits and lies outside signoff/, so CI never runs it.

The whole run has the signoff verdict PASS.

This note is written by scripts/macro_wake_table.py (`make macro-wake`) on commit `3947f94`.

## Misses

None.

## Figures

A missed figure is in bold.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| wake_ready | at most 200 ns | 170.2 | 170.9 | 170.7 | 170 | 170 |
| wake_settle | at most 200 ns | 140.9 | 116.3 | 141.7 | 140.6 | 140.6 |
| wake_ready_margin | at most 180 ns | 170.2 | 170.9 | 170.7 | 170 | 170 |
| wake_ready_after_settle | at least 5 ns | 29.29 | 54.64 | 29.05 | 29.41 | 29.4 |
| wake_clamp | at most 5 mV | 0.9864 | 0.6546 | 1.08 | 0.9636 | 1.002 |
| wake_common | at most 20 mV | 1.64 | 1.918 | 1.303 | 2.7 | 2.53 |
| wake_pulse_ready_low | at least 1 | 1 | 1 | 1 | 1 | 1 |
| wake_pulse_ready | at most 200 ns | 162.7 | 163.4 | 163.2 | 162.5 | 162.5 |
| wake_pulse_settle | at most 200 ns | 128.3 | 148.6 | 150.3 | 108.1 | 113.1 |
| wake_pulse_ready_after_settle | at least 5 ns | 34.4 | 14.84 | 12.95 | 54.41 | 49.38 |
| wake_pulse_clamp | at most 5 mV | 0.6561 | 0.5601 | 0.6409 | 0.5284 | 0.7089 |
| wake_pulse_common | at most 20 mV | 1.983 | 6.683 | 6.699 | 3.037 | 2.639 |
