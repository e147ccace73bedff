# Crossings of the ranges

We run the short benches (ac, step, loop, psrr) once at 3 crossings of the process, supply, temperature and passive ranges that the sign-off corners leave out. Every figure below comes from the schematic netlist, and 3 figures miss their limits.

The limits are the specification's, except for supply_gain_100m, which is the project's own.

The configuration (tests/cases/crossings_good/crossings.toml) includes none of the locked limits and lies outside signoff/, so CI never runs it.

The whole run has the signoff verdict FAIL.

This note is written by scripts/crossings_table.py (`make crossings`) on commit `COMMIT`.

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| slow_cold | ss | 1.62 | -40 | low | low |
| fast_hot | ff | 1.98 | 85 | high | high |
| cross | fs | 1.62 | 85 | high | high |

## Misses

- overshoot_25f at slow_cold cj=25f: 12.5 % against at most 10 %
- stability_rgc at slow_cold cj=400f: 44 deg against at least 45 deg
- supply_gain_100m at cross: 0.13 against at most 0.1

## Margins

The margin is the distance from the limit, negative where the limit is missed.

| Row | Limit | Smallest margin | Where | Missed |
|---|---|---|---|---|
| transimpedance | at least 60 dBohm | 0 dBohm | fast_hot | 0 of 3 |
| overshoot_25f | at most 10 % | -2.5 % | slow_cold cj=25f | 1 of 3 |
| stability_rgc | at least 45 deg | -1 deg | slow_cold cj=400f | 1 of 6 |
| supply_gain_100m | at most 0.1 | -0.03 | cross | 1 of 3 |

## Figures

| Row | Where | Figure | Limit | Margin | Result |
|---|---|---|---|---|---|
| transimpedance | slow_cold | 62.5 dBohm | at least 60 dBohm | 2.5 dBohm | met |
| transimpedance | fast_hot | 60 dBohm | at least 60 dBohm | 0 dBohm | met |
| transimpedance | cross | 64 dBohm | at least 60 dBohm | 4 dBohm | met |
| overshoot_25f | slow_cold cj=25f | 12.5 % | at most 10 % | -2.5 % | **missed** |
| overshoot_25f | fast_hot cj=25f | 3 % | at most 10 % | 7 % | met |
| overshoot_25f | cross cj=25f | 9 % | at most 10 % | 1 % | met |
| stability_rgc | slow_cold cj=25f | 70 deg | at least 45 deg | 25 deg | met |
| stability_rgc | slow_cold cj=400f | 44 deg | at least 45 deg | -1 deg | **missed** |
| stability_rgc | fast_hot cj=25f | 50 deg | at least 45 deg | 5 deg | met |
| stability_rgc | fast_hot cj=400f | 80 deg | at least 45 deg | 35 deg | met |
| stability_rgc | cross cj=25f | 60 deg | at least 45 deg | 15 deg | met |
| stability_rgc | cross cj=400f | 47 deg | at least 45 deg | 2 deg | met |
| supply_gain_100m | slow_cold | 0.02 | at most 0.1 | 0.08 | met |
| supply_gain_100m | fast_hot | 0.05 | at most 0.1 | 0.05 | met |
| supply_gain_100m | cross | 0.13 | at most 0.1 | -0.03 | **missed** |
