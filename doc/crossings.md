# Crossings

Made by `make crossings` (tools/simtable.py), commit a923c04-dirty.
The last line of signoff sim: "Not a sign-off. Schematic of ladder" (so every other block is its extracted layout).
Benches sparams, noise, power and kick, one run each; settings in signoff/extra/crossings.toml; a figure outside its row's limit is marked (misses).

| where | s21 (dB) | s11 (dB) | nf (dB) | mu | mu_ground | power (mW) | stability (dB) | stability_ground (dB) |
|---|---|---|---|---|---|---|---|---|
| ff_cold_lowv_rlow | 16.4 | -9.79 | 2.57 | 1.005 | 1.005 | 18.86 | -87.33 | -87.25 |
| ff_hot_lowv_rhigh | 12.43 | -12.32 | 3.894 | 1.011 | 1.011 | 17.22 | -90.82 | -92.69 |
| ff_hot_lowv_rlow | 13.6 | -10.21 | 3.83 | 1.006 | 1.006 | 18.51 | -87.5 | -87.45 |
| ss_cold_rlow | 15.12 | -10.35 | 2.757 | 1.006 | 1.006 | 17.62 | -86.25 | -86.15 |
| ss_hot_highv | 12.81 | -13.38 | 3.94 | 1.012 | 1.012 | 22.7 | -84.54 | -85.76 |
| tt_rhigh | 13.94 | -13.12 | 3.286 | 1.011 | 1.011 | 20.21 | -90.27 | -92.81 |
| tt_rlow | 15.04 | -10.46 | 3.259 | 1.006 | 1.006 | 21.64 | -87.1 | -87.03 |
