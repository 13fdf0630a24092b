# Results

Made by `make results` (tools/simtable.py), commit d0ec6dd.
Schematic: `signoff sim signoff/blolad.toml BENCH --schematic`, each bench at every corner, every block its schematic.
Extracted: `signoff run signoff/blolad.toml` (527 s), couple, stage1, stage2 and bias their extracted layouts (C), the ladder and coils schematic; its last line: "SIGNOFF PASS blolad: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals".
The schematic has no block-level layout loads (the drawn blocks' schematics carry no wire-load estimates, and CF and CL1 are sized for the extracted loads), so it reads high in S21 at the top edge.
Worst figure of each row over the corners (and mismatch samples, where the row takes them), with where it fell.

| Row | Limit | Schematic, worst | Extracted, worst | State |
|---|---|---|---|---|
| s21 | >= 10 dB | 13.68 dB (ss_hot) | 11.6 dB (ss_hot) | met |
| s11 | <= -6 dB | -7.843 dB (ss_hot_rlow) | -9.989 dB (ss_hot_rlow) | met |
| nf | <= 5 dB | 4.368 dB (ss_hot) | 4.167 dB (ss_hot) | met |
| iip3 | >= -15 dBm | -13.36 dBm (ff_cold) | -12.37 dBm (ss_cold) | met |
| iip3_schematic | >= -15 dBm | -11.93 dBm (tt) | -11.08 dBm (tt) | met |
| mu | >= 1.001 | 1.006 (ss_hot_rlow) | 1.006 (ss_hot_rlow) | met |
| power | <= 42 mW | 20.87 mW (tt) | 20.87 mW (tt) | met |
| model_s21 | <= 1 dB | 0.0781 dB (ss_hot_rlow) | 0.0483 dB (ss_hot_rlow) | met |
| stability | <= -40 dB | -86.74 dB (ss_hot_rlow) | -85.43 dB (ss_hot) | met |
| function_tt | >= 10 dB | 16.75 dB (tt) | 14.51 dB (tt) | met |
| function | >= 10 dB | 13.68 dB (ss_hot) | 11.59 dB (ss_hot) | met |
| s21_mismatch | >= 10 dB | 16.11 dB (tt sample 9) | 14.13 dB (tt sample 2) | met |
| nf_stretch | <= 3.5 dB | 3.449 dB (tt) | 3.271 dB (tt) | met, stretch |
| iip3_stretch | >= -10 dBm | -11.93 dBm (tt) | -11.08 dBm (tt) | missed, stretch |
| mu_ground | >= 1.001 | 1.006 (ss_hot_rlow lgnd=0.1n rgnd=0.05) | 1.006 (ss_hot_rlow lgnd=0.1n rgnd=0.05) | met |
| stability_ground | <= -40 dB | -86.79 dB (ss_hot_rlow lgnd=0.1n rgnd=0.05) | -86.48 dB (ss_hot lgnd=0.1n rgnd=0.05) | met |
| power_corners | <= 42 mW | 25.15 mW (ff_cold) | 25.15 mW (ff_cold) | met |
| nf_linear | <= 0.3 dB | 0.01612 dB (ss_hot) | 0.03418 dB (ss_hot) | met |
| nf_bound | <= 2 dB | 0.9611 dB (ss_hot_rlow) | 0.2873 dB (ss_hot) | met |

S21 (dB) at 0.8, 1.6 and 2.5 GHz on the extracted core (same run, bench sparams) at tt, the least corner (ss_hot) and the greatest (ff_cold):

| corner | S21 0.8 GHz (dB) | S21 1.6 GHz (dB) | S21 2.5 GHz (dB) |
|---|---|---|---|
| tt | 21.54 | 17.97 | 14.51 |
| ss_hot | 18.59 | 14.92 | 11.6 |
| ff_cold | 24.55 | 20.38 | 16.89 |
