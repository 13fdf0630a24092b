# Mismatch at tt

Made by `make mismatch` (tools/simtable.py), commit b226250: extracted core (couple, stage1, stage2, bias, branch_lb and ctl from Magic, capacitance; ladders and coils schematic).
Runs: `signoff sim signoff/extra/mismatch.toml sparams --corner tt --samples 100 -j 2` (528 s) and the same for noise (137 s); their last lines: "Not a sign-off. Schematic of ladder, ladder_lb" and "Not a sign-off. Schematic of ladder, ladder_lb".
Each sample is one run with the kit's device mismatch (fixed seeds 1 to 100); a run that gave no figure is counted under failed runs. Nominal: the same bench at tt without mismatch. Std dev over the samples, n - 1.

| Row | Limit | Nominal | Least (sample) | Greatest (sample) | Mean | Std dev | Runs | Outside the limit | Failed runs |
|---|---|---|---|---|---|---|---|---|---|
| s21_mismatch | >= 10 dB | 13.284 (tt) | 12.395 (14) | 13.937 (90) | 13.286 | 0.296 | 100 | 0 | 0 |
| s11_mismatch | <= -6 dB | -11.882 (tt) | -12.029 (14) | -11.711 (17) | -11.871 | 0.0696 | 100 | 0 | 0 |
| mu_mismatch | >= 1.001 | 1.0081 (tt) | 1.0078 (90) | 1.0083 (14) | 1.0081 | 9.03e-05 | 100 | 0 | 0 |
| nf_mismatch | <= 5 dB | 3.3985 (tt) | 3.3488 (17) | 3.4877 (14) | 3.4022 | 0.0274 | 100 | 0 | 0 |
