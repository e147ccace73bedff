# Crossings of the ranges

We run the short benches (op, ac, step, loop, psrr) once at 14 crossings of the process, supply, temperature and passive ranges that the sign-off corners leave out. Every figure below comes from the extracted layout of bias and core and sf_buffer with the other blocks as schematic (signoff labels these runs configured), and every figure meets its limit.

The limits are the specification's, except for headroom, stability_rgc_replica, stability_feedback_replica, supply_gain_10m and supply_gain_100m, which are the project's own.

The configuration (crossings/crossings.toml) includes none of the locked limits and lies outside signoff/, so CI never runs it.

The whole run has the signoff verdict PASS.

This note is written by scripts/crossings_table.py (`make crossings`) on commit `79c76e9`.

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
| headroom | at least 50 mV | 4.873 mV | fs_1v62_cold_rhigh | 0 of 14 |
| transimpedance | at least 60 dBohm | 2.24 dBohm | fs_1v98_hot_rlow cj=400f | 0 of 14 |
| bandwidth | at least 500 MHz | 90.55 MHz | fs_1v62_hot_rhigh cj=400f | 0 of 14 |
| overshoot_25f | at most 10 % | 8.174 % | sf_1v62_cold_rhigh cj=25f | 0 of 14 |
| overshoot_400f | at most 10 % | 4.683 % | sf_1v62_cold_rhigh cj=400f | 0 of 14 |
| stability_rgc | at least 45 deg | 31.73 deg | ff_1v98_cold_rhigh cj=400f | 0 of 28 |
| stability_feedback | at least 45 deg | 40.05 deg | sf_1v62_cold_rhigh cj=400f | 0 of 28 |
| stability_rgc_replica | at least 45 deg | 23.45 deg | ff_1v98_cold_rhigh cj=400f | 0 of 28 |
| stability_feedback_replica | at least 45 deg | 55.92 deg | ss_1v98_cold_rlow cj=25f | 0 of 28 |
| supply_gain_10m | at most 0.1 | 0.04124 | ss_1v62_cold_rlow | 0 of 14 |
| supply_gain_100m | at most 0.1 | 0.02725 | fs_1v62_cold_rhigh | 0 of 14 |

## Figures

| Row | Where | Figure | Limit | Margin | Result |
|---|---|---|---|---|---|
| headroom | fs_1v62_cold_rhigh | 54.8725 mV | at least 50 mV | 4.873 mV | met |
| headroom | fs_1v62_hot_rhigh | 91.0549 mV | at least 50 mV | 41.05 mV | met |
| headroom | fs_1v98_hot_rlow | 60.7714 mV | at least 50 mV | 10.77 mV | met |
| headroom | sf_1v62_cold_rhigh | 142.569 mV | at least 50 mV | 92.57 mV | met |
| headroom | sf_1v62_hot_rhigh | 256.002 mV | at least 50 mV | 206 mV | met |
| headroom | sf_1v98_hot_rlow | 409.401 mV | at least 50 mV | 359.4 mV | met |
| headroom | ss_1v62_cold_rlow | 80.0082 mV | at least 50 mV | 30.01 mV | met |
| headroom | ss_1v62_hot_rlow | 148.723 mV | at least 50 mV | 98.72 mV | met |
| headroom | ss_1v98_cold_rlow | 394.908 mV | at least 50 mV | 344.9 mV | met |
| headroom | ss_1v98_hot_rlow | 313.817 mV | at least 50 mV | 263.8 mV | met |
| headroom | ff_1v62_cold_rhigh | 238.523 mV | at least 50 mV | 188.5 mV | met |
| headroom | ff_1v62_hot_rhigh | 118.791 mV | at least 50 mV | 68.79 mV | met |
| headroom | ff_1v98_cold_rhigh | 375.384 mV | at least 50 mV | 325.4 mV | met |
| headroom | ff_1v98_hot_rhigh | 151.203 mV | at least 50 mV | 101.2 mV | met |
| transimpedance | fs_1v62_cold_rhigh cj=400f | 65.2218 dBohm | at least 60 dBohm | 5.222 dBohm | met |
| transimpedance | fs_1v62_hot_rhigh cj=400f | 64.5815 dBohm | at least 60 dBohm | 4.582 dBohm | met |
| transimpedance | fs_1v98_hot_rlow cj=400f | 62.2403 dBohm | at least 60 dBohm | 2.24 dBohm | met |
| transimpedance | sf_1v62_cold_rhigh cj=400f | 65.3507 dBohm | at least 60 dBohm | 5.351 dBohm | met |
| transimpedance | sf_1v62_hot_rhigh cj=400f | 65.2781 dBohm | at least 60 dBohm | 5.278 dBohm | met |
| transimpedance | sf_1v98_hot_rlow cj=400f | 63.0994 dBohm | at least 60 dBohm | 3.099 dBohm | met |
| transimpedance | ss_1v62_cold_rlow cj=400f | 62.7129 dBohm | at least 60 dBohm | 2.713 dBohm | met |
| transimpedance | ss_1v62_hot_rlow cj=400f | 62.6103 dBohm | at least 60 dBohm | 2.61 dBohm | met |
| transimpedance | ss_1v98_cold_rlow cj=400f | 63.1081 dBohm | at least 60 dBohm | 3.108 dBohm | met |
| transimpedance | ss_1v98_hot_rlow cj=400f | 63.0126 dBohm | at least 60 dBohm | 3.013 dBohm | met |
| transimpedance | ff_1v62_cold_rhigh cj=400f | 65.1564 dBohm | at least 60 dBohm | 5.156 dBohm | met |
| transimpedance | ff_1v62_hot_rhigh cj=400f | 64.8218 dBohm | at least 60 dBohm | 4.822 dBohm | met |
| transimpedance | ff_1v98_cold_rhigh cj=400f | 65.5382 dBohm | at least 60 dBohm | 5.538 dBohm | met |
| transimpedance | ff_1v98_hot_rhigh cj=400f | 65.3082 dBohm | at least 60 dBohm | 5.308 dBohm | met |
| bandwidth | fs_1v62_cold_rhigh cj=400f | 852.983 MHz | at least 500 MHz | 353 MHz | met |
| bandwidth | fs_1v62_hot_rhigh cj=400f | 590.552 MHz | at least 500 MHz | 90.55 MHz | met |
| bandwidth | fs_1v98_hot_rlow cj=400f | 675.706 MHz | at least 500 MHz | 175.7 MHz | met |
| bandwidth | sf_1v62_cold_rhigh cj=400f | 1079.37 MHz | at least 500 MHz | 579.4 MHz | met |
| bandwidth | sf_1v62_hot_rhigh cj=400f | 749.026 MHz | at least 500 MHz | 249 MHz | met |
| bandwidth | sf_1v98_hot_rlow cj=400f | 930.126 MHz | at least 500 MHz | 430.1 MHz | met |
| bandwidth | ss_1v62_cold_rlow cj=400f | 1119.56 MHz | at least 500 MHz | 619.6 MHz | met |
| bandwidth | ss_1v62_hot_rlow cj=400f | 852.09 MHz | at least 500 MHz | 352.1 MHz | met |
| bandwidth | ss_1v98_cold_rlow cj=400f | 1300.13 MHz | at least 500 MHz | 800.1 MHz | met |
| bandwidth | ss_1v98_hot_rlow cj=400f | 943.078 MHz | at least 500 MHz | 443.1 MHz | met |
| bandwidth | ff_1v62_cold_rhigh cj=400f | 886.661 MHz | at least 500 MHz | 386.7 MHz | met |
| bandwidth | ff_1v62_hot_rhigh cj=400f | 633.468 MHz | at least 500 MHz | 133.5 MHz | met |
| bandwidth | ff_1v98_cold_rhigh cj=400f | 949.208 MHz | at least 500 MHz | 449.2 MHz | met |
| bandwidth | ff_1v98_hot_rhigh cj=400f | 686.032 MHz | at least 500 MHz | 186 MHz | met |
| overshoot_25f | fs_1v62_cold_rhigh cj=25f | 0.0262859 % | at most 10 % | 9.974 % | met |
| overshoot_25f | fs_1v62_hot_rhigh cj=25f | 0.059376 % | at most 10 % | 9.941 % | met |
| overshoot_25f | fs_1v98_hot_rlow cj=25f | 0.0525486 % | at most 10 % | 9.947 % | met |
| overshoot_25f | sf_1v62_cold_rhigh cj=25f | 1.82629 % | at most 10 % | 8.174 % | met |
| overshoot_25f | sf_1v62_hot_rhigh cj=25f | 0.0472695 % | at most 10 % | 9.953 % | met |
| overshoot_25f | sf_1v98_hot_rlow cj=25f | 0.0429003 % | at most 10 % | 9.957 % | met |
| overshoot_25f | ss_1v62_cold_rlow cj=25f | 0.0374928 % | at most 10 % | 9.963 % | met |
| overshoot_25f | ss_1v62_hot_rlow cj=25f | 0.0491386 % | at most 10 % | 9.951 % | met |
| overshoot_25f | ss_1v98_cold_rlow cj=25f | 0.03219 % | at most 10 % | 9.968 % | met |
| overshoot_25f | ss_1v98_hot_rlow cj=25f | 0.0418389 % | at most 10 % | 9.958 % | met |
| overshoot_25f | ff_1v62_cold_rhigh cj=25f | 0.0400919 % | at most 10 % | 9.96 % | met |
| overshoot_25f | ff_1v62_hot_rhigh cj=25f | 0.0615136 % | at most 10 % | 9.938 % | met |
| overshoot_25f | ff_1v98_cold_rhigh cj=25f | 0.0269916 % | at most 10 % | 9.973 % | met |
| overshoot_25f | ff_1v98_hot_rhigh cj=25f | 0.0503402 % | at most 10 % | 9.95 % | met |
| overshoot_400f | fs_1v62_cold_rhigh cj=400f | 0.173947 % | at most 10 % | 9.826 % | met |
| overshoot_400f | fs_1v62_hot_rhigh cj=400f | 0.0539785 % | at most 10 % | 9.946 % | met |
| overshoot_400f | fs_1v98_hot_rlow cj=400f | 0.0494172 % | at most 10 % | 9.951 % | met |
| overshoot_400f | sf_1v62_cold_rhigh cj=400f | 5.31724 % | at most 10 % | 4.683 % | met |
| overshoot_400f | sf_1v62_hot_rhigh cj=400f | 1.71007 % | at most 10 % | 8.29 % | met |
| overshoot_400f | sf_1v98_hot_rlow cj=400f | 1.03549 % | at most 10 % | 8.965 % | met |
| overshoot_400f | ss_1v62_cold_rlow cj=400f | 2.25599 % | at most 10 % | 7.744 % | met |
| overshoot_400f | ss_1v62_hot_rlow cj=400f | 0.583699 % | at most 10 % | 9.416 % | met |
| overshoot_400f | ss_1v98_cold_rlow cj=400f | 2.78249 % | at most 10 % | 7.218 % | met |
| overshoot_400f | ss_1v98_hot_rlow cj=400f | 0.920602 % | at most 10 % | 9.079 % | met |
| overshoot_400f | ff_1v62_cold_rhigh cj=400f | 0.939108 % | at most 10 % | 9.061 % | met |
| overshoot_400f | ff_1v62_hot_rhigh cj=400f | 0.0562407 % | at most 10 % | 9.944 % | met |
| overshoot_400f | ff_1v98_cold_rhigh cj=400f | 0.835718 % | at most 10 % | 9.164 % | met |
| overshoot_400f | ff_1v98_hot_rhigh cj=400f | 0.0442554 % | at most 10 % | 9.956 % | met |
| stability_rgc | fs_1v62_cold_rhigh cj=25f | 90.1844 deg | at least 45 deg | 45.18 deg | met |
| stability_rgc | fs_1v62_cold_rhigh cj=400f | 83.1947 deg | at least 45 deg | 38.19 deg | met |
| stability_rgc | fs_1v62_hot_rhigh cj=25f | 89.3142 deg | at least 45 deg | 44.31 deg | met |
| stability_rgc | fs_1v62_hot_rhigh cj=400f | 82.6861 deg | at least 45 deg | 37.69 deg | met |
| stability_rgc | fs_1v98_hot_rlow cj=25f | 89.4528 deg | at least 45 deg | 44.45 deg | met |
| stability_rgc | fs_1v98_hot_rlow cj=400f | 82.0923 deg | at least 45 deg | 37.09 deg | met |
| stability_rgc | sf_1v62_cold_rhigh cj=25f | 86.9391 deg | at least 45 deg | 41.94 deg | met |
| stability_rgc | sf_1v62_cold_rhigh cj=400f | 78.7371 deg | at least 45 deg | 33.74 deg | met |
| stability_rgc | sf_1v62_hot_rhigh cj=25f | 88.6404 deg | at least 45 deg | 43.64 deg | met |
| stability_rgc | sf_1v62_hot_rhigh cj=400f | 81.2819 deg | at least 45 deg | 36.28 deg | met |
| stability_rgc | sf_1v98_hot_rlow cj=25f | 90.8738 deg | at least 45 deg | 45.87 deg | met |
| stability_rgc | sf_1v98_hot_rlow cj=400f | 83.1063 deg | at least 45 deg | 38.11 deg | met |
| stability_rgc | ss_1v62_cold_rlow cj=25f | 98.6615 deg | at least 45 deg | 53.66 deg | met |
| stability_rgc | ss_1v62_cold_rlow cj=400f | 90.9967 deg | at least 45 deg | 46 deg | met |
| stability_rgc | ss_1v62_hot_rlow cj=25f | 95.6791 deg | at least 45 deg | 50.68 deg | met |
| stability_rgc | ss_1v62_hot_rlow cj=400f | 88.1961 deg | at least 45 deg | 43.2 deg | met |
| stability_rgc | ss_1v98_cold_rlow cj=25f | 87.0072 deg | at least 45 deg | 42.01 deg | met |
| stability_rgc | ss_1v98_cold_rlow cj=400f | 78.1898 deg | at least 45 deg | 33.19 deg | met |
| stability_rgc | ss_1v98_hot_rlow cj=25f | 89.8919 deg | at least 45 deg | 44.89 deg | met |
| stability_rgc | ss_1v98_hot_rlow cj=400f | 81.684 deg | at least 45 deg | 36.68 deg | met |
| stability_rgc | ff_1v62_cold_rhigh cj=25f | 87.7319 deg | at least 45 deg | 42.73 deg | met |
| stability_rgc | ff_1v62_cold_rhigh cj=400f | 80.6155 deg | at least 45 deg | 35.62 deg | met |
| stability_rgc | ff_1v62_hot_rhigh cj=25f | 89.4486 deg | at least 45 deg | 44.45 deg | met |
| stability_rgc | ff_1v62_hot_rhigh cj=400f | 82.7674 deg | at least 45 deg | 37.77 deg | met |
| stability_rgc | ff_1v98_cold_rhigh cj=25f | 84.3385 deg | at least 45 deg | 39.34 deg | met |
| stability_rgc | ff_1v98_cold_rhigh cj=400f | 76.7258 deg | at least 45 deg | 31.73 deg | met |
| stability_rgc | ff_1v98_hot_rhigh cj=25f | 87.4114 deg | at least 45 deg | 42.41 deg | met |
| stability_rgc | ff_1v98_hot_rhigh cj=400f | 80.2138 deg | at least 45 deg | 35.21 deg | met |
| stability_feedback | fs_1v62_cold_rhigh cj=25f | 90.9874 deg | at least 45 deg | 45.99 deg | met |
| stability_feedback | fs_1v62_cold_rhigh cj=400f | 90.6755 deg | at least 45 deg | 45.68 deg | met |
| stability_feedback | fs_1v62_hot_rhigh cj=25f | 103.302 deg | at least 45 deg | 58.3 deg | met |
| stability_feedback | fs_1v62_hot_rhigh cj=400f | 103.04 deg | at least 45 deg | 58.04 deg | met |
| stability_feedback | fs_1v98_hot_rlow cj=25f | 104.61 deg | at least 45 deg | 59.61 deg | met |
| stability_feedback | fs_1v98_hot_rlow cj=400f | 104.307 deg | at least 45 deg | 59.31 deg | met |
| stability_feedback | sf_1v62_cold_rhigh cj=25f | 85.391 deg | at least 45 deg | 40.39 deg | met |
| stability_feedback | sf_1v62_cold_rhigh cj=400f | 85.0505 deg | at least 45 deg | 40.05 deg | met |
| stability_feedback | sf_1v62_hot_rhigh cj=25f | 92.003 deg | at least 45 deg | 47 deg | met |
| stability_feedback | sf_1v62_hot_rhigh cj=400f | 91.7699 deg | at least 45 deg | 46.77 deg | met |
| stability_feedback | sf_1v98_hot_rlow cj=25f | 91.6571 deg | at least 45 deg | 46.66 deg | met |
| stability_feedback | sf_1v98_hot_rlow cj=400f | 91.4363 deg | at least 45 deg | 46.44 deg | met |
| stability_feedback | ss_1v62_cold_rlow cj=25f | 88.7181 deg | at least 45 deg | 43.72 deg | met |
| stability_feedback | ss_1v62_cold_rlow cj=400f | 88.3496 deg | at least 45 deg | 43.35 deg | met |
| stability_feedback | ss_1v62_hot_rlow cj=25f | 94.2065 deg | at least 45 deg | 49.21 deg | met |
| stability_feedback | ss_1v62_hot_rlow cj=400f | 93.8424 deg | at least 45 deg | 48.84 deg | met |
| stability_feedback | ss_1v98_cold_rlow cj=25f | 86.6653 deg | at least 45 deg | 41.67 deg | met |
| stability_feedback | ss_1v98_cold_rlow cj=400f | 86.2006 deg | at least 45 deg | 41.2 deg | met |
| stability_feedback | ss_1v98_hot_rlow cj=25f | 91.8926 deg | at least 45 deg | 46.89 deg | met |
| stability_feedback | ss_1v98_hot_rlow cj=400f | 91.5107 deg | at least 45 deg | 46.51 deg | met |
| stability_feedback | ff_1v62_cold_rhigh cj=25f | 91.91 deg | at least 45 deg | 46.91 deg | met |
| stability_feedback | ff_1v62_cold_rhigh cj=400f | 91.7629 deg | at least 45 deg | 46.76 deg | met |
| stability_feedback | ff_1v62_hot_rhigh cj=25f | 100.209 deg | at least 45 deg | 55.21 deg | met |
| stability_feedback | ff_1v62_hot_rhigh cj=400f | 100.079 deg | at least 45 deg | 55.08 deg | met |
| stability_feedback | ff_1v98_cold_rhigh cj=25f | 89.4691 deg | at least 45 deg | 44.47 deg | met |
| stability_feedback | ff_1v98_cold_rhigh cj=400f | 89.2704 deg | at least 45 deg | 44.27 deg | met |
| stability_feedback | ff_1v98_hot_rhigh cj=25f | 96.3893 deg | at least 45 deg | 51.39 deg | met |
| stability_feedback | ff_1v98_hot_rhigh cj=400f | 96.2528 deg | at least 45 deg | 51.25 deg | met |
| stability_rgc_replica | fs_1v62_cold_rhigh cj=25f | 77.0612 deg | at least 45 deg | 32.06 deg | met |
| stability_rgc_replica | fs_1v62_cold_rhigh cj=400f | 77.0607 deg | at least 45 deg | 32.06 deg | met |
| stability_rgc_replica | fs_1v62_hot_rhigh cj=25f | 77.0468 deg | at least 45 deg | 32.05 deg | met |
| stability_rgc_replica | fs_1v62_hot_rhigh cj=400f | 77.0465 deg | at least 45 deg | 32.05 deg | met |
| stability_rgc_replica | fs_1v98_hot_rlow cj=25f | 75.2434 deg | at least 45 deg | 30.24 deg | met |
| stability_rgc_replica | fs_1v98_hot_rlow cj=400f | 75.2433 deg | at least 45 deg | 30.24 deg | met |
| stability_rgc_replica | sf_1v62_cold_rhigh cj=25f | 71.9889 deg | at least 45 deg | 26.99 deg | met |
| stability_rgc_replica | sf_1v62_cold_rhigh cj=400f | 71.9881 deg | at least 45 deg | 26.99 deg | met |
| stability_rgc_replica | sf_1v62_hot_rhigh cj=25f | 75.6024 deg | at least 45 deg | 30.6 deg | met |
| stability_rgc_replica | sf_1v62_hot_rhigh cj=400f | 75.602 deg | at least 45 deg | 30.6 deg | met |
| stability_rgc_replica | sf_1v98_hot_rlow cj=25f | 76.437 deg | at least 45 deg | 31.44 deg | met |
| stability_rgc_replica | sf_1v98_hot_rlow cj=400f | 76.4366 deg | at least 45 deg | 31.44 deg | met |
| stability_rgc_replica | ss_1v62_cold_rlow cj=25f | 86.0301 deg | at least 45 deg | 41.03 deg | met |
| stability_rgc_replica | ss_1v62_cold_rlow cj=400f | 86.029 deg | at least 45 deg | 41.03 deg | met |
| stability_rgc_replica | ss_1v62_hot_rlow cj=25f | 83.0724 deg | at least 45 deg | 38.07 deg | met |
| stability_rgc_replica | ss_1v62_hot_rlow cj=400f | 83.0719 deg | at least 45 deg | 38.07 deg | met |
| stability_rgc_replica | ss_1v98_cold_rlow cj=25f | 71.0709 deg | at least 45 deg | 26.07 deg | met |
| stability_rgc_replica | ss_1v98_cold_rlow cj=400f | 71.0705 deg | at least 45 deg | 26.07 deg | met |
| stability_rgc_replica | ss_1v98_hot_rlow cj=25f | 75.546 deg | at least 45 deg | 30.55 deg | met |
| stability_rgc_replica | ss_1v98_hot_rlow cj=400f | 75.5458 deg | at least 45 deg | 30.55 deg | met |
| stability_rgc_replica | ff_1v62_cold_rhigh cj=25f | 72.9983 deg | at least 45 deg | 28 deg | met |
| stability_rgc_replica | ff_1v62_cold_rhigh cj=400f | 72.9958 deg | at least 45 deg | 28 deg | met |
| stability_rgc_replica | ff_1v62_hot_rhigh cj=25f | 76.5307 deg | at least 45 deg | 31.53 deg | met |
| stability_rgc_replica | ff_1v62_hot_rhigh cj=400f | 76.5301 deg | at least 45 deg | 31.53 deg | met |
| stability_rgc_replica | ff_1v98_cold_rhigh cj=25f | 68.4483 deg | at least 45 deg | 23.45 deg | met |
| stability_rgc_replica | ff_1v98_cold_rhigh cj=400f | 68.4472 deg | at least 45 deg | 23.45 deg | met |
| stability_rgc_replica | ff_1v98_hot_rhigh cj=25f | 73.4303 deg | at least 45 deg | 28.43 deg | met |
| stability_rgc_replica | ff_1v98_hot_rhigh cj=400f | 73.4299 deg | at least 45 deg | 28.43 deg | met |
| stability_feedback_replica | fs_1v62_cold_rhigh cj=25f | 105.272 deg | at least 45 deg | 60.27 deg | met |
| stability_feedback_replica | fs_1v62_cold_rhigh cj=400f | 105.272 deg | at least 45 deg | 60.27 deg | met |
| stability_feedback_replica | fs_1v62_hot_rhigh cj=25f | 120.974 deg | at least 45 deg | 75.97 deg | met |
| stability_feedback_replica | fs_1v62_hot_rhigh cj=400f | 120.974 deg | at least 45 deg | 75.97 deg | met |
| stability_feedback_replica | fs_1v98_hot_rlow cj=25f | 119.383 deg | at least 45 deg | 74.38 deg | met |
| stability_feedback_replica | fs_1v98_hot_rlow cj=400f | 119.383 deg | at least 45 deg | 74.38 deg | met |
| stability_feedback_replica | sf_1v62_cold_rhigh cj=25f | 101.543 deg | at least 45 deg | 56.54 deg | met |
| stability_feedback_replica | sf_1v62_cold_rhigh cj=400f | 101.543 deg | at least 45 deg | 56.54 deg | met |
| stability_feedback_replica | sf_1v62_hot_rhigh cj=25f | 109.972 deg | at least 45 deg | 64.97 deg | met |
| stability_feedback_replica | sf_1v62_hot_rhigh cj=400f | 109.972 deg | at least 45 deg | 64.97 deg | met |
| stability_feedback_replica | sf_1v98_hot_rlow cj=25f | 107.638 deg | at least 45 deg | 62.64 deg | met |
| stability_feedback_replica | sf_1v98_hot_rlow cj=400f | 107.639 deg | at least 45 deg | 62.64 deg | met |
| stability_feedback_replica | ss_1v62_cold_rlow cj=25f | 104.116 deg | at least 45 deg | 59.12 deg | met |
| stability_feedback_replica | ss_1v62_cold_rlow cj=400f | 104.117 deg | at least 45 deg | 59.12 deg | met |
| stability_feedback_replica | ss_1v62_hot_rlow cj=25f | 111.887 deg | at least 45 deg | 66.89 deg | met |
| stability_feedback_replica | ss_1v62_hot_rlow cj=400f | 111.887 deg | at least 45 deg | 66.89 deg | met |
| stability_feedback_replica | ss_1v98_cold_rlow cj=25f | 100.921 deg | at least 45 deg | 55.92 deg | met |
| stability_feedback_replica | ss_1v98_cold_rlow cj=400f | 100.921 deg | at least 45 deg | 55.92 deg | met |
| stability_feedback_replica | ss_1v98_hot_rlow cj=25f | 107.834 deg | at least 45 deg | 62.83 deg | met |
| stability_feedback_replica | ss_1v98_hot_rlow cj=400f | 107.834 deg | at least 45 deg | 62.83 deg | met |
| stability_feedback_replica | ff_1v62_cold_rhigh cj=25f | 105.31 deg | at least 45 deg | 60.31 deg | met |
| stability_feedback_replica | ff_1v62_cold_rhigh cj=400f | 105.312 deg | at least 45 deg | 60.31 deg | met |
| stability_feedback_replica | ff_1v62_hot_rhigh cj=25f | 117.302 deg | at least 45 deg | 72.3 deg | met |
| stability_feedback_replica | ff_1v62_hot_rhigh cj=400f | 117.303 deg | at least 45 deg | 72.3 deg | met |
| stability_feedback_replica | ff_1v98_cold_rhigh cj=25f | 101.703 deg | at least 45 deg | 56.7 deg | met |
| stability_feedback_replica | ff_1v98_cold_rhigh cj=400f | 101.704 deg | at least 45 deg | 56.7 deg | met |
| stability_feedback_replica | ff_1v98_hot_rhigh cj=25f | 111.233 deg | at least 45 deg | 66.23 deg | met |
| stability_feedback_replica | ff_1v98_hot_rhigh cj=400f | 111.233 deg | at least 45 deg | 66.23 deg | met |
| supply_gain_10m | fs_1v62_cold_rhigh | 0.05217295 | at most 0.1 | 0.04783 | met |
| supply_gain_10m | fs_1v62_hot_rhigh | 0.03990287 | at most 0.1 | 0.0601 | met |
| supply_gain_10m | fs_1v98_hot_rlow | 0.02982221 | at most 0.1 | 0.07018 | met |
| supply_gain_10m | sf_1v62_cold_rhigh | 0.0531025 | at most 0.1 | 0.0469 | met |
| supply_gain_10m | sf_1v62_hot_rhigh | 0.04628154 | at most 0.1 | 0.05372 | met |
| supply_gain_10m | sf_1v98_hot_rlow | 0.03350162 | at most 0.1 | 0.0665 | met |
| supply_gain_10m | ss_1v62_cold_rlow | 0.05876493 | at most 0.1 | 0.04124 | met |
| supply_gain_10m | ss_1v62_hot_rlow | 0.03573616 | at most 0.1 | 0.06426 | met |
| supply_gain_10m | ss_1v98_cold_rlow | 0.03308982 | at most 0.1 | 0.06691 | met |
| supply_gain_10m | ss_1v98_hot_rlow | 0.03204442 | at most 0.1 | 0.06796 | met |
| supply_gain_10m | ff_1v62_cold_rhigh | 0.05032505 | at most 0.1 | 0.04967 | met |
| supply_gain_10m | ff_1v62_hot_rhigh | 0.04437233 | at most 0.1 | 0.05563 | met |
| supply_gain_10m | ff_1v98_cold_rhigh | 0.04731615 | at most 0.1 | 0.05268 | met |
| supply_gain_10m | ff_1v98_hot_rhigh | 0.04073529 | at most 0.1 | 0.05926 | met |
| supply_gain_100m | fs_1v62_cold_rhigh | 0.07275015 | at most 0.1 | 0.02725 | met |
| supply_gain_100m | fs_1v62_hot_rhigh | 0.03406347 | at most 0.1 | 0.06594 | met |
| supply_gain_100m | fs_1v98_hot_rlow | 0.0215341 | at most 0.1 | 0.07847 | met |
| supply_gain_100m | sf_1v62_cold_rhigh | 0.0576363 | at most 0.1 | 0.04236 | met |
| supply_gain_100m | sf_1v62_hot_rhigh | 0.03529917 | at most 0.1 | 0.0647 | met |
| supply_gain_100m | sf_1v98_hot_rlow | 0.02797185 | at most 0.1 | 0.07203 | met |
| supply_gain_100m | ss_1v62_cold_rlow | 0.06818568 | at most 0.1 | 0.03181 | met |
| supply_gain_100m | ss_1v62_hot_rlow | 0.02981355 | at most 0.1 | 0.07019 | met |
| supply_gain_100m | ss_1v98_cold_rlow | 0.04677259 | at most 0.1 | 0.05323 | met |
| supply_gain_100m | ss_1v98_hot_rlow | 0.02708347 | at most 0.1 | 0.07292 | met |
| supply_gain_100m | ff_1v62_cold_rhigh | 0.05123963 | at most 0.1 | 0.04876 | met |
| supply_gain_100m | ff_1v62_hot_rhigh | 0.03088268 | at most 0.1 | 0.06912 | met |
| supply_gain_100m | ff_1v98_cold_rhigh | 0.05324576 | at most 0.1 | 0.04675 | met |
| supply_gain_100m | ff_1v98_hot_rhigh | 0.03131444 | at most 0.1 | 0.06869 | met |
