# Ground bond sweep

Made by `make ground-sweep` (tools/simtable.py), commit b226250.
The last line of signoff sim: "Not a sign-off. Schematic of ladder, ladder_lb" (so every other block is its extracted layout).
Each ground pin (vss, vssin) reaches the ports' ground through lgnd and 50 mohm; bench sparams.

| corner | largest lgnd with mu > 1 | first lgnd that misses |
|---|---|---|
| tt | 0.4n | 0.5n |
| ff_cold | 0.25n | 0.3n |

| where | mu | s11 (dB) | s21 (dB) |
|---|---|---|---|
| tt lgnd=0.0 rgnd=0.05 | 1.008 | -12.01 | 13.24 |
| tt lgnd=0.025n rgnd=0.05 | 1.008 | -11.57 | 13.19 |
| tt lgnd=0.05n rgnd=0.05 | 1.008 | -11.12 | 13.11 |
| tt lgnd=0.075n rgnd=0.05 | 1.008 | -10.66 | 13.01 |
| tt lgnd=0.1n rgnd=0.05 | 1.008 | -10.2 | 12.89 |
| tt lgnd=0.125n rgnd=0.05 | 1.008 | -9.757 | 12.74 |
| tt lgnd=0.15n rgnd=0.05 | 1.008 | -9.322 | 12.56 |
| tt lgnd=0.175n rgnd=0.05 | 1.008 | -8.907 | 12.34 |
| tt lgnd=0.2n rgnd=0.05 | 1.008 | -8.514 | 12.1 |
| tt lgnd=0.25n rgnd=0.05 | 1.008 | -7.807 | 11.51 |
| tt lgnd=0.3n rgnd=0.05 | 1.008 | -7.219 | 10.77 |
| tt lgnd=0.35n rgnd=0.05 | 1.008 | -6.751 | 9.879 |
| tt lgnd=0.4n rgnd=0.05 | 1.008 | -6.398 | 8.852 |
| tt lgnd=0.5n rgnd=0.05 | 0.8131 | -4.172 | 6.427 |
| tt lgnd=0.6n rgnd=0.05 | 0.1717 | -1.212 | 3.668 |
| tt lgnd=0.7n rgnd=0.05 | -0.3396 | 2.214 | 1.007 |
| tt lgnd=0.8n rgnd=0.05 | -0.773 | 4.603 | -0.6416 |
| tt lgnd=0.9n rgnd=0.05 | -1.154 | 5.523 | -1.002 |
| tt lgnd=1n rgnd=0.05 | -1.499 | 5.311 | -1.272 |
| ff_cold lgnd=0.0 rgnd=0.05 | 1.01 | -12.39 | 15.77 |
| ff_cold lgnd=0.025n rgnd=0.05 | 1.01 | -11.47 | 15.71 |
| ff_cold lgnd=0.05n rgnd=0.05 | 1.01 | -10.6 | 15.62 |
| ff_cold lgnd=0.075n rgnd=0.05 | 1.01 | -9.788 | 15.5 |
| ff_cold lgnd=0.1n rgnd=0.05 | 1.01 | -9.035 | 15.34 |
| ff_cold lgnd=0.125n rgnd=0.05 | 1.01 | -8.345 | 15.13 |
| ff_cold lgnd=0.15n rgnd=0.05 | 1.01 | -7.72 | 14.87 |
| ff_cold lgnd=0.175n rgnd=0.05 | 1.01 | -7.161 | 14.57 |
| ff_cold lgnd=0.2n rgnd=0.05 | 1.01 | -6.665 | 14.21 |
| ff_cold lgnd=0.25n rgnd=0.05 | 1.01 | -5.859 | 13.35 |
| ff_cold lgnd=0.3n rgnd=0.05 | 0.9916 | -4.684 | 12.29 |
| ff_cold lgnd=0.35n rgnd=0.05 | 0.5233 | -3.015 | 11.04 |
| ff_cold lgnd=0.4n rgnd=0.05 | 0.1362 | -0.9954 | 9.633 |
| ff_cold lgnd=0.5n rgnd=0.05 | -0.486 | 2.894 | 6.45 |
| ff_cold lgnd=0.6n rgnd=0.05 | -0.9812 | 4.964 | 3.076 |
| ff_cold lgnd=0.7n rgnd=0.05 | -1.395 | 5.155 | 0.47 |
| ff_cold lgnd=0.8n rgnd=0.05 | -1.751 | 4.488 | -0.2617 |
| ff_cold lgnd=0.9n rgnd=0.05 | -2.065 | 3.686 | -0.6431 |
| ff_cold lgnd=1n rgnd=0.05 | -2.305 | 2.969 | -0.9962 |
