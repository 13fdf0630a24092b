# Review table

The project's own record of the design-review findings and what covers each. "Covered by" names a
test or run that exists in this repository; a finding whose covering part is not built yet says
so and names its row in `signoff/pending`. Figures are from the schematic (no block is drawn yet),
from `signoff run signoff/blolad.toml` at commit bd68e83 (make check in `.ci/run`, clean clone), unless a line
says otherwise.

## First review of the plan (R1 to R8)

| # | Finding | Covered by | State |
|---|---|---|---|
| R1 | The ladder put its -3 dB points on the band edges | row `s11` at every corner; bench `sparams` has 0.8 and 2.5 GHz as exact points (a 10 MHz linear sweep over the band) | met: S11 at most -9.63 dB (ss_hot_rlow), -12.5 dB at tt |
| R2 | Stage 1's pole is pinned in the band and Lpk can't win it back | row `s21` at every corner, ss_hot_rlow and the crossing corner ss_hot_rlow_chigh included; README shows S21 at 0.8, 1.6 and 2.5 GHz | met: least S21 10.86 dB at 2.5 GHz, ss_hot; tilt 6.2 dB at tt (20.4 / 17.0 / 14.2 dB), more than the 4-5 dB planned, since gm1 was raised for noise |
| R3 | Eq. 1 used outside its validity | tests/test_miller.py: eq. 9 against ngspice AC of a linear stage-1 network (tests/cases/miller_stage1.sp), and eq. 1 shown to miss it; row `model_s21` | test passes; the model and `model_s21` are not built (`model`, `blolad:spec:model_s21` in pending) |
| R4 | The NF budget half-counted coil loss and never cascaded it | row `nf` at every corner (bench `noise`, 50-ohm source held at 290 K); tests/test_miller.py: the NF bound and the linear-model NF against .noise of linear networks | met: NF at most 4.35 dB (ss_hot), 3.38 dB at tt; the bound against the whole circuit's .noise per frequency is not built (`nf-bound` in pending) |
| R5 | The corners did not bound gain, match or noise | the five locked corners, plus the crossing ss_hot_rlow_chigh as a sixth corner of signoff/blolad.toml | run in CI; the other crossings are not run yet (`crossings` in pending) |
| R6 | The model's IIP3 left out the cascade's second-order term and was never held against the transistors | bench `twotone` at tt (row iip3_schematic); the model, its IIP3 beside the two-tone's, and the recorded transistor two-tones at ff_cold and ss_hot_rlow | two-tone met: -11.34 dBm at tt; the model parts are not built (`model`, `iip3-transistor-corners`, `blolad:spec:iip3` in pending) |
| R7 | mu falls below 1 near stage 2's drain resonance | row `mu` at every corner, 10 MHz to 20 GHz (ff_cold included) | met without a damping resistor: least mu 1.0056 (ss_hot_rlow, at 10 MHz, where both ports are nearly lossless); from 100 MHz to 20 GHz (the informative figure mu_min_above_100m of `signoff sim ... sparams` at each corner, commit 4b125a2 blocks) mu is at least 1.188 (ss_hot), 1.387 at ff_cold |
| R8 | mu does not show that the feedback loops are stable | bench `kick` and row `stability` at every corner: kicks at port 1 and through 10 fF into g1 and g2 | met: ringing at most -85.3 dB (ss_hot) |

## Second review of the plan (cases 1 and 2)

| # | Case | Held for the plan? | State |
|---|---|---|---|
| 1 | The binding amplifier rows would be judged on each extracted block alone, never on the extracted blocks together | yes: the plan gives each drawn block one row on itself and keeps the amplifier rows in a configuration of kind models | not built yet: no block is drawn; `extracted-amplifier` in signoff/pending holds the rule (every locked transistor row on the whole amplifier with the four extracted netlists joined, only ladder and coils schematic) |
| 2 | The least top-edge gain, slow and hot with res low and cap high, is never simulated | yes: cap high lowers the 2.5 GHz gain. On the schematic, S21 at 2.5 GHz is 12.72 dB at ss_hot_rlow (cap low) and 11.46 dB at ss_hot_rlow_chigh (cap high), 1.26 dB less; both above 10 dB. The least is ss_hot (res and cap high), 10.86 dB | fixed: ss_hot_rlow_chigh is a sixth corner of signoff/blolad.toml, where every row is held in CI |
