# Mismatch at tt

Made by `make mismatch` (tools/simtable.py), commit eda9f5d: extracted core (couple, stage1, stage2 and bias from Magic, capacitance; ladder and coils schematic).
Runs: `signoff sim signoff/extra/mismatch.toml sparams --corner tt --samples 100 -j 2` (721 s) and the same for noise (347 s); their last lines: "Not a sign-off. Schematic of ladder" and "Not a sign-off. Schematic of ladder".
Each sample is one run with the kit's device mismatch (fixed seeds 1 to 100); a run that gave no figure is counted under failed runs. Nominal: the same bench at tt without mismatch. Std dev over the samples, n - 1.

| Row | Limit | Nominal | Least (sample) | Greatest (sample) | Mean | Std dev | Runs | Outside the limit | Failed runs |
|---|---|---|---|---|---|---|---|---|---|
| s21_mismatch | >= 10 dB | 13.833 (tt) | 12.943 (14) | 14.493 (90) | 13.835 | 0.296 | 100 | 0 | 0 |
| s11_mismatch | <= -6 dB | -12.378 (tt) | -12.732 (14) | -12.069 (17) | -12.365 | 0.138 | 100 | 0 | 0 |
| mu_mismatch | >= 1.001 | 1.0081 (tt) | 1.0078 (90) | 1.0083 (14) | 1.0081 | 9.03e-05 | 100 | 0 | 0 |
| nf_mismatch | <= 5 dB | 3.4104 (tt) | 3.3609 (90) | 3.4991 (14) | 3.4141 | 0.0271 | 100 | 0 | 0 |
