# IIP3 at the extreme corners: transistors against the model

Made by `make iip3-corners` (model/iip3_corners.py), commit 793cffb.
Design review R6: the row iip3 is judged on the model (bench `model`, model/blolad.va fitted at each corner); here the transistors' two-tone transient (bench `twotone`, benches/twotone.sp: 1.6 and 1.8 GHz, IM3 over 10-30 ns, slope checked at a second level 6 dB lower) stands beside it at the corners of most and least gm1 RL1, ff_cold and ss_hot_rlow, and at tt, where the model bench runs that deck itself. Both measure IIP3 with tools/spectrum.py on the same stimulus.
Runs: `signoff sim signoff/blolad.toml BENCH --corner CORNER --samples 0`; their last lines: "Not a sign-off. Schematic of ladder" (couple, stage1, stage2 and bias are their extracted layouts, only the ladder and coils schematic).

| Corner | Two-tone IIP3, transistors (dBm) | From bench | Two-tone IM3 slope | Model IIP3 (dBm) | Model IM3 slope | Model − two-tone (dB) | S21 at 1.6 GHz, transistors / model (dB) | State |
|---|---|---|---|---|---|---|---|---|
| tt | -11.08 | model (its two-tone) | — | -11.22 | 3.009 | -0.15 | 17.97 / 18.01 | both ran |
| ff_cold | -12.11 | twotone | 2.991 | -12.28 | 3.018 | -0.17 | 20.38 / 20.42 | both ran |
| ss_hot_rlow | -10.35 | twotone | 2.989 | -10.50 | 3.005 | -0.15 | 16.13 / 16.18 | both ran |
