# Ground bond sweep

Made by `make ground-sweep` (tools/simtable.py), commit 094d1d3-dirty.
Each ground pin (vss, vssin) reaches the ports' ground through lgnd and 50 mohm; bench sparams.

| corner | largest lgnd with mu > 1 | first lgnd that misses |
|---|---|---|
| tt | 0.15n | 0.175n |
| ff_cold | 0.125n | 0.15n |

Netlist (signoff's record): schematic.

| where | mu | s11 (dB) | s21 (dB) |
|---|---|---|---|
| tt lgnd=0.0 rgnd=0.05 | 1.008 | -13.28 | 14.38 |
| tt lgnd=0.025n rgnd=0.05 | 1.008 | -12.35 | 14.42 |
| tt lgnd=0.05n rgnd=0.05 | 1.008 | -11.45 | 14.46 |
| tt lgnd=0.075n rgnd=0.05 | 1.008 | -10.6 | 14.48 |
| tt lgnd=0.1n rgnd=0.05 | 1.008 | -9.789 | 14.49 |
| tt lgnd=0.125n rgnd=0.05 | 1.008 | -9.021 | 14.48 |
| tt lgnd=0.15n rgnd=0.05 | 1.005 | -8.296 | 14.46 |
| tt lgnd=0.175n rgnd=0.05 | 0.9396 | -7.616 | 14.43 |
| tt lgnd=0.2n rgnd=0.05 | 0.8913 | -6.978 | 14.37 |
| tt lgnd=0.25n rgnd=0.05 | 0.824 | -5.829 | 14.19 |
| tt lgnd=0.3n rgnd=0.05 | 0.7796 | -4.846 | 13.92 |
| tt lgnd=0.35n rgnd=0.05 | 0.7518 | -4.022 | 13.54 |
| tt lgnd=0.4n rgnd=0.05 | 0.7315 | -3.348 | 13.06 |
| tt lgnd=0.5n rgnd=0.05 | 0.3378 | -1.556 | 11.8 |
| tt lgnd=0.6n rgnd=0.05 | -0.3367 | 2.135 | 10.2 |
| tt lgnd=0.7n rgnd=0.05 | -0.8646 | 7.025 | 8.328 |
| tt lgnd=0.8n rgnd=0.05 | -1.308 | 12.1 | 6.242 |
| tt lgnd=0.9n rgnd=0.05 | -1.697 | 13.26 | 3.957 |
| tt lgnd=1n rgnd=0.05 | -2.046 | 10.67 | 1.451 |
| ff_cold lgnd=0.0 rgnd=0.05 | 1.01 | -13.09 | 16.66 |
| ff_cold lgnd=0.025n rgnd=0.05 | 1.01 | -11.71 | 16.73 |
| ff_cold lgnd=0.05n rgnd=0.05 | 1.01 | -10.47 | 16.79 |
| ff_cold lgnd=0.075n rgnd=0.05 | 1.01 | -9.342 | 16.82 |
| ff_cold lgnd=0.1n rgnd=0.05 | 1.01 | -8.312 | 16.84 |
| ff_cold lgnd=0.125n rgnd=0.05 | 1.01 | -7.371 | 16.83 |
| ff_cold lgnd=0.15n rgnd=0.05 | 0.9351 | -6.514 | 16.79 |
| ff_cold lgnd=0.175n rgnd=0.05 | 0.8739 | -5.733 | 16.73 |
| ff_cold lgnd=0.2n rgnd=0.05 | 0.8292 | -5.027 | 16.62 |
| ff_cold lgnd=0.25n rgnd=0.05 | 0.7674 | -3.821 | 16.31 |
| ff_cold lgnd=0.3n rgnd=0.05 | 0.7296 | -2.872 | 15.84 |
| ff_cold lgnd=0.35n rgnd=0.05 | 0.2523 | -1.241 | 15.21 |
| ff_cold lgnd=0.4n rgnd=0.05 | -0.1817 | 1.138 | 14.44 |
| ff_cold lgnd=0.5n rgnd=0.05 | -0.854 | 6.912 | 12.55 |
| ff_cold lgnd=0.6n rgnd=0.05 | -1.374 | 11.03 | 10.33 |
| ff_cold lgnd=0.7n rgnd=0.05 | -1.8 | 10.04 | 7.87 |
| ff_cold lgnd=0.8n rgnd=0.05 | -2.162 | 7.736 | 5.202 |
| ff_cold lgnd=0.9n rgnd=0.05 | -2.477 | 5.991 | 2.27 |
| ff_cold lgnd=1n rgnd=0.05 | -2.751 | 4.743 | -1.045 |

Netlist (signoff's record): schematic.
