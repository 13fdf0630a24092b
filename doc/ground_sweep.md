# Ground bond sweep

Made by `make ground-sweep` (tools/simtable.py), commit b5a693a-dirty.
The last line of signoff sim: "Not a sign-off. Schematic of ladder" (so every other block is its extracted layout).
Each ground pin (vss, vssin) reaches the ports' ground through lgnd and 50 mohm; bench sparams.

| corner | largest lgnd with mu > 1 | first lgnd that misses |
|---|---|---|
| tt | 0.125n | 0.15n |
| ff_cold | 0.125n | 0.15n |

| where | mu | s11 (dB) | s21 (dB) |
|---|---|---|---|
| tt lgnd=0.0 rgnd=0.05 | 1.008 | -11.84 | 14.47 |
| tt lgnd=0.025n rgnd=0.05 | 1.008 | -11.13 | 14.5 |
| tt lgnd=0.05n rgnd=0.05 | 1.008 | -10.42 | 14.51 |
| tt lgnd=0.075n rgnd=0.05 | 1.008 | -9.728 | 14.51 |
| tt lgnd=0.1n rgnd=0.05 | 1.008 | -9.055 | 14.5 |
| tt lgnd=0.125n rgnd=0.05 | 1.008 | -8.407 | 14.47 |
| tt lgnd=0.15n rgnd=0.05 | 0.98 | -7.787 | 14.42 |
| tt lgnd=0.175n rgnd=0.05 | 0.9153 | -7.198 | 14.36 |
| tt lgnd=0.2n rgnd=0.05 | 0.862 | -6.642 | 14.27 |
| tt lgnd=0.25n rgnd=0.05 | 0.7872 | -5.633 | 14.02 |
| tt lgnd=0.3n rgnd=0.05 | 0.7371 | -4.765 | 13.68 |
| tt lgnd=0.35n rgnd=0.05 | 0.7048 | -4.037 | 13.24 |
| tt lgnd=0.4n rgnd=0.05 | 0.6797 | -3.443 | 12.69 |
| tt lgnd=0.5n rgnd=0.05 | 0.1693 | -0.9658 | 11.3 |
| tt lgnd=0.6n rgnd=0.05 | -0.403 | 3.037 | 9.578 |
| tt lgnd=0.7n rgnd=0.05 | -0.8684 | 8.146 | 7.585 |
| tt lgnd=0.8n rgnd=0.05 | -1.269 | 12.87 | 5.359 |
| tt lgnd=0.9n rgnd=0.05 | -1.623 | 12.62 | 2.892 |
| tt lgnd=1n rgnd=0.05 | -1.944 | 9.891 | 0.1301 |
| ff_cold lgnd=0.0 rgnd=0.05 | 1.01 | -12.09 | 16.84 |
| ff_cold lgnd=0.025n rgnd=0.05 | 1.01 | -10.92 | 16.89 |
| ff_cold lgnd=0.05n rgnd=0.05 | 1.01 | -9.825 | 16.92 |
| ff_cold lgnd=0.075n rgnd=0.05 | 1.01 | -8.814 | 16.93 |
| ff_cold lgnd=0.1n rgnd=0.05 | 1.01 | -7.882 | 16.92 |
| ff_cold lgnd=0.125n rgnd=0.05 | 1.008 | -7.025 | 16.88 |
| ff_cold lgnd=0.15n rgnd=0.05 | 0.9047 | -6.241 | 16.8 |
| ff_cold lgnd=0.175n rgnd=0.05 | 0.8361 | -5.526 | 16.7 |
| ff_cold lgnd=0.2n rgnd=0.05 | 0.7865 | -4.879 | 16.56 |
| ff_cold lgnd=0.25n rgnd=0.05 | 0.7186 | -3.78 | 16.16 |
| ff_cold lgnd=0.3n rgnd=0.05 | 0.5424 | -2.637 | 15.6 |
| ff_cold lgnd=0.35n rgnd=0.05 | 0.09345 | -0.572 | 14.9 |
| ff_cold lgnd=0.4n rgnd=0.05 | -0.2761 | 2.099 | 14.05 |
| ff_cold lgnd=0.5n rgnd=0.05 | -0.8689 | 8.088 | 12.04 |
| ff_cold lgnd=0.6n rgnd=0.05 | -1.34 | 11.43 | 9.7 |
| ff_cold lgnd=0.7n rgnd=0.05 | -1.733 | 9.548 | 7.114 |
| ff_cold lgnd=0.8n rgnd=0.05 | -2.071 | 7.226 | 4.269 |
| ff_cold lgnd=0.9n rgnd=0.05 | -2.369 | 5.569 | 1.073 |
| ff_cold lgnd=1n rgnd=0.05 | -2.63 | 4.393 | -2.655 |
