# Mismatch at tt

Made by `make mismatch` (tools/simtable.py), commit bb7baf7: extracted core (couple, stage1, stage2 and bias from Magic, capacitance; ladder and coils schematic).
Runs: `signoff sim signoff/extra/mismatch.toml sparams --corner tt --samples 100 -j 2` (217 s) and the same for noise (139 s); their last lines: "Not a sign-off. Schematic of ladder" and "Not a sign-off. Schematic of ladder".
Each sample is one run with the kit's device mismatch (fixed seeds 1 to 100); a run that gave no figure is counted under failed runs. Nominal: the same bench at tt without mismatch. Std dev over the samples, n - 1.

| Row | Limit | Nominal | Least (sample) | Greatest (sample) | Mean | Std dev | Runs | Outside the limit | Failed runs |
|---|---|---|---|---|---|---|---|---|---|
| s21_mismatch | >= 10 dB | 14.514 (tt) | 13.597 (40) | 15.329 (25) | 14.427 | 0.309 | 100 | 0 | 0 |
| s11_mismatch | <= -6 dB | -11.717 (tt) | -12.018 (40) | -11.342 (25) | -11.737 | 0.115 | 100 | 0 | 0 |
| mu_mismatch | >= 1.001 | 1.0081 (tt) | 1.0079 (25) | 1.0083 (40) | 1.0081 | 7.81e-05 | 100 | 0 | 0 |
| nf_mismatch | <= 5 dB | 3.2705 (tt) | 3.1974 (25) | 3.3627 (40) | 3.282 | 0.0284 | 100 | 0 | 0 |
