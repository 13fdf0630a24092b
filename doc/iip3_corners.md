# IIP3 at the extreme corners: transistors against the model

Made by `make iip3-corners` (model/iip3_corners.py), commit eda9f5d.
Design review R6: the row iip3 is judged on the model (bench `model`, model/blolad.va fitted at each corner); here the transistors' two-tone transient (bench `twotone`, benches/twotone.sp: 1.6 and 1.8 GHz, IM3 over 10-30 ns, slope checked at a second level 6 dB lower) stands beside it at the corners of most and least gm1 RL1, ff_cold and ss_hot_rlow, and at tt, where the model bench runs that deck itself. Both measure IIP3 with tools/spectrum.py on the same stimulus.
Runs: `signoff sim signoff/blolad.toml BENCH --corner CORNER --samples 0`; their last lines: "Not a sign-off. Schematic of ladder" (couple, stage1, stage2 and bias are their extracted layouts, only the ladder and coils schematic).

| Corner | Two-tone IIP3, transistors (dBm) | From bench | Two-tone IM3 slope | Model IIP3 (dBm) | Model IM3 slope | Model − two-tone (dB) | S21 at 1.6 GHz, transistors / model (dB) | State |
|---|---|---|---|---|---|---|---|---|
| tt | -10.83 | model (its two-tone) | — | -10.95 | 2.992 | -0.12 | 17.45 / 17.48 | both ran |
| ff_cold | -11.84 | twotone | 2.993 | -11.95 | 2.992 | -0.11 | 19.87 / 19.90 | both ran |
| ss_hot_rlow | -10.11 | twotone | 2.990 | -10.25 | 2.992 | -0.13 | 15.56 / 15.60 | both ran |
