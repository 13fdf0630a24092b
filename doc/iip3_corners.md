# IIP3 at the extreme corners: transistors against the model

Made by `make iip3-corners` (model/iip3_corners.py), commit b226250.
Design review R6: the row iip3 is judged on the model (bench `model`, model/blolad.va fitted at each corner); here the transistors' two-tone transient (bench `twotone`, benches/twotone.sp: 1.6 and 1.8 GHz, IM3 over 10-30 ns, slope checked at a second level 6 dB lower) stands beside it at the corners of most and least gm1 RL1, ff_cold and ss_hot_rlow, and at tt, where the model bench runs that deck itself. Both measure IIP3 with tools/spectrum.py on the same stimulus.
Runs: `signoff sim signoff/blolad.toml BENCH --corner CORNER --samples 0`; their last lines: "Not a sign-off. Schematic of ladder, ladder_lb" (every drawn cell is its extracted layout, only the ladders and coils schematic).

| Corner | Two-tone IIP3, transistors (dBm) | From bench | Two-tone IM3 slope | Model IIP3 (dBm) | Model IM3 slope | Model − two-tone (dB) | S21 at 1.6 GHz, transistors / model (dB) | State |
|---|---|---|---|---|---|---|---|---|
| tt | -10.76 | model (its two-tone) | — | -10.73 | 2.993 | +0.03 | 17.03 / 17.04 | both ran |
| ff_cold | -11.68 | twotone | 2.995 | -11.65 | 2.993 | +0.03 | 19.58 / 19.59 | both ran |
| ss_hot_rlow | -10.13 | twotone | 2.994 | -10.12 | 2.994 | +0.01 | 14.99 / 15.02 | both ran |
