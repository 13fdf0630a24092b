# Results

Made by `make results` (tools/simtable.py), commit b226250.
Schematic: `signoff sim signoff/blolad.toml BENCH --schematic`, each bench at every corner, every block its schematic.
Extracted: `signoff run signoff/blolad.toml` (2706 s), couple, stage1, stage2, bias, branch_lb and ctl their extracted layouts (C), the ladders and coils schematic; its last line: "SIGNOFF PASS blolad: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals".
The schematic has no block-level layout loads (the drawn blocks' schematics carry no wire-load estimates, and CF, CFb and CL1 are sized for the extracted loads), so it reads high in S21 at the top edge. Rows at band = 1 are the low band's.
Worst figure of each row over the corners (and mismatch samples, where the row takes them), with where it fell.

| Row | Limit | Schematic, worst | Extracted, worst | State |
|---|---|---|---|---|
| s21 | >= 10 dB | 13.12 dB (ss_hot) | 10.5 dB (ss_hot) | met |
| s11 | <= -6 dB | -8.224 dB (ss_hot_rlow) | -10.26 dB (ss_hot_rlow) | met |
| nf | <= 5 dB | 4.492 dB (ss_hot) | 4.491 dB (ss_hot) | met |
| iip3 | >= -15 dBm | -12.64 dBm (ff_cold) | -11.94 dBm (ss_cold) | met |
| iip3_schematic | >= -15 dBm | -11.6 dBm (tt) | -10.76 dBm (tt) | met |
| mu | >= 1.001 | 1.006 (ss_hot_rlow) | 1.006 (ss_hot_rlow) | met |
| power | <= 42 mW | 20.55 mW (tt) | 20.55 mW (tt) | met |
| model_s21 | <= 1 dB | 0.0306 dB (ss_hot_rlow) | 0.0325 dB (ss_hot_rlow) | met |
| stability | <= -40 dB | -86.15 dB (ss_hot_rlow) | -84.59 dB (ss_hot) | met |
| function_tt | >= 10 dB | 16.05 dB (tt) | 13.28 dB (tt) | met |
| function | >= 10 dB | 13.12 dB (ss_hot) | 10.5 dB (ss_hot) | met |
| s21_mismatch | >= 10 dB | 15.62 dB (tt sample 2) | 13.06 dB (tt sample 1) | met |
| nf_stretch | <= 3.5 dB | 3.577 dB (tt) | 3.399 dB (tt) | met, stretch |
| iip3_stretch | >= -10 dBm | -11.6 dBm (tt) | -10.76 dBm (tt) | missed, stretch |
| model_s21_lb | <= 1 dB | 0.0567 dB (ss_hot_rlow) | 0.0643 dB (ss_hot_rlow) | met |
| model_nf | <= 0.5 dB | 0.03547 dB (ss_hot_rlow_chigh) | 0.0231 dB (ss_hot) | met |
| mu_ground | >= 1.001 | 1.006 (ss_hot_rlow lgnd=0.1n rgnd=0.05) | 1.006 (ss_hot_rlow lgnd=0.1n rgnd=0.05) | met |
| stability_ground | <= -40 dB | -86.21 dB (ss_hot_rlow lgnd=0.1n rgnd=0.05) | -85.4 dB (ss_hot lgnd=0.1n rgnd=0.05) | met |
| power_corners | <= 42 mW | 24.66 mW (ff_cold) | 24.62 mW (ff_cold) | met |
| nf_linear | <= 0.3 dB | 0.03433 dB (ss_hot_rlow) | 0.02087 dB (ss_hot_rlow) | met |
| nf_bound | <= 2 dB | 0.7133 dB (ss_hot_rlow) | 0.5651 dB (ss_hot_rlow_chigh) | met |
| nf_lower_bound | <= 0 dB | -0.1604 dB (ff_cold) | -0.1801 dB (ff_cold) | met |
| mu_margin | >= 1.02 | 1.357 (ss_hot lgnd=0.1n rgnd=0.05) | 1.146 (ff_cold lgnd=0.1n rgnd=0.05) | met |
| model_p1db | <= 1 dB | 0.03113 dB (tt) | 0.0466 dB (ss_cold) | met |
| model_gain_monotonic | <= 0.01 dB | 0 dB (tt) | 0 dB (tt) | met |
| s21_lb | >= 10 dB | 18.61 dB (ss_hot_rlow_chigh band=1) | 16.64 dB (ss_hot_rlow_chigh band=1) | met |
| s11_lb | <= -6 dB | -5.574 dB (ss_hot_rlow band=1) | -7.101 dB (ss_hot_rlow band=1) | met |
| nf_lb | <= 5 dB | 4.681 dB (ss_hot band=1) | 4.576 dB (ss_hot band=1) | met |
| mu_lb | >= 1.001 | 1.006 (ss_hot_rlow band=1 lgnd=0.1n rgnd=0.05) | 1.006 (ss_hot_rlow band=1 lgnd=0.1n rgnd=0.05) | met |
| stability_lb | <= -40 dB | -66.49 dB (ss_hot band=1 lgnd=0.1n rgnd=0.05) | -62.4 dB (ss_hot band=1 lgnd=0.1n rgnd=0.05) | met |
| isolation | >= 20 dB | 39.65 dB (ss_hot) | 38.85 dB (ss_hot) | met |
| isolation_lb | >= 20 dB | 42.96 dB (ss_hot band=1) | 43.77 dB (ss_hot band=1) | met |
| open_short_s21 | >= 10 dB | 13.11 dB (ss_hot) | 10.49 dB (ss_hot) | met |
| open_short_s11 | <= -6 dB | -8.219 dB (ss_hot_rlow) | -10.25 dB (ss_hot_rlow) | met |
| open_short_mu | >= 1.001 | 1.006 (ss_hot_rlow) | 1.006 (ss_hot_rlow) | met |
| open_short_s21_lb | >= 10 dB | 18.6 dB (ss_hot_rlow_chigh band=1) | 16.64 dB (ss_hot_rlow_chigh band=1) | met |
| open_short_s11_lb | <= -6 dB | -5.573 dB (ss_hot_rlow band=1) | -7.1 dB (ss_hot_rlow band=1) | met |
| open_short_mu_lb | >= 1.001 | 1.006 (ss_hot_rlow band=1) | 1.006 (ss_hot_rlow band=1) | met |
| band_switch | <= 0.1 dB | 0.0513 dB (tt band=0) | 0.0708 dB (tt band=0) | met |
| iip3_lb | >= -15 dBm | -14.66 dBm (tt) | -13.34 dBm (tt) | met |
| power_lb | <= 42 mW | 20.6 mW (tt band=1) | 20.6 mW (tt band=1) | met |

S21 (dB) at 0.8, 1.6 and 2.5 GHz on the extracted core (same run, bench sparams) at tt, the least corner (ss_hot) and the greatest (ff_cold):

| corner | S21 0.8 GHz (dB) | S21 1.6 GHz (dB) | S21 2.5 GHz (dB) |
|---|---|---|---|
| tt | 20.9 | 17.03 | 13.28 |
| ss_hot | 17.96 | 14.09 | 10.5 |
| ff_cold | 24.03 | 19.58 | 15.83 |
