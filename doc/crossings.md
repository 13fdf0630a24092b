# Crossings

Made by `make crossings` (tools/simtable.py), commit b226250.
The last line of signoff sim: "Not a sign-off. Schematic of ladder, ladder_lb" (so every other block is its extracted layout).
Benches sparams, noise, power and kick, one run each; settings in signoff/extra/crossings.toml; a figure outside its row's limit is marked (misses).

| where | s21 (dB) | s11 (dB) | nf (dB) | mu | mu_ground | power (mW) | stability (dB) | stability_ground (dB) |
|---|---|---|---|---|---|---|---|---|
| ff_cold_lowv_rlow | 15.03 | -10.27 | 2.686 | 1.005 | 1.005 | 18.54 | -86.17 | -86.17 |
| ff_hot_lowv_rhigh | 11.41 | -12.83 | 4.029 | 1.011 | 1.011 | 16.93 | -90.79 | -92.42 |
| ff_hot_lowv_rlow | 12.25 | -10.63 | 3.979 | 1.006 | 1.006 | 18.24 | -86.58 | -86.58 |
| ss_cold_rlow | 13.65 | -10.69 | 2.876 | 1.006 | 1.006 | 17.3 | -85.7 | -85.66 |
| ss_hot_highv | 11.73 | -13.4 | 4.072 | 1.012 | 1.012 | 22.3 | -83.88 | -84.86 |
| tt_rhigh | 12.87 | -13.14 | 3.408 | 1.011 | 1.011 | 19.85 | -90.4 | -92.63 |
| tt_rlow | 13.64 | -10.76 | 3.393 | 1.006 | 1.006 | 21.27 | -85.94 | -85.99 |

The low band (band = 1) and the band switch's isolation, same runs:

| where | s21_lb (dB) | s11_lb (dB) | nf_lb (dB) | mu_lb | stability_lb (dB) | isolation (dB) | isolation_lb (dB) | power_lb (mW) |
|---|---|---|---|---|---|---|---|---|
| ff_cold_lowv_rlow | 21.07 | -8.326 | 3.186 | 1.005 | -79.29 | 46.82 | 51.2 | 18.58 |
| ff_hot_lowv_rhigh | 17.57 | -9.233 | 4.396 | 1.011 | -64.51 | 40.16 | 44.82 | 17.01 |
| ff_hot_lowv_rlow | 18.51 | -7.05 | 4.359 | 1.006 | -80.76 | 42.12 | 46.75 | 18.27 |
| ss_cold_rlow | 19.78 | -8.027 | 3.304 | 1.006 | -79.33 | 44.37 | 49.3 | 17.32 |
| ss_hot_highv | 17.8 | -10.28 | 4.427 | 1.012 | -62.16 | 40.65 | 45.43 | 22.41 |
| tt_rhigh | 18.85 | -9.819 | 3.839 | 1.011 | -64.49 | 42.24 | 46.92 | 19.95 |
| tt_rlow | 19.76 | -8.024 | 3.829 | 1.006 | -79.26 | 44.19 | 48.8 | 21.32 |
