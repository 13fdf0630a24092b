# Ground bond sweep

Made by `make ground-sweep` (tools/simtable.py), commit eda9f5d.
The last line of signoff sim: "Not a sign-off. Schematic of ladder" (so every other block is its extracted layout).
Each ground pin (vss, vssin) reaches the ports' ground through lgnd and 50 mohm; bench sparams.

| corner | largest lgnd with mu > 1 | first lgnd that misses |
|---|---|---|
| tt | 0.4n | 0.5n |
| ff_cold | 0.25n | 0.3n |

| where | mu | s11 (dB) | s21 (dB) |
|---|---|---|---|
| tt lgnd=0.0 rgnd=0.05 | 1.008 | -12.5 | 13.79 |
| tt lgnd=0.025n rgnd=0.05 | 1.008 | -11.75 | 13.79 |
| tt lgnd=0.05n rgnd=0.05 | 1.008 | -11.02 | 13.77 |
| tt lgnd=0.075n rgnd=0.05 | 1.008 | -10.32 | 13.74 |
| tt lgnd=0.1n rgnd=0.05 | 1.008 | -9.642 | 13.69 |
| tt lgnd=0.125n rgnd=0.05 | 1.008 | -8.998 | 13.62 |
| tt lgnd=0.15n rgnd=0.05 | 1.008 | -8.39 | 13.53 |
| tt lgnd=0.175n rgnd=0.05 | 1.008 | -7.818 | 13.41 |
| tt lgnd=0.2n rgnd=0.05 | 1.008 | -7.284 | 13.28 |
| tt lgnd=0.25n rgnd=0.05 | 1.008 | -6.329 | 12.94 |
| tt lgnd=0.3n rgnd=0.05 | 1.008 | -5.523 | 12.49 |
| tt lgnd=0.35n rgnd=0.05 | 1.008 | -4.86 | 11.95 |
| tt lgnd=0.4n rgnd=0.05 | 1.008 | -4.325 | 11.31 |
| tt lgnd=0.5n rgnd=0.05 | 0.4661 | -2.555 | 9.775 |
| tt lgnd=0.6n rgnd=0.05 | -0.1176 | 0.8777 | 7.964 |
| tt lgnd=0.7n rgnd=0.05 | -0.5895 | 4.94 | 5.955 |
| tt lgnd=0.8n rgnd=0.05 | -0.9933 | 8.133 | 3.814 |
| tt lgnd=0.9n rgnd=0.05 | -1.35 | 9.07 | 1.615 |
| tt lgnd=1n rgnd=0.05 | -1.672 | 8.145 | -0.5107 |
| ff_cold lgnd=0.0 rgnd=0.05 | 1.01 | -12.47 | 16.18 |
| ff_cold lgnd=0.025n rgnd=0.05 | 1.01 | -11.28 | 16.18 |
| ff_cold lgnd=0.05n rgnd=0.05 | 1.01 | -10.19 | 16.16 |
| ff_cold lgnd=0.075n rgnd=0.05 | 1.01 | -9.202 | 16.12 |
| ff_cold lgnd=0.1n rgnd=0.05 | 1.01 | -8.303 | 16.04 |
| ff_cold lgnd=0.125n rgnd=0.05 | 1.01 | -7.487 | 15.93 |
| ff_cold lgnd=0.15n rgnd=0.05 | 1.01 | -6.75 | 15.79 |
| ff_cold lgnd=0.175n rgnd=0.05 | 1.01 | -6.088 | 15.62 |
| ff_cold lgnd=0.2n rgnd=0.05 | 1.01 | -5.496 | 15.4 |
| ff_cold lgnd=0.25n rgnd=0.05 | 1.01 | -4.507 | 14.86 |
| ff_cold lgnd=0.3n rgnd=0.05 | 0.7859 | -3.75 | 14.17 |
| ff_cold lgnd=0.35n rgnd=0.05 | 0.3429 | -2.048 | 13.35 |
| ff_cold lgnd=0.4n rgnd=0.05 | -0.02445 | 0.1779 | 12.41 |
| ff_cold lgnd=0.5n rgnd=0.05 | -0.6183 | 4.636 | 10.28 |
| ff_cold lgnd=0.6n rgnd=0.05 | -1.092 | 7.128 | 7.919 |
| ff_cold lgnd=0.7n rgnd=0.05 | -1.489 | 7.049 | 5.419 |
| ff_cold lgnd=0.8n rgnd=0.05 | -1.83 | 5.942 | 2.876 |
| ff_cold lgnd=0.9n rgnd=0.05 | -2.131 | 4.831 | 0.4702 |
| ff_cold lgnd=1n rgnd=0.05 | -2.392 | 3.92 | -1.427 |
