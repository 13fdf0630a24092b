# Crossings

Made by `make crossings` (tools/simtable.py), commit eda9f5d.
The last line of signoff sim: "Not a sign-off. Schematic of ladder" (so every other block is its extracted layout).
Benches sparams, noise, power and kick, one run each; settings in signoff/extra/crossings.toml; a figure outside its row's limit is marked (misses).

| where | s21 (dB) | s11 (dB) | nf (dB) | mu | mu_ground | power (mW) | stability (dB) | stability_ground (dB) |
|---|---|---|---|---|---|---|---|---|
| ff_cold_lowv_rlow | 15.58 | -10.25 | 2.697 | 1.005 | 1.005 | 18.54 | -85.81 | -85.82 |
| ff_hot_lowv_rhigh | 11.87 | -13.07 | 4.041 | 1.011 | 1.011 | 17.02 | -91.34 | -93.28 |
| ff_hot_lowv_rlow | 12.85 | -10.94 | 3.99 | 1.006 | 1.006 | 18.24 | -86.38 | -86.41 |
| ss_cold_rlow | 14.3 | -10.91 | 2.886 | 1.006 | 1.006 | 17.32 | -84.87 | -84.86 |
| ss_hot_highv | 12.24 | -14.03 | 4.084 | 1.012 | 1.012 | 22.4 | -84.6 | -85.84 |
| tt_rhigh | 13.35 | -13.94 | 3.421 | 1.011 | 1.011 | 19.94 | -91.36 | -92.79 |
| tt_rlow | 14.25 | -11.01 | 3.405 | 1.006 | 1.006 | 21.28 | -85.72 | -85.73 |
