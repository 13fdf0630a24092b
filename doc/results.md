# Results

Made by `make results` (tools/simtable.py), commit eda9f5d.
Schematic: `signoff sim signoff/blolad.toml BENCH --schematic`, each bench at every corner, every block its schematic.
Extracted: `signoff run signoff/blolad.toml` (2291 s), couple, stage1, stage2 and bias their extracted layouts (C), the ladder and coils schematic; its last line: "SIGNOFF PASS blolad: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals".
The schematic has no block-level layout loads (the drawn blocks' schematics carry no wire-load estimates, and CF and CL1 are sized for the extracted loads), so it reads high in S21 at the top edge.
Worst figure of each row over the corners (and mismatch samples, where the row takes them), with where it fell.

| Row | Limit | Schematic, worst | Extracted, worst | State |
|---|---|---|---|---|
| s21 | >= 10 dB | 13.25 dB (ss_hot) | 11.05 dB (ss_hot) | met |
| s11 | <= -6 dB | -8.185 dB (ss_hot_rlow) | -10.5 dB (ss_hot_rlow) | met |
| nf | <= 5 dB | 4.512 dB (ss_hot) | 4.309 dB (ss_hot) | met |
| iip3 | >= -15 dBm | -12.99 dBm (ff_cold) | -12.15 dBm (ss_cold) | met |
| iip3_schematic | >= -15 dBm | -11.76 dBm (tt) | -10.83 dBm (tt) | met |
| mu | >= 1.001 | 1.006 (ss_hot_rlow) | 1.006 (ss_hot_rlow) | met |
| power | <= 42 mW | 20.56 mW (tt) | 20.56 mW (tt) | met |
| model_s21 | <= 1 dB | 0.0798 dB (ss_hot_rlow) | 0.0407 dB (ss_hot_rlow) | met |
| stability | <= -40 dB | -85.78 dB (ss_hot_rlow) | -85.34 dB (ss_hot) | met |
| function_tt | >= 10 dB | 16.2 dB (tt) | 13.83 dB (tt) | met |
| function | >= 10 dB | 13.25 dB (ss_hot) | 11.05 dB (ss_hot) | met |
| s21_mismatch | >= 10 dB | 15.77 dB (tt sample 2) | 13.61 dB (tt sample 1) | met |
| nf_stretch | <= 3.5 dB | 3.593 dB (tt) | 3.41 dB (tt) | met, stretch |
| iip3_stretch | >= -10 dBm | -11.76 dBm (tt) | -10.83 dBm (tt) | missed, stretch |
| model_nf | <= 0.5 dB | 0.03314 dB (ss_hot) | 0.03573 dB (ss_hot) | met |
| mu_ground | >= 1.001 | 1.006 (ss_hot_rlow lgnd=0.1n rgnd=0.05) | 1.006 (ss_hot_rlow lgnd=0.1n rgnd=0.05) | met |
| stability_ground | <= -40 dB | -85.89 dB (ss_hot_rlow lgnd=0.1n rgnd=0.05) | -85.63 dB (ss_hot_rlow lgnd=0.1n rgnd=0.05) | met |
| power_corners | <= 42 mW | 24.77 mW (ff_cold) | 24.77 mW (ff_cold) | met |
| nf_linear | <= 0.3 dB | 0.01584 dB (ss_hot_rlow) | 0.012 dB (ss_hot) | met |
| nf_bound | <= 2 dB | 0.8855 dB (ss_hot_rlow) | 0.2578 dB (ss_hot) | met |
| nf_lower_bound | <= 0 dB | -0.1631 dB (ff_cold) | -0.1778 dB (ff_cold) | met |
| mu_margin | >= 1.02 | 1.166 (ss_cold lgnd=0.1n rgnd=0.05) | 1.12 (ss_hot lgnd=0.1n rgnd=0.05) | met |
| model_p1db | <= 1 dB | 0.1928 dB (ss_hot_rlow) | 0.2678 dB (tt) | met |
| model_gain_monotonic | <= 0.01 dB | 0 dB (tt) | 0 dB (tt) | met |

S21 (dB) at 0.8, 1.6 and 2.5 GHz on the extracted core (same run, bench sparams) at tt, the least corner (ss_hot) and the greatest (ff_cold):

| corner | S21 0.8 GHz (dB) | S21 1.6 GHz (dB) | S21 2.5 GHz (dB) |
|---|---|---|---|
| tt | 21.27 | 17.45 | 13.83 |
| ss_hot | 18.32 | 14.51 | 11.05 |
| ff_cold | 24.27 | 19.87 | 16.23 |
