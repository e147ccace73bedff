# Crossings of the ranges

We run the short benches (op, ac, step, loop, psrr) once at 14 crossings of the process, supply, temperature and passive ranges that the sign-off corners leave out. Every figure below comes from the schematic netlist, and every figure meets its limit.

The limits are the specification's, except for headroom, supply_gain_10m and supply_gain_100m, which are the project's own.

The configuration (crossings/crossings.toml) includes none of the locked limits and lies outside signoff/, so CI never runs it.

The whole run has the signoff verdict PASS.

This note is written by scripts/crossings_table.py (`make crossings`) on commit `0cedf39` + uncommitted changes.

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| fs_1v62_cold_rhigh | fs | 1.62 | -40 | high | high |
| fs_1v62_hot_rhigh | fs | 1.62 | 85 | high | high |
| fs_1v98_hot_rlow | fs | 1.98 | 85 | low | low |
| sf_1v62_cold_rhigh | sf | 1.62 | -40 | high | high |
| sf_1v62_hot_rhigh | sf | 1.62 | 85 | high | high |
| sf_1v98_hot_rlow | sf | 1.98 | 85 | low | low |
| ss_1v62_cold_rlow | ss | 1.62 | -40 | low | low |
| ss_1v62_hot_rlow | ss | 1.62 | 85 | low | low |
| ss_1v98_cold_rlow | ss | 1.98 | -40 | low | low |
| ss_1v98_hot_rlow | ss | 1.98 | 85 | low | low |
| ff_1v62_cold_rhigh | ff | 1.62 | -40 | high | high |
| ff_1v62_hot_rhigh | ff | 1.62 | 85 | high | high |
| ff_1v98_cold_rhigh | ff | 1.98 | -40 | high | high |
| ff_1v98_hot_rhigh | ff | 1.98 | 85 | high | high |

## Misses

None.

## Margins

The margin is the distance from the limit, negative where the limit is missed.

| Row | Limit | Smallest margin | Where | Missed |
|---|---|---|---|---|
| headroom | at least 50 mV | 6.944 mV | fs_1v62_cold_rhigh | 0 of 14 |
| transimpedance | at least 60 dBohm | 2.357 dBohm | fs_1v98_hot_rlow cj=400f | 0 of 14 |
| bandwidth | at least 500 MHz | 227 MHz | fs_1v62_hot_rhigh cj=400f | 0 of 14 |
| overshoot_25f | at most 10 % | 9.441 % | sf_1v62_cold_rhigh cj=25f | 0 of 14 |
| overshoot_400f | at most 10 % | 6.001 % | sf_1v62_cold_rhigh cj=400f | 0 of 14 |
| stability_rgc | at least 45 deg | 37.54 deg | ss_1v98_cold_rlow cj=400f | 0 of 28 |
| stability_feedback | at least 45 deg | 38.02 deg | sf_1v62_cold_rhigh cj=400f | 0 of 28 |
| supply_gain_10m | at most 0.1 | 0.05686 | ss_1v62_cold_rlow | 0 of 14 |
| supply_gain_100m | at most 0.1 | 0.0557 | fs_1v62_cold_rhigh | 0 of 14 |

## Figures

| Row | Where | Figure | Limit | Margin | Result |
|---|---|---|---|---|---|
| headroom | fs_1v62_cold_rhigh | 56.9443 mV | at least 50 mV | 6.944 mV | met |
| headroom | fs_1v62_hot_rhigh | 93.2682 mV | at least 50 mV | 43.27 mV | met |
| headroom | fs_1v98_hot_rlow | 60.2689 mV | at least 50 mV | 10.27 mV | met |
| headroom | sf_1v62_cold_rhigh | 187.441 mV | at least 50 mV | 137.4 mV | met |
| headroom | sf_1v62_hot_rhigh | 317.713 mV | at least 50 mV | 267.7 mV | met |
| headroom | sf_1v98_hot_rlow | 410.37 mV | at least 50 mV | 360.4 mV | met |
| headroom | ss_1v62_cold_rlow | 81.9439 mV | at least 50 mV | 31.94 mV | met |
| headroom | ss_1v62_hot_rlow | 150.851 mV | at least 50 mV | 100.9 mV | met |
| headroom | ss_1v98_cold_rlow | 396.134 mV | at least 50 mV | 346.1 mV | met |
| headroom | ss_1v98_hot_rlow | 313.697 mV | at least 50 mV | 263.7 mV | met |
| headroom | ff_1v62_cold_rhigh | 268.461 mV | at least 50 mV | 218.5 mV | met |
| headroom | ff_1v62_hot_rhigh | 122.004 mV | at least 50 mV | 72 mV | met |
| headroom | ff_1v98_cold_rhigh | 377.894 mV | at least 50 mV | 327.9 mV | met |
| headroom | ff_1v98_hot_rhigh | 153.855 mV | at least 50 mV | 103.9 mV | met |
| transimpedance | fs_1v62_cold_rhigh cj=400f | 65.3356 dBohm | at least 60 dBohm | 5.336 dBohm | met |
| transimpedance | fs_1v62_hot_rhigh cj=400f | 64.706 dBohm | at least 60 dBohm | 4.706 dBohm | met |
| transimpedance | fs_1v98_hot_rlow cj=400f | 62.3567 dBohm | at least 60 dBohm | 2.357 dBohm | met |
| transimpedance | sf_1v62_cold_rhigh cj=400f | 65.5357 dBohm | at least 60 dBohm | 5.536 dBohm | met |
| transimpedance | sf_1v62_hot_rhigh cj=400f | 65.422 dBohm | at least 60 dBohm | 5.422 dBohm | met |
| transimpedance | sf_1v98_hot_rlow cj=400f | 63.1826 dBohm | at least 60 dBohm | 3.183 dBohm | met |
| transimpedance | ss_1v62_cold_rlow cj=400f | 62.8327 dBohm | at least 60 dBohm | 2.833 dBohm | met |
| transimpedance | ss_1v62_hot_rlow cj=400f | 62.7007 dBohm | at least 60 dBohm | 2.701 dBohm | met |
| transimpedance | ss_1v98_cold_rlow cj=400f | 63.1791 dBohm | at least 60 dBohm | 3.179 dBohm | met |
| transimpedance | ss_1v98_hot_rlow cj=400f | 63.0804 dBohm | at least 60 dBohm | 3.08 dBohm | met |
| transimpedance | ff_1v62_cold_rhigh cj=400f | 65.458 dBohm | at least 60 dBohm | 5.458 dBohm | met |
| transimpedance | ff_1v62_hot_rhigh cj=400f | 65.0736 dBohm | at least 60 dBohm | 5.074 dBohm | met |
| transimpedance | ff_1v98_cold_rhigh cj=400f | 65.7562 dBohm | at least 60 dBohm | 5.756 dBohm | met |
| transimpedance | ff_1v98_hot_rhigh cj=400f | 65.5042 dBohm | at least 60 dBohm | 5.504 dBohm | met |
| bandwidth | fs_1v62_cold_rhigh cj=400f | 1080.56 MHz | at least 500 MHz | 580.6 MHz | met |
| bandwidth | fs_1v62_hot_rhigh cj=400f | 727.05 MHz | at least 500 MHz | 227 MHz | met |
| bandwidth | fs_1v98_hot_rlow cj=400f | 826.052 MHz | at least 500 MHz | 326.1 MHz | met |
| bandwidth | sf_1v62_cold_rhigh cj=400f | 1438.98 MHz | at least 500 MHz | 939 MHz | met |
| bandwidth | sf_1v62_hot_rhigh cj=400f | 941.351 MHz | at least 500 MHz | 441.4 MHz | met |
| bandwidth | sf_1v98_hot_rlow cj=400f | 1135.76 MHz | at least 500 MHz | 635.8 MHz | met |
| bandwidth | ss_1v62_cold_rlow cj=400f | 1442.85 MHz | at least 500 MHz | 942.8 MHz | met |
| bandwidth | ss_1v62_hot_rlow cj=400f | 1056.1 MHz | at least 500 MHz | 556.1 MHz | met |
| bandwidth | ss_1v98_cold_rlow cj=400f | 1675.96 MHz | at least 500 MHz | 1176 MHz | met |
| bandwidth | ss_1v98_hot_rlow cj=400f | 1164.43 MHz | at least 500 MHz | 664.4 MHz | met |
| bandwidth | ff_1v62_cold_rhigh cj=400f | 1144.45 MHz | at least 500 MHz | 644.5 MHz | met |
| bandwidth | ff_1v62_hot_rhigh cj=400f | 776.781 MHz | at least 500 MHz | 276.8 MHz | met |
| bandwidth | ff_1v98_cold_rhigh cj=400f | 1200.49 MHz | at least 500 MHz | 700.5 MHz | met |
| bandwidth | ff_1v98_hot_rhigh cj=400f | 832.482 MHz | at least 500 MHz | 332.5 MHz | met |
| overshoot_25f | fs_1v62_cold_rhigh cj=25f | 0.0229094 % | at most 10 % | 9.977 % | met |
| overshoot_25f | fs_1v62_hot_rhigh cj=25f | 0.0122903 % | at most 10 % | 9.988 % | met |
| overshoot_25f | fs_1v98_hot_rlow cj=25f | 0.0114734 % | at most 10 % | 9.989 % | met |
| overshoot_25f | sf_1v62_cold_rhigh cj=25f | 0.559163 % | at most 10 % | 9.441 % | met |
| overshoot_25f | sf_1v62_hot_rhigh cj=25f | 0.00540631 % | at most 10 % | 9.995 % | met |
| overshoot_25f | sf_1v98_hot_rlow cj=25f | 0.00699306 % | at most 10 % | 9.993 % | met |
| overshoot_25f | ss_1v62_cold_rlow cj=25f | 0.00948095 % | at most 10 % | 9.991 % | met |
| overshoot_25f | ss_1v62_hot_rlow cj=25f | 0.0103484 % | at most 10 % | 9.99 % | met |
| overshoot_25f | ss_1v98_cold_rlow cj=25f | 0.0448013 % | at most 10 % | 9.955 % | met |
| overshoot_25f | ss_1v98_hot_rlow cj=25f | 0.00636384 % | at most 10 % | 9.994 % | met |
| overshoot_25f | ff_1v62_cold_rhigh cj=25f | 0.020983 % | at most 10 % | 9.979 % | met |
| overshoot_25f | ff_1v62_hot_rhigh cj=25f | 0.0106855 % | at most 10 % | 9.989 % | met |
| overshoot_25f | ff_1v98_cold_rhigh cj=25f | 0.0503899 % | at most 10 % | 9.95 % | met |
| overshoot_25f | ff_1v98_hot_rhigh cj=25f | 0.0048108 % | at most 10 % | 9.995 % | met |
| overshoot_400f | fs_1v62_cold_rhigh cj=400f | 0.0670932 % | at most 10 % | 9.933 % | met |
| overshoot_400f | fs_1v62_hot_rhigh cj=400f | 0.0105345 % | at most 10 % | 9.989 % | met |
| overshoot_400f | fs_1v98_hot_rlow cj=400f | 0.0107091 % | at most 10 % | 9.989 % | met |
| overshoot_400f | sf_1v62_cold_rhigh cj=400f | 3.99921 % | at most 10 % | 6.001 % | met |
| overshoot_400f | sf_1v62_hot_rhigh cj=400f | 0.207601 % | at most 10 % | 9.792 % | met |
| overshoot_400f | sf_1v98_hot_rlow cj=400f | 0.00559484 % | at most 10 % | 9.994 % | met |
| overshoot_400f | ss_1v62_cold_rlow cj=400f | 1.00507 % | at most 10 % | 8.995 % | met |
| overshoot_400f | ss_1v62_hot_rlow cj=400f | 0.00887056 % | at most 10 % | 9.991 % | met |
| overshoot_400f | ss_1v98_cold_rlow cj=400f | 1.02422 % | at most 10 % | 8.976 % | met |
| overshoot_400f | ss_1v98_hot_rlow cj=400f | 0.00565715 % | at most 10 % | 9.994 % | met |
| overshoot_400f | ff_1v62_cold_rhigh cj=400f | 0.0667165 % | at most 10 % | 9.933 % | met |
| overshoot_400f | ff_1v62_hot_rhigh cj=400f | 0.00787344 % | at most 10 % | 9.992 % | met |
| overshoot_400f | ff_1v98_cold_rhigh cj=400f | 0.121563 % | at most 10 % | 9.878 % | met |
| overshoot_400f | ff_1v98_hot_rhigh cj=400f | 0.00267265 % | at most 10 % | 9.997 % | met |
| stability_rgc | fs_1v62_cold_rhigh cj=25f | 96.5476 deg | at least 45 deg | 51.55 deg | met |
| stability_rgc | fs_1v62_cold_rhigh cj=400f | 87.851 deg | at least 45 deg | 42.85 deg | met |
| stability_rgc | fs_1v62_hot_rhigh cj=25f | 97.9457 deg | at least 45 deg | 52.95 deg | met |
| stability_rgc | fs_1v62_hot_rhigh cj=400f | 88.4975 deg | at least 45 deg | 43.5 deg | met |
| stability_rgc | fs_1v98_hot_rlow cj=25f | 97.0904 deg | at least 45 deg | 52.09 deg | met |
| stability_rgc | fs_1v98_hot_rlow cj=400f | 87.5775 deg | at least 45 deg | 42.58 deg | met |
| stability_rgc | sf_1v62_cold_rhigh cj=25f | 95.9416 deg | at least 45 deg | 50.94 deg | met |
| stability_rgc | sf_1v62_cold_rhigh cj=400f | 83.8341 deg | at least 45 deg | 38.83 deg | met |
| stability_rgc | sf_1v62_hot_rhigh cj=25f | 98.9159 deg | at least 45 deg | 53.92 deg | met |
| stability_rgc | sf_1v62_hot_rhigh cj=400f | 87.8348 deg | at least 45 deg | 42.83 deg | met |
| stability_rgc | sf_1v98_hot_rlow cj=25f | 100.661 deg | at least 45 deg | 55.66 deg | met |
| stability_rgc | sf_1v98_hot_rlow cj=400f | 89.8025 deg | at least 45 deg | 44.8 deg | met |
| stability_rgc | ss_1v62_cold_rlow cj=25f | 103.95 deg | at least 45 deg | 58.95 deg | met |
| stability_rgc | ss_1v62_cold_rlow cj=400f | 93.0898 deg | at least 45 deg | 48.09 deg | met |
| stability_rgc | ss_1v62_hot_rlow cj=25f | 102.878 deg | at least 45 deg | 57.88 deg | met |
| stability_rgc | ss_1v62_hot_rlow cj=400f | 92.3925 deg | at least 45 deg | 47.39 deg | met |
| stability_rgc | ss_1v98_cold_rlow cj=25f | 93.2818 deg | at least 45 deg | 48.28 deg | met |
| stability_rgc | ss_1v98_cold_rlow cj=400f | 82.5365 deg | at least 45 deg | 37.54 deg | met |
| stability_rgc | ss_1v98_hot_rlow cj=25f | 98.1128 deg | at least 45 deg | 53.11 deg | met |
| stability_rgc | ss_1v98_hot_rlow cj=400f | 87.0596 deg | at least 45 deg | 42.06 deg | met |
| stability_rgc | ff_1v62_cold_rhigh cj=25f | 94.9372 deg | at least 45 deg | 49.94 deg | met |
| stability_rgc | ff_1v62_cold_rhigh cj=400f | 85.1924 deg | at least 45 deg | 40.19 deg | met |
| stability_rgc | ff_1v62_hot_rhigh cj=25f | 99.2209 deg | at least 45 deg | 54.22 deg | met |
| stability_rgc | ff_1v62_hot_rhigh cj=400f | 89.1347 deg | at least 45 deg | 44.13 deg | met |
| stability_rgc | ff_1v98_cold_rhigh cj=25f | 92.608 deg | at least 45 deg | 47.61 deg | met |
| stability_rgc | ff_1v98_cold_rhigh cj=400f | 82.9699 deg | at least 45 deg | 37.97 deg | met |
| stability_rgc | ff_1v98_hot_rhigh cj=25f | 98.2474 deg | at least 45 deg | 53.25 deg | met |
| stability_rgc | ff_1v98_hot_rhigh cj=400f | 87.6851 deg | at least 45 deg | 42.69 deg | met |
| stability_feedback | fs_1v62_cold_rhigh cj=25f | 90.4825 deg | at least 45 deg | 45.48 deg | met |
| stability_feedback | fs_1v62_cold_rhigh cj=400f | 89.9447 deg | at least 45 deg | 44.94 deg | met |
| stability_feedback | fs_1v62_hot_rhigh cj=25f | 102.761 deg | at least 45 deg | 57.76 deg | met |
| stability_feedback | fs_1v62_hot_rhigh cj=400f | 102.315 deg | at least 45 deg | 57.31 deg | met |
| stability_feedback | fs_1v98_hot_rlow cj=25f | 103.713 deg | at least 45 deg | 58.71 deg | met |
| stability_feedback | fs_1v98_hot_rlow cj=400f | 103.229 deg | at least 45 deg | 58.23 deg | met |
| stability_feedback | sf_1v62_cold_rhigh cj=25f | 83.671 deg | at least 45 deg | 38.67 deg | met |
| stability_feedback | sf_1v62_cold_rhigh cj=400f | 83.0151 deg | at least 45 deg | 38.02 deg | met |
| stability_feedback | sf_1v62_hot_rhigh cj=25f | 90.8496 deg | at least 45 deg | 45.85 deg | met |
| stability_feedback | sf_1v62_hot_rhigh cj=400f | 90.41 deg | at least 45 deg | 45.41 deg | met |
| stability_feedback | sf_1v98_hot_rlow cj=25f | 90.936 deg | at least 45 deg | 45.94 deg | met |
| stability_feedback | sf_1v98_hot_rlow cj=400f | 90.5464 deg | at least 45 deg | 45.55 deg | met |
| stability_feedback | ss_1v62_cold_rlow cj=25f | 87.5576 deg | at least 45 deg | 42.56 deg | met |
| stability_feedback | ss_1v62_cold_rlow cj=400f | 86.9307 deg | at least 45 deg | 41.93 deg | met |
| stability_feedback | ss_1v62_hot_rlow cj=25f | 93.2428 deg | at least 45 deg | 48.24 deg | met |
| stability_feedback | ss_1v62_hot_rlow cj=400f | 92.6356 deg | at least 45 deg | 47.64 deg | met |
| stability_feedback | ss_1v98_cold_rlow cj=25f | 85.9137 deg | at least 45 deg | 40.91 deg | met |
| stability_feedback | ss_1v98_cold_rlow cj=400f | 85.1528 deg | at least 45 deg | 40.15 deg | met |
| stability_feedback | ss_1v98_hot_rlow cj=25f | 91.1704 deg | at least 45 deg | 46.17 deg | met |
| stability_feedback | ss_1v98_hot_rlow cj=400f | 90.5331 deg | at least 45 deg | 45.53 deg | met |
| stability_feedback | ff_1v62_cold_rhigh cj=25f | 89.5016 deg | at least 45 deg | 44.5 deg | met |
| stability_feedback | ff_1v62_cold_rhigh cj=400f | 89.009 deg | at least 45 deg | 44.01 deg | met |
| stability_feedback | ff_1v62_hot_rhigh cj=25f | 98.508 deg | at least 45 deg | 53.51 deg | met |
| stability_feedback | ff_1v62_hot_rhigh cj=400f | 98.1695 deg | at least 45 deg | 53.17 deg | met |
| stability_feedback | ff_1v98_cold_rhigh cj=25f | 88.1307 deg | at least 45 deg | 43.13 deg | met |
| stability_feedback | ff_1v98_cold_rhigh cj=400f | 87.6814 deg | at least 45 deg | 42.68 deg | met |
| stability_feedback | ff_1v98_hot_rhigh cj=25f | 95.3377 deg | at least 45 deg | 50.34 deg | met |
| stability_feedback | ff_1v98_hot_rhigh cj=400f | 95.0165 deg | at least 45 deg | 50.02 deg | met |
| supply_gain_10m | fs_1v62_cold_rhigh | 0.02799185 | at most 0.1 | 0.07201 | met |
| supply_gain_10m | fs_1v62_hot_rhigh | 0.03012535 | at most 0.1 | 0.06987 | met |
| supply_gain_10m | fs_1v98_hot_rlow | 0.02089198 | at most 0.1 | 0.07911 | met |
| supply_gain_10m | sf_1v62_cold_rhigh | 0.02699493 | at most 0.1 | 0.07301 | met |
| supply_gain_10m | sf_1v62_hot_rhigh | 0.0322357 | at most 0.1 | 0.06776 | met |
| supply_gain_10m | sf_1v98_hot_rlow | 0.02102056 | at most 0.1 | 0.07898 | met |
| supply_gain_10m | ss_1v62_cold_rlow | 0.04313634 | at most 0.1 | 0.05686 | met |
| supply_gain_10m | ss_1v62_hot_rlow | 0.02566925 | at most 0.1 | 0.07433 | met |
| supply_gain_10m | ss_1v98_cold_rlow | 0.01569604 | at most 0.1 | 0.0843 | met |
| supply_gain_10m | ss_1v98_hot_rlow | 0.02054982 | at most 0.1 | 0.07945 | met |
| supply_gain_10m | ff_1v62_cold_rhigh | 0.02520326 | at most 0.1 | 0.0748 | met |
| supply_gain_10m | ff_1v62_hot_rhigh | 0.03365242 | at most 0.1 | 0.06635 | met |
| supply_gain_10m | ff_1v98_cold_rhigh | 0.01979151 | at most 0.1 | 0.08021 | met |
| supply_gain_10m | ff_1v98_hot_rhigh | 0.02476262 | at most 0.1 | 0.07524 | met |
| supply_gain_100m | fs_1v62_cold_rhigh | 0.04430086 | at most 0.1 | 0.0557 | met |
| supply_gain_100m | fs_1v62_hot_rhigh | 0.03301126 | at most 0.1 | 0.06699 | met |
| supply_gain_100m | fs_1v98_hot_rlow | 0.02406044 | at most 0.1 | 0.07594 | met |
| supply_gain_100m | sf_1v62_cold_rhigh | 0.03849753 | at most 0.1 | 0.0615 | met |
| supply_gain_100m | sf_1v62_hot_rhigh | 0.03638209 | at most 0.1 | 0.06362 | met |
| supply_gain_100m | sf_1v98_hot_rlow | 0.0244427 | at most 0.1 | 0.07556 | met |
| supply_gain_100m | ss_1v62_cold_rlow | 0.04058563 | at most 0.1 | 0.05941 | met |
| supply_gain_100m | ss_1v62_hot_rlow | 0.02991647 | at most 0.1 | 0.07008 | met |
| supply_gain_100m | ss_1v98_cold_rlow | 0.02278273 | at most 0.1 | 0.07722 | met |
| supply_gain_100m | ss_1v98_hot_rlow | 0.0236684 | at most 0.1 | 0.07633 | met |
| supply_gain_100m | ff_1v62_cold_rhigh | 0.03094913 | at most 0.1 | 0.06905 | met |
| supply_gain_100m | ff_1v62_hot_rhigh | 0.03701069 | at most 0.1 | 0.06299 | met |
| supply_gain_100m | ff_1v98_cold_rhigh | 0.02862461 | at most 0.1 | 0.07138 | met |
| supply_gain_100m | ff_1v98_hot_rhigh | 0.02498091 | at most 0.1 | 0.07502 | met |
