# Crossings of the ranges

We run the short benches (op, ac, step, loop, psrr) once at 14 crossings of the process, supply, temperature and passive ranges that the sign-off corners leave out. Every figure below comes from the extracted layout of core with the other blocks as schematic (signoff labels these runs schematic), and every figure meets its limit.

The limits are the specification's, except for headroom, supply_gain_10m and supply_gain_100m, which are the project's own.

The configuration (crossings/crossings.toml) includes none of the locked limits and lies outside signoff/, so CI never runs it.

The whole run has the signoff verdict PASS.

This note is written by scripts/crossings_table.py (`make crossings`) on commit `b7b402a`.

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
| headroom | at least 50 mV | 6.942 mV | fs_1v62_cold_rhigh | 0 of 14 |
| transimpedance | at least 60 dBohm | 2.344 dBohm | fs_1v98_hot_rlow cj=400f | 0 of 14 |
| bandwidth | at least 500 MHz | 107.6 MHz | fs_1v62_hot_rhigh cj=400f | 0 of 14 |
| overshoot_25f | at most 10 % | 7.245 % | sf_1v62_cold_rhigh cj=25f | 0 of 14 |
| overshoot_400f | at most 10 % | 3.617 % | sf_1v62_cold_rhigh cj=400f | 0 of 14 |
| stability_rgc | at least 45 deg | 30.71 deg | ff_1v98_cold_rhigh cj=400f | 0 of 28 |
| stability_feedback | at least 45 deg | 37.02 deg | sf_1v62_cold_rhigh cj=400f | 0 of 28 |
| supply_gain_10m | at most 0.1 | 0.05542 | ff_1v62_hot_rhigh | 0 of 14 |
| supply_gain_100m | at most 0.1 | 0.04008 | sf_1v62_hot_rhigh | 0 of 14 |

## Figures

| Row | Where | Figure | Limit | Margin | Result |
|---|---|---|---|---|---|
| headroom | fs_1v62_cold_rhigh | 56.9421 mV | at least 50 mV | 6.942 mV | met |
| headroom | fs_1v62_hot_rhigh | 92.0149 mV | at least 50 mV | 42.01 mV | met |
| headroom | fs_1v98_hot_rlow | 60.1121 mV | at least 50 mV | 10.11 mV | met |
| headroom | sf_1v62_cold_rhigh | 187.501 mV | at least 50 mV | 137.5 mV | met |
| headroom | sf_1v62_hot_rhigh | 317.784 mV | at least 50 mV | 267.8 mV | met |
| headroom | sf_1v98_hot_rlow | 410.278 mV | at least 50 mV | 360.3 mV | met |
| headroom | ss_1v62_cold_rlow | 81.9248 mV | at least 50 mV | 31.92 mV | met |
| headroom | ss_1v62_hot_rlow | 150.849 mV | at least 50 mV | 100.8 mV | met |
| headroom | ss_1v98_cold_rlow | 396.114 mV | at least 50 mV | 346.1 mV | met |
| headroom | ss_1v98_hot_rlow | 313.6 mV | at least 50 mV | 263.6 mV | met |
| headroom | ff_1v62_cold_rhigh | 268.459 mV | at least 50 mV | 218.5 mV | met |
| headroom | ff_1v62_hot_rhigh | 120.73 mV | at least 50 mV | 70.73 mV | met |
| headroom | ff_1v98_cold_rhigh | 376.643 mV | at least 50 mV | 326.6 mV | met |
| headroom | ff_1v98_hot_rhigh | 152.521 mV | at least 50 mV | 102.5 mV | met |
| transimpedance | fs_1v62_cold_rhigh cj=400f | 65.3219 dBohm | at least 60 dBohm | 5.322 dBohm | met |
| transimpedance | fs_1v62_hot_rhigh cj=400f | 64.6721 dBohm | at least 60 dBohm | 4.672 dBohm | met |
| transimpedance | fs_1v98_hot_rlow cj=400f | 62.3443 dBohm | at least 60 dBohm | 2.344 dBohm | met |
| transimpedance | sf_1v62_cold_rhigh cj=400f | 65.5404 dBohm | at least 60 dBohm | 5.54 dBohm | met |
| transimpedance | sf_1v62_hot_rhigh cj=400f | 65.4267 dBohm | at least 60 dBohm | 5.427 dBohm | met |
| transimpedance | sf_1v98_hot_rlow cj=400f | 63.1842 dBohm | at least 60 dBohm | 3.184 dBohm | met |
| transimpedance | ss_1v62_cold_rlow cj=400f | 62.8364 dBohm | at least 60 dBohm | 2.836 dBohm | met |
| transimpedance | ss_1v62_hot_rlow cj=400f | 62.704 dBohm | at least 60 dBohm | 2.704 dBohm | met |
| transimpedance | ss_1v98_cold_rlow cj=400f | 63.1806 dBohm | at least 60 dBohm | 3.181 dBohm | met |
| transimpedance | ss_1v98_hot_rlow cj=400f | 63.0816 dBohm | at least 60 dBohm | 3.082 dBohm | met |
| transimpedance | ff_1v62_cold_rhigh cj=400f | 65.4491 dBohm | at least 60 dBohm | 5.449 dBohm | met |
| transimpedance | ff_1v62_hot_rhigh cj=400f | 65.0545 dBohm | at least 60 dBohm | 5.055 dBohm | met |
| transimpedance | ff_1v98_cold_rhigh cj=400f | 65.7497 dBohm | at least 60 dBohm | 5.75 dBohm | met |
| transimpedance | ff_1v98_hot_rhigh cj=400f | 65.4909 dBohm | at least 60 dBohm | 5.491 dBohm | met |
| bandwidth | fs_1v62_cold_rhigh cj=400f | 853.972 MHz | at least 500 MHz | 354 MHz | met |
| bandwidth | fs_1v62_hot_rhigh cj=400f | 607.631 MHz | at least 500 MHz | 107.6 MHz | met |
| bandwidth | fs_1v98_hot_rlow cj=400f | 702.757 MHz | at least 500 MHz | 202.8 MHz | met |
| bandwidth | sf_1v62_cold_rhigh cj=400f | 1051.2 MHz | at least 500 MHz | 551.2 MHz | met |
| bandwidth | sf_1v62_hot_rhigh cj=400f | 744.989 MHz | at least 500 MHz | 245 MHz | met |
| bandwidth | sf_1v98_hot_rlow cj=400f | 923.933 MHz | at least 500 MHz | 423.9 MHz | met |
| bandwidth | ss_1v62_cold_rlow cj=400f | 1116.8 MHz | at least 500 MHz | 616.8 MHz | met |
| bandwidth | ss_1v62_hot_rlow cj=400f | 853.649 MHz | at least 500 MHz | 353.6 MHz | met |
| bandwidth | ss_1v98_cold_rlow cj=400f | 1279.76 MHz | at least 500 MHz | 779.8 MHz | met |
| bandwidth | ss_1v98_hot_rlow cj=400f | 940.28 MHz | at least 500 MHz | 440.3 MHz | met |
| bandwidth | ff_1v62_cold_rhigh cj=400f | 898.083 MHz | at least 500 MHz | 398.1 MHz | met |
| bandwidth | ff_1v62_hot_rhigh cj=400f | 647.702 MHz | at least 500 MHz | 147.7 MHz | met |
| bandwidth | ff_1v98_cold_rhigh cj=400f | 951.302 MHz | at least 500 MHz | 451.3 MHz | met |
| bandwidth | ff_1v98_hot_rhigh cj=400f | 697.963 MHz | at least 500 MHz | 198 MHz | met |
| overshoot_25f | fs_1v62_cold_rhigh cj=25f | 0.00164028 % | at most 10 % | 9.998 % | met |
| overshoot_25f | fs_1v62_hot_rhigh cj=25f | 0.0194096 % | at most 10 % | 9.981 % | met |
| overshoot_25f | fs_1v98_hot_rlow cj=25f | 0.019937 % | at most 10 % | 9.98 % | met |
| overshoot_25f | sf_1v62_cold_rhigh cj=25f | 2.75529 % | at most 10 % | 7.245 % | met |
| overshoot_25f | sf_1v62_hot_rhigh cj=25f | 0.165474 % | at most 10 % | 9.835 % | met |
| overshoot_25f | sf_1v98_hot_rlow cj=25f | 0.0139927 % | at most 10 % | 9.986 % | met |
| overshoot_25f | ss_1v62_cold_rlow cj=25f | 0.527989 % | at most 10 % | 9.472 % | met |
| overshoot_25f | ss_1v62_hot_rlow cj=25f | 0.0170055 % | at most 10 % | 9.983 % | met |
| overshoot_25f | ss_1v98_cold_rlow cj=25f | 0.768057 % | at most 10 % | 9.232 % | met |
| overshoot_25f | ss_1v98_hot_rlow cj=25f | 0.0134415 % | at most 10 % | 9.987 % | met |
| overshoot_25f | ff_1v62_cold_rhigh cj=25f | 0.288883 % | at most 10 % | 9.711 % | met |
| overshoot_25f | ff_1v62_hot_rhigh cj=25f | 0.0174904 % | at most 10 % | 9.983 % | met |
| overshoot_25f | ff_1v98_cold_rhigh cj=25f | 0.319931 % | at most 10 % | 9.68 % | met |
| overshoot_25f | ff_1v98_hot_rhigh cj=25f | 0.0123244 % | at most 10 % | 9.988 % | met |
| overshoot_400f | fs_1v62_cold_rhigh cj=400f | 1.03611 % | at most 10 % | 8.964 % | met |
| overshoot_400f | fs_1v62_hot_rhigh cj=400f | 0.0164683 % | at most 10 % | 9.984 % | met |
| overshoot_400f | fs_1v98_hot_rlow cj=400f | 0.0184041 % | at most 10 % | 9.982 % | met |
| overshoot_400f | sf_1v62_cold_rhigh cj=400f | 6.38335 % | at most 10 % | 3.617 % | met |
| overshoot_400f | sf_1v62_hot_rhigh cj=400f | 3.0936 % | at most 10 % | 6.906 % | met |
| overshoot_400f | sf_1v98_hot_rlow cj=400f | 2.33339 % | at most 10 % | 7.667 % | met |
| overshoot_400f | ss_1v62_cold_rlow cj=400f | 3.48394 % | at most 10 % | 6.516 % | met |
| overshoot_400f | ss_1v62_hot_rlow cj=400f | 1.9158 % | at most 10 % | 8.084 % | met |
| overshoot_400f | ss_1v98_cold_rlow cj=400f | 3.83428 % | at most 10 % | 6.166 % | met |
| overshoot_400f | ss_1v98_hot_rlow cj=400f | 2.23636 % | at most 10 % | 7.764 % | met |
| overshoot_400f | ff_1v62_cold_rhigh cj=400f | 1.85618 % | at most 10 % | 8.144 % | met |
| overshoot_400f | ff_1v62_hot_rhigh cj=400f | 0.0146689 % | at most 10 % | 9.985 % | met |
| overshoot_400f | ff_1v98_cold_rhigh cj=400f | 1.57782 % | at most 10 % | 8.422 % | met |
| overshoot_400f | ff_1v98_hot_rhigh cj=400f | 0.153248 % | at most 10 % | 9.847 % | met |
| stability_rgc | fs_1v62_cold_rhigh cj=25f | 89.017 deg | at least 45 deg | 44.02 deg | met |
| stability_rgc | fs_1v62_cold_rhigh cj=400f | 82.5939 deg | at least 45 deg | 37.59 deg | met |
| stability_rgc | fs_1v62_hot_rhigh cj=25f | 88.1088 deg | at least 45 deg | 43.11 deg | met |
| stability_rgc | fs_1v62_hot_rhigh cj=400f | 81.8371 deg | at least 45 deg | 36.84 deg | met |
| stability_rgc | fs_1v98_hot_rlow cj=25f | 88.073 deg | at least 45 deg | 43.07 deg | met |
| stability_rgc | fs_1v98_hot_rlow cj=400f | 81.0462 deg | at least 45 deg | 36.05 deg | met |
| stability_rgc | sf_1v62_cold_rhigh cj=25f | 87.0145 deg | at least 45 deg | 42.01 deg | met |
| stability_rgc | sf_1v62_cold_rhigh cj=400f | 79.0231 deg | at least 45 deg | 34.02 deg | met |
| stability_rgc | sf_1v62_hot_rhigh cj=25f | 88.3622 deg | at least 45 deg | 43.36 deg | met |
| stability_rgc | sf_1v62_hot_rhigh cj=400f | 81.3893 deg | at least 45 deg | 36.39 deg | met |
| stability_rgc | sf_1v98_hot_rlow cj=25f | 90.8057 deg | at least 45 deg | 45.81 deg | met |
| stability_rgc | sf_1v98_hot_rlow cj=400f | 83.367 deg | at least 45 deg | 38.37 deg | met |
| stability_rgc | ss_1v62_cold_rlow cj=25f | 97.8736 deg | at least 45 deg | 52.87 deg | met |
| stability_rgc | ss_1v62_cold_rlow cj=400f | 90.0335 deg | at least 45 deg | 45.03 deg | met |
| stability_rgc | ss_1v62_hot_rlow cj=25f | 95.1854 deg | at least 45 deg | 50.19 deg | met |
| stability_rgc | ss_1v62_hot_rlow cj=400f | 87.7977 deg | at least 45 deg | 42.8 deg | met |
| stability_rgc | ss_1v98_cold_rlow cj=25f | 86.826 deg | at least 45 deg | 41.83 deg | met |
| stability_rgc | ss_1v98_cold_rlow cj=400f | 78.3247 deg | at least 45 deg | 33.32 deg | met |
| stability_rgc | ss_1v98_hot_rlow cj=25f | 89.483 deg | at least 45 deg | 44.48 deg | met |
| stability_rgc | ss_1v98_hot_rlow cj=400f | 81.5592 deg | at least 45 deg | 36.56 deg | met |
| stability_rgc | ff_1v62_cold_rhigh cj=25f | 85.7823 deg | at least 45 deg | 40.78 deg | met |
| stability_rgc | ff_1v62_cold_rhigh cj=400f | 78.8755 deg | at least 45 deg | 33.88 deg | met |
| stability_rgc | ff_1v62_hot_rhigh cj=25f | 87.9257 deg | at least 45 deg | 42.93 deg | met |
| stability_rgc | ff_1v62_hot_rhigh cj=400f | 81.5899 deg | at least 45 deg | 36.59 deg | met |
| stability_rgc | ff_1v98_cold_rhigh cj=25f | 82.8352 deg | at least 45 deg | 37.84 deg | met |
| stability_rgc | ff_1v98_cold_rhigh cj=400f | 75.7084 deg | at least 45 deg | 30.71 deg | met |
| stability_rgc | ff_1v98_hot_rhigh cj=25f | 86.05 deg | at least 45 deg | 41.05 deg | met |
| stability_rgc | ff_1v98_hot_rhigh cj=400f | 79.337 deg | at least 45 deg | 34.34 deg | met |
| stability_feedback | fs_1v62_cold_rhigh cj=25f | 88.7164 deg | at least 45 deg | 43.72 deg | met |
| stability_feedback | fs_1v62_cold_rhigh cj=400f | 88.3871 deg | at least 45 deg | 43.39 deg | met |
| stability_feedback | fs_1v62_hot_rhigh cj=25f | 101.529 deg | at least 45 deg | 56.53 deg | met |
| stability_feedback | fs_1v62_hot_rhigh cj=400f | 101.219 deg | at least 45 deg | 56.22 deg | met |
| stability_feedback | fs_1v98_hot_rlow cj=25f | 102.587 deg | at least 45 deg | 57.59 deg | met |
| stability_feedback | fs_1v98_hot_rlow cj=400f | 102.236 deg | at least 45 deg | 57.24 deg | met |
| stability_feedback | sf_1v62_cold_rhigh cj=25f | 82.4389 deg | at least 45 deg | 37.44 deg | met |
| stability_feedback | sf_1v62_cold_rhigh cj=400f | 82.0239 deg | at least 45 deg | 37.02 deg | met |
| stability_feedback | sf_1v62_hot_rhigh cj=25f | 89.5026 deg | at least 45 deg | 44.5 deg | met |
| stability_feedback | sf_1v62_hot_rhigh cj=400f | 89.2112 deg | at least 45 deg | 44.21 deg | met |
| stability_feedback | sf_1v98_hot_rlow cj=25f | 89.3021 deg | at least 45 deg | 44.3 deg | met |
| stability_feedback | sf_1v98_hot_rlow cj=400f | 89.0438 deg | at least 45 deg | 44.04 deg | met |
| stability_feedback | ss_1v62_cold_rlow cj=25f | 86.0899 deg | at least 45 deg | 41.09 deg | met |
| stability_feedback | ss_1v62_cold_rlow cj=400f | 85.6799 deg | at least 45 deg | 40.68 deg | met |
| stability_feedback | ss_1v62_hot_rlow cj=25f | 92.0437 deg | at least 45 deg | 47.04 deg | met |
| stability_feedback | ss_1v62_hot_rlow cj=400f | 91.6394 deg | at least 45 deg | 46.64 deg | met |
| stability_feedback | ss_1v98_cold_rlow cj=25f | 84.0788 deg | at least 45 deg | 39.08 deg | met |
| stability_feedback | ss_1v98_cold_rlow cj=400f | 83.5682 deg | at least 45 deg | 38.57 deg | met |
| stability_feedback | ss_1v98_hot_rlow cj=25f | 89.6344 deg | at least 45 deg | 44.63 deg | met |
| stability_feedback | ss_1v98_hot_rlow cj=400f | 89.2113 deg | at least 45 deg | 44.21 deg | met |
| stability_feedback | ff_1v62_cold_rhigh cj=25f | 87.7615 deg | at least 45 deg | 42.76 deg | met |
| stability_feedback | ff_1v62_cold_rhigh cj=400f | 87.4292 deg | at least 45 deg | 42.43 deg | met |
| stability_feedback | ff_1v62_hot_rhigh cj=25f | 97.0694 deg | at least 45 deg | 52.07 deg | met |
| stability_feedback | ff_1v62_hot_rhigh cj=400f | 96.8297 deg | at least 45 deg | 51.83 deg | met |
| stability_feedback | ff_1v98_cold_rhigh cj=25f | 86.0077 deg | at least 45 deg | 41.01 deg | met |
| stability_feedback | ff_1v98_cold_rhigh cj=400f | 85.7127 deg | at least 45 deg | 40.71 deg | met |
| stability_feedback | ff_1v98_hot_rhigh cj=25f | 93.6006 deg | at least 45 deg | 48.6 deg | met |
| stability_feedback | ff_1v98_hot_rhigh cj=400f | 93.3773 deg | at least 45 deg | 48.38 deg | met |
| supply_gain_10m | fs_1v62_cold_rhigh | 0.03273306 | at most 0.1 | 0.06727 | met |
| supply_gain_10m | fs_1v62_hot_rhigh | 0.03981128 | at most 0.1 | 0.06019 | met |
| supply_gain_10m | fs_1v98_hot_rlow | 0.02760395 | at most 0.1 | 0.0724 | met |
| supply_gain_10m | sf_1v62_cold_rhigh | 0.03087152 | at most 0.1 | 0.06913 | met |
| supply_gain_10m | sf_1v62_hot_rhigh | 0.04267562 | at most 0.1 | 0.05732 | met |
| supply_gain_10m | sf_1v98_hot_rlow | 0.02772978 | at most 0.1 | 0.07227 | met |
| supply_gain_10m | ss_1v62_cold_rlow | 0.04442586 | at most 0.1 | 0.05557 | met |
| supply_gain_10m | ss_1v62_hot_rlow | 0.0321815 | at most 0.1 | 0.06782 | met |
| supply_gain_10m | ss_1v98_cold_rlow | 0.02369499 | at most 0.1 | 0.07631 | met |
| supply_gain_10m | ss_1v98_hot_rlow | 0.02791899 | at most 0.1 | 0.07208 | met |
| supply_gain_10m | ff_1v62_cold_rhigh | 0.03632536 | at most 0.1 | 0.06367 | met |
| supply_gain_10m | ff_1v62_hot_rhigh | 0.0445753 | at most 0.1 | 0.05542 | met |
| supply_gain_10m | ff_1v98_cold_rhigh | 0.0300543 | at most 0.1 | 0.06995 | met |
| supply_gain_10m | ff_1v98_hot_rhigh | 0.03562567 | at most 0.1 | 0.06437 | met |
| supply_gain_100m | fs_1v62_cold_rhigh | 0.05987625 | at most 0.1 | 0.04012 | met |
| supply_gain_100m | fs_1v62_hot_rhigh | 0.05413112 | at most 0.1 | 0.04587 | met |
| supply_gain_100m | fs_1v98_hot_rlow | 0.04348728 | at most 0.1 | 0.05651 | met |
| supply_gain_100m | sf_1v62_cold_rhigh | 0.05328855 | at most 0.1 | 0.04671 | met |
| supply_gain_100m | sf_1v62_hot_rhigh | 0.05991574 | at most 0.1 | 0.04008 | met |
| supply_gain_100m | sf_1v98_hot_rlow | 0.04595999 | at most 0.1 | 0.05404 | met |
| supply_gain_100m | ss_1v62_cold_rlow | 0.05163629 | at most 0.1 | 0.04836 | met |
| supply_gain_100m | ss_1v62_hot_rlow | 0.05214945 | at most 0.1 | 0.04785 | met |
| supply_gain_100m | ss_1v98_cold_rlow | 0.04333374 | at most 0.1 | 0.05667 | met |
| supply_gain_100m | ss_1v98_hot_rlow | 0.046937 | at most 0.1 | 0.05306 | met |
| supply_gain_100m | ff_1v62_cold_rhigh | 0.05286211 | at most 0.1 | 0.04714 | met |
| supply_gain_100m | ff_1v62_hot_rhigh | 0.05857795 | at most 0.1 | 0.04142 | met |
| supply_gain_100m | ff_1v98_cold_rhigh | 0.0469503 | at most 0.1 | 0.05305 | met |
| supply_gain_100m | ff_1v98_hot_rhigh | 0.04789477 | at most 0.1 | 0.05211 | met |
