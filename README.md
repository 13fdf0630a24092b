# Blolad — a wideband LNA IP on SKY130

Blolad is a low-noise amplifier for the front end of a multi-band receiver: at least 10 dB of gain
from 0.8 to 2.5 GHz through a single input match, 50-ohm ports, about 21 mW from 1.8 V
(1.62 to 1.98 V, -40 to 85 C), built for dynamic range. Its input match is an LC ladder whose last
series R and C are the Miller impedance of the first stage through Cgd1 plus a MIM feedback
capacitor CF (capacitive shunt-shunt feedback; "Design Trade-offs and Limitations of a LC-Ladder and
Capacitive Feedback LNA", sections 3.1 and 4). Two common-source stages of nfet_01v8, kit poly
resistors and MIM capacitors; the coils are lumped models with Q = 10 at 1.6 GHz, outside the core.

```
                        vdd                               vdd
                         │                                 │
                        RL1  4 x res_high_po              Lpk  6.8 nH coil, off core
                         │                                 │ pk
               ┌── CF ───┤ d1 ── CL1 ── vss               RL2  6 x res_high_po, 51 Ω
               │         │                                 │
 rfin ─L2─Cc1──┴─ g1 ──┤M1         d1 ─Cc2─┬─ g2 ──┤M2 ────┴ d2 ─Cout─ rfout
   │           │         │                 │         │
 L1 ∥ C1      Rf1       vss               Rf2       vss
   │           │                           │
  vss         vb1 ◄──────── bias ────────► vb2        bias ◄── iref (100 µA)
```

| Block | File | Holds |
|---|---|---|
| input ladder | `blocks/ladder.sp` | L1 11.3 nH ∥ C1 0.81 pF shunt at rfin, L2 4.2 nH series |
| coupling and gate feed | `blocks/couple.sp` | Cc1 29 pF, Cc2 3.4 pF, Cout 20.4 pF (MIM); Rf1, Rf2 29 kΩ (res_high_po) |
| first stage | `blocks/stage1.sp` | M1 207 × (2 µm / 0.15 µm), 5.4 mA; RL1 178 Ω; CF 0.29 pF; CL1 1.25 pF |
| second stage | `blocks/stage2.sp` | M2 169 × (2 µm / 0.15 µm), 6.1 mA; RL2 51 Ω; local decoupling |
| bias | `blocks/bias.sp` | 4-finger diode replica of the M1/M2 unit with dummies, two RC gate filters |
| coil model | `blocks/coil.sp` | L with series R = 2π·1.6 GHz·L/10 |
| top | `blocks/blolad.sp` | the five blocks and Lpk; ports `rfin rfout iref vdd vss` |

Each device carries the reason for its size beside it. Every figure below is from the schematic
(transistors, no layout yet: no block is drawn) unless it says model; nothing is from an extracted
layout yet.

## Results

From `signoff run signoff/blolad.toml` (the test command below, `.ci/run` on a clean clone at
commit bd68e83; the same figures as at 241865c, the circuit unchanged between them): every bench at the five locked corners plus the
crossing ss_hot_rlow_chigh (ss, 1.62 V, 85 C, resistors low, MIM high), and ten mismatch samples
at tt. "Worst" is the worst corner's figure.

| Row | Limit | tt | Worst (corner) | From | State |
|---|---|---|---|---|---|
| S21, least 0.8–2.5 GHz | ≥ 10 dB | 14.18 dB | 10.86 dB (ss_hot) | schematic | met |
| S11, most in band | ≤ -6 dB | -12.50 dB | -9.63 dB (ss_hot_rlow) | schematic | met |
| Noise figure, most in band (50 Ω source at 290 K) | ≤ 5 dB | 3.38 dB | 4.35 dB (ss_hot) | schematic | met |
| IIP3, model, every corner | ≥ -15 dBm | — | — | model | not built (pending) |
| IIP3, two-tone transient at tt | ≥ -15 dBm | -11.34 dBm | tt only | schematic | met |
| mu, least 10 MHz–20 GHz | > 1 (1.001) | 1.0076 | 1.0056 (ss_hot_rlow, at 10 MHz) | schematic | met |
| Supply power at tt, reference included | ≤ 42 mW | 20.92 mW | tt only | schematic | met |
| Model S21 at 1.6 GHz against transistors | within 1 dB | — | — | model | not built (pending) |
| Ringing after kicks, 15–20 ns | ≤ -40 dB | -89.3 dB | -85.3 dB (ss_hot) | schematic | met |
| Function at tt (transient from a supply ramp, tones at 0.8/1.6/2.5 GHz) | ≥ 10 dB | 14.17 dB | tt only | schematic | met |
| Function, every corner | ≥ 10 dB | 14.17 dB | 10.86 dB (ss_hot) | schematic | met |
| S21 under mismatch, 10 samples at tt | ≥ 10 dB | — | 13.56 dB (sample 6) | schematic | met |
| Stretch: NF at tt | 3.5 dB | 3.38 dB | tt only | schematic | met (gates nothing) |
| Stretch: IIP3 two-tone at tt | -10 dBm | -11.34 dBm | tt only | schematic | missed (gates nothing) |

S21 across the band (bench `sparams`, schematic; the gain tilts down by design, design review R2):

| Corner | 0.8 GHz | 1.6 GHz | 2.5 GHz |
|---|---|---|---|
| tt | 20.41 dB | 17.03 dB | 14.18 dB |
| ss_hot (least) | 17.11 dB | 13.63 dB | 10.86 dB |
| ff_cold (most) | 23.28 dB | 19.28 dB | 16.27 dB |

(`signoff sim signoff/blolad.toml sparams --corner C --samples 0`, commit 4b125a2.) Curves at
every corner: `docs/plots/sparams.png` and `docs/plots/nf.png`, made by `make plots`
(tools/plots.py, schematic, commit d55e0cb blocks, which hold the same sizes as now).

What is not met or not built yet stands in `signoff/pending` (the model, the layout of the four
core blocks, two of the three planted faults, the NF bound against the whole circuit, the
datasheet, the crossings), which CI prints.

## Commands

The project needs ngspice 45, python3 with numpy and pytest, and `signoff`, the project's sign-off
tool (on this kind of machine). **Only SIGNOFF PASS, the last line of `signoff run`, is signed off**;
SIGNOFF OPEN means that every failing item is on the pending list.

- Main job, every bench once at the typical corner, printing its figures: `make bench`
- Tests (the README's test command, which CI runs): `make check` — the measurement code's tests
  (`make tests`, pytest), then `signoff run` whole on each configuration in `signoff/`, then the
  pending list; it fails on SIGNOFF FAIL or ERROR.

One bench at one corner while working: `signoff sim signoff/blolad.toml BENCH --corner tt`
(benches: sparams, noise, twotone, power, function, kick).

## Layout of the repository

`blocks/` one subcircuit a file · `benches/` plain ngspice decks · `tools/` measurement code
(S-parameters and mu, noise figure, spectra and IIP3, tone gain, ringing, the Miller input and
NF bound, plots) · `tests/` (`cases/` inputs the project writes, `faults/` planted bugs) ·
`signoff/` configuration, the locked limits copy and the pending list · `docs/` review table,
design-failure notes, plots · `Makefile` · `.ci/run`.
