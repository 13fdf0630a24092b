# Blolad — a wideband LNA IP on SKY130

Blolad is a low-noise amplifier for the front end of a multi-band receiver: at least 10 dB of gain
from 0.8 to 2.5 GHz through one input match, and a switchable low band, 0.4 to 0.8 GHz, on a
second input with its own match, selected by the pin `band`; 50-ohm ports, about 21 mW from 1.8 V
(1.62 to 1.98 V, -40 to 85 C) in either band. Two common-source stages of nfet_01v8 with the kit's
poly resistors and MIM capacitors; each input's match is an LC ladder whose last series R and C are
the Miller impedance of its own first-stage device through Cgd and a MIM feedback capacitor
(capacitive shunt-shunt feedback; "Design Trade-offs and Limitations of a LC-Ladder and
Capacitive Feedback LNA", sections 3.1 and 4). The two input devices share stage 1's load, stage 2
and the output. The coils (Q = 10 at 1.6 GHz) stay off the core. No logic: the band switch is
transistors, and there is no Liberty view.

```
                            vdd                         vdd
                             │                           │
                            RL1 4 x res_high_po         Lpk ∥ Rd  6.8 nH coil off core, Rd ~255 Ω
                             │                           │ pk
                 ┌──── CF ───┤ d1 ── CL1, trim ── vss   RL2 6 x res_high_po, 51 Ω
                 │           │                           │
 rfin ─L2─Cc1─┬──┴─ g1 ─RgM1─┤M1   d1 ─Cc2─┬─ g2 ─┤M2 ────┴ d2 ─Cout─ rfout
   │          │     │   g1m  │             │        │
 L1 ∥ C1     Rf1    Ta      vss           Rf2      vss  (pad on M2's source: the star)
   │          │     │                      │
 vssin       Sa ── vb1 ◄────── bias ─────► vb2      bias ◄── iref (100 µA)
              │
 rfin_lb ─L2b─Cc1b─┬─ g1b ─RgM1b─┤M1b ── d1      the low band's branch, on the same d1
   │               │   └─ CFb ───────┘
 L1b ∥ C1b        Rf1b ─ Sb ─ vb1                ctl: band ─ Rpd, inverter; Sa, Sb feed
   │               Tb                            switches, Pa, Pb feed pull-downs, Ta, Tb gate
 vssin_lb ─────────┘                             shunts to their inputs' grounds, trim at d1
```

```
make bench   # the main job: the layout, then every bench once at tt on the extracted core
make check   # the tests: pytest, the layout, signoff run on each configuration, the pending list
```

`make bench` took 1331 s on a fresh clone with an empty HOME and PDK_ROOT unset (commit b226250,
two simulations at a time, `JOBS=2`, on 8 cores, the layout included; the records' runs went on
beside it, so alone it takes less). The bench `model` is most of it: at tt it runs the
transistors' two-tone, compression sweep and noise beside the model's. It
needs ngspice 45, OpenVAF, Magic, `signoff` and the sky130A kit under PDK_ROOT (default
`/opt/pdk`); a missing one stops it with one line. signoff labels a row "on the schematic"
whenever any cell is a netlist: here the two ladders, never drawn; the six drawn blocks are their
extractions, as its last line, "Schematic of ladder, ladder_lb", says.

Typical figures, tt (1.8 V, 27 C), extracted core, from that `make bench` run:

| Figure, main band (band = 0, rfin) | tt |
|---|---|
| S21 at 0.8 / 1.6 / 2.5 GHz | 20.9 / 17.0 / 13.3 dB |
| S11, worst from 0.8 to 2.5 GHz | -11.9 dB |
| NF at 0.8 / 1.6 / 2.5 GHz | 3.40 / 2.36 / 3.05 dB |
| IIP3, tones at 1.6 and 1.8 GHz (two-tone on the transistors) | -10.8 dBm |
| Gain from rfin_lb, below S21 | at least 43.2 dB |
| mu, least from 10 MHz to 20 GHz | 1.008 at 10 MHz; 1.093 above 100 MHz |
| Supply power, reference included | 20.5 mW |

| Figure, low band (band = 1, rfin_lb) | tt |
|---|---|
| S21 at 0.4 / 0.6 / 0.8 GHz | 23.8 / 21.8 / 19.3 dB |
| S11, worst from 0.4 to 0.8 GHz | -9.5 dB |
| NF, worst from 0.4 to 0.8 GHz | 3.83 dB (at 0.4 GHz) |
| IIP3, tones at 0.6 and 0.65 GHz (two-tone on the transistors) | -13.3 dBm |
| Gain from rfin, below S21 | at least 47.9 dB |
| S21 off its settled value 10 µs after a band edge, to band 0 / to band 1 | 0.071 / 0.026 dB |

## Results

<!-- results: make results -->

Made by `make results` (tools/simtable.py), commit b226250.
Schematic: `signoff sim signoff/blolad.toml BENCH --schematic`, each bench at every corner, every block its schematic.
Extracted: `signoff run signoff/blolad.toml` (2706 s), couple, stage1, stage2, bias, branch_lb and ctl their extracted layouts (C), the ladders and coils schematic; its last line: "SIGNOFF PASS blolad: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals".
The schematic has no block-level layout loads (the drawn blocks' schematics carry no wire-load estimates, and CF, CFb and CL1 are sized for the extracted loads), so it reads high in S21 at the top edge. Rows at band = 1 are the low band's.
Worst figure of each row over the corners (and mismatch samples, where the row takes them), with where it fell.

| Row | Limit | Schematic, worst | Extracted, worst | State |
|---|---|---|---|---|
| s21 | >= 10 dB | 13.12 dB (ss_hot) | 10.5 dB (ss_hot) | met |
| s11 | <= -6 dB | -8.224 dB (ss_hot_rlow) | -10.26 dB (ss_hot_rlow) | met |
| nf | <= 5 dB | 4.492 dB (ss_hot) | 4.491 dB (ss_hot) | met |
| iip3 | >= -15 dBm | -12.64 dBm (ff_cold) | -11.94 dBm (ss_cold) | met |
| iip3_schematic | >= -15 dBm | -11.6 dBm (tt) | -10.76 dBm (tt) | met |
| mu | >= 1.001 | 1.006 (ss_hot_rlow) | 1.006 (ss_hot_rlow) | met |
| power | <= 42 mW | 20.55 mW (tt) | 20.55 mW (tt) | met |
| model_s21 | <= 1 dB | 0.0306 dB (ss_hot_rlow) | 0.0325 dB (ss_hot_rlow) | met |
| stability | <= -40 dB | -86.15 dB (ss_hot_rlow) | -84.59 dB (ss_hot) | met |
| function_tt | >= 10 dB | 16.05 dB (tt) | 13.28 dB (tt) | met |
| function | >= 10 dB | 13.12 dB (ss_hot) | 10.5 dB (ss_hot) | met |
| s21_mismatch | >= 10 dB | 15.62 dB (tt sample 2) | 13.06 dB (tt sample 1) | met |
| nf_stretch | <= 3.5 dB | 3.577 dB (tt) | 3.399 dB (tt) | met, stretch |
| iip3_stretch | >= -10 dBm | -11.6 dBm (tt) | -10.76 dBm (tt) | missed, stretch |
| model_s21_lb | <= 1 dB | 0.0567 dB (ss_hot_rlow) | 0.0643 dB (ss_hot_rlow) | met |
| model_nf | <= 0.5 dB | 0.03547 dB (ss_hot_rlow_chigh) | 0.0231 dB (ss_hot) | met |
| mu_ground | >= 1.001 | 1.006 (ss_hot_rlow lgnd=0.1n rgnd=0.05) | 1.006 (ss_hot_rlow lgnd=0.1n rgnd=0.05) | met |
| stability_ground | <= -40 dB | -86.21 dB (ss_hot_rlow lgnd=0.1n rgnd=0.05) | -85.4 dB (ss_hot lgnd=0.1n rgnd=0.05) | met |
| power_corners | <= 42 mW | 24.66 mW (ff_cold) | 24.62 mW (ff_cold) | met |
| nf_linear | <= 0.3 dB | 0.03433 dB (ss_hot_rlow) | 0.02087 dB (ss_hot_rlow) | met |
| nf_bound | <= 2 dB | 0.7133 dB (ss_hot_rlow) | 0.5651 dB (ss_hot_rlow_chigh) | met |
| nf_lower_bound | <= 0 dB | -0.1604 dB (ff_cold) | -0.1801 dB (ff_cold) | met |
| mu_margin | >= 1.02 | 1.357 (ss_hot lgnd=0.1n rgnd=0.05) | 1.146 (ff_cold lgnd=0.1n rgnd=0.05) | met |
| model_p1db | <= 1 dB | 0.03113 dB (tt) | 0.0466 dB (ss_cold) | met |
| model_gain_monotonic | <= 0.01 dB | 0 dB (tt) | 0 dB (tt) | met |
| s21_lb | >= 10 dB | 18.61 dB (ss_hot_rlow_chigh band=1) | 16.64 dB (ss_hot_rlow_chigh band=1) | met |
| s11_lb | <= -6 dB | -5.574 dB (ss_hot_rlow band=1) | -7.101 dB (ss_hot_rlow band=1) | met |
| nf_lb | <= 5 dB | 4.681 dB (ss_hot band=1) | 4.576 dB (ss_hot band=1) | met |
| mu_lb | >= 1.001 | 1.006 (ss_hot_rlow band=1 lgnd=0.1n rgnd=0.05) | 1.006 (ss_hot_rlow band=1 lgnd=0.1n rgnd=0.05) | met |
| stability_lb | <= -40 dB | -66.49 dB (ss_hot band=1 lgnd=0.1n rgnd=0.05) | -62.4 dB (ss_hot band=1 lgnd=0.1n rgnd=0.05) | met |
| isolation | >= 20 dB | 39.65 dB (ss_hot) | 38.85 dB (ss_hot) | met |
| isolation_lb | >= 20 dB | 42.96 dB (ss_hot band=1) | 43.77 dB (ss_hot band=1) | met |
| open_short_s21 | >= 10 dB | 13.11 dB (ss_hot) | 10.49 dB (ss_hot) | met |
| open_short_s11 | <= -6 dB | -8.219 dB (ss_hot_rlow) | -10.25 dB (ss_hot_rlow) | met |
| open_short_mu | >= 1.001 | 1.006 (ss_hot_rlow) | 1.006 (ss_hot_rlow) | met |
| open_short_s21_lb | >= 10 dB | 18.6 dB (ss_hot_rlow_chigh band=1) | 16.64 dB (ss_hot_rlow_chigh band=1) | met |
| open_short_s11_lb | <= -6 dB | -5.573 dB (ss_hot_rlow band=1) | -7.1 dB (ss_hot_rlow band=1) | met |
| open_short_mu_lb | >= 1.001 | 1.006 (ss_hot_rlow band=1) | 1.006 (ss_hot_rlow band=1) | met |
| band_switch | <= 0.1 dB | 0.0513 dB (tt band=0) | 0.0708 dB (tt band=0) | met |
| iip3_lb | >= -15 dBm | -14.66 dBm (tt) | -13.34 dBm (tt) | met |
| power_lb | <= 42 mW | 20.6 mW (tt band=1) | 20.6 mW (tt band=1) | met |

S21 (dB) at 0.8, 1.6 and 2.5 GHz on the extracted core (same run, bench sparams) at tt, the least corner (ss_hot) and the greatest (ff_cold):

| corner | S21 0.8 GHz (dB) | S21 1.6 GHz (dB) | S21 2.5 GHz (dB) |
|---|---|---|---|
| tt | 20.9 | 17.03 | 13.28 |
| ss_hot | 17.96 | 14.09 | 10.5 |
| ff_cold | 24.03 | 19.58 | 15.83 |
<!-- end of results -->

Between the marks above, the table is generated by `make results` (also `doc/results.md`). On a
real ground, with 0.1 nH and 50 mΩ in each ground bond, the rows `mu_ground` and `mu_margin` hold
at every corner; the largest bond inductance that keeps mu above 1 lies between 0.4 and 0.5 nH at
tt and between 0.25 and 0.3 nH at ff_cold, the corners swept (`make ground-sweep`,
`doc/ground_sweep.md`, commit b226250, extracted core with the drawn wires in the top, the low
band's branch present and off).

Every record that the documents quote (results, compression, mismatch of 100 samples, the IIP3
corners, the crossings, the ground sweep, the Touchstone views and the plots) comes from one
commit of a clean tree, b226250: `make records RECORDS=TARGET` run once a target, each in a
fresh clone of that commit (the mismatch and IIP3-corner documents and the NF-bound plot's caption
were written again later from those runs' own data by `make mismatch-doc`, `make iip3-doc` and the
plot step, after their labels were corrected to name the six drawn cells) (`make records` alone runs them all in turn; it refuses a dirty tree
and pins the commit for all its runs). The datasheet, `doc/datasheet.md`, gives the Miller form of the input
impedance with ro1, the NF estimate of eq. 10 and the lower bound, tables at every corner, the
model, its parameters and its use as a view, linearity, mismatch and the Touchstone views. Design
review findings and what covers each: `doc/design_review.rst`; design failures met while
building: `doc/failures.md`.

The row mu is "mu > 1" in the specification; signoff judges it against 1.001, so that a figure
that equals 1 within the simulation's accuracy does not pass. Its least falls at 10 MHz, the
sweep's lowest point, at every corner, where both ports are nearly lossless (Cout's size is set
there: `blocks/couple.sp`). Above 100 MHz the least is 1.083 (ss_hot) with ideal grounds and 1.146
(ff_cold) with 0.1 nH and 50 mohm in each ground bond, the row mu_margin (same run as the table).
With `layout` and `parasitics = "c"` on the six drawn cells, every bench of `signoff run
signoff/blolad.toml` runs their extractions.

IIP3 at every corner comes from the Verilog-A model (`model/blolad.va`), fitted at each corner
from block simulations of the extracted cells by the bench `model`, which holds the model against
the transistors in the same run folder: S21 at 1.6 GHz (row model_s21), NF from 0.8 to 2.5 GHz
(row model_nf), input P1dB at 1.6 GHz (row model_p1db) and a gain that falls with drive up to
P1dB + 5 dB (row model_gain_monotonic); fitted again with the low band selected, S21 at 0.6 GHz
(row model_s21_lb). The bench `nfbound` holds three noise figures of the same
input network against `.noise`: a linear model with every noise source (row nf_linear), the
paper's eq. 10 as an estimate (row nf_bound) and the lower bound, M1's channel noise referred
exactly with everything after it noiseless (row nf_lower_bound). Touchstone views of the
extracted amplifier are in `views/` (`make views`); `make model-view` writes the model as a deck
a corner (`build/model/`, datasheet, Model).

What is not met or not built yet stands in `signoff/pending`, which CI prints.

## Using Blolad in a deck

`make netlist` writes `build/blolad_extracted.spice`: the six drawn blocks as Magic extracted
them (capacitance), the ladder and coil models and the top, in one file with no include; its
header names the commit. The kit's models are yours to load, first:

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/blolad_extracted.spice
Vdd vdd 0 1.8
Iref vdd iref 100u
Vband band 0 0
Xlna rfin rfin_lb rfout iref band vdd 0 0 0 blolad
```

Pins in order: `rfin rfin_lb rfout iref band vdd vss vssin vssin_lb`. iref takes 100 µA from
the supply. `band` at 0 V (or open) selects the main band at rfin, at vdd the low band at
rfin_lb; give it a CMOS level through the driver's own resistance, and end the deselected input in
its antenna or filter as usual. `make netlist-check` runs `tests/cases/netlist_s21.sp`, which
holds that file's S21 at 1.6 GHz (main band, rfin_lb in 50 ohm) to the bench sparams' at tt.

Simulate this file, not `blocks/*.sp`: the committed schematic blocks carry no layout loads and
read high at the top edge.

## Ports

| Port | What |
|---|---|
| rfin | main-band RF input, 0.8 to 2.5 GHz, 50 Ω, DC-blocked by Cc1 |
| rfin_lb | low-band RF input, 0.4 to 0.8 GHz, 50 Ω, DC-blocked by Cc1b |
| rfout | RF output, 50 Ω, DC-blocked by Cout, either band |
| iref | bias reference, 100 µA sunk into the replica |
| band | band select, 1.8 V CMOS: 0 or open main band, 1 low band; 31 µA into its pull-down when high |
| vdd | 1.8 V supply (1.62 to 1.98 V) |
| vss | core ground; its pad lands on M2's source bus, the ground star |
| vssin | the main ladder's shunt return and Ta's, its own pin beside rfin (design review L4, E1) |
| vssin_lb | the low ladder's shunt return and Tb's, its own pin beside rfin_lb |

The input grounds are pins of their own so that stage 2's output current never returns through
an input's ground, and the deselected input's current never runs in stage 1's source strap.

## Blocks

| Block | File | Holds | Drawn |
|---|---|---|---|
| input ladder | `blocks/ladder.sp` | L1 11.3 nH ∥ C1 0.81 pF shunt at rfin, L2 4.2 nH series | no: off core with its coils |
| low-band ladder | `blocks/ladder_lb.sp` | L1b 62 nH ∥ C1b 16.5×16.5 µm ≈ 0.55 pF shunt at rfin_lb, L2b 20 nH series, centred on noise (design review E2) | no: off core with its coils |
| coupling and gate feed | `blocks/couple.sp` | Cc1 16 × 30×30 µm MIM ≈ 30 pF, Cc2 2 × 29×29 µm ≈ 3.4 pF, Cout 12 × 29×29 µm ≈ 20.4 pF; Rf1, Rf2 29 kΩ (res_high_po) | yes |
| first stage | `blocks/stage1.sp` | M1 207 × (2 µm / 0.15 µm) and a dummy finger at each row end, 5.2 mA; RL1 4 legs ≈ 180 Ω; CF 9.5×9.5 µm ≈ 0.19 pF on its own port g1; CL1 3×3 µm ≈ 0.02 pF, the off low-band branch (about 0.5 pF) the rest of d1's load | yes |
| second stage | `blocks/stage2.sp` | M2 169 × (2 µm / 0.15 µm) and a dummy finger at each row end, 6.1 mA; RL2 6 legs ≈ 51 Ω; Rd 2 legs ≈ 255 Ω across Lpk; local decoupling | yes |
| bias | `blocks/bias.sp` | 4-finger diode replica of the M1/M2 unit with dummies, two RC gate filters (13.5 kΩ, 2.5 pF) | yes |
| low-band branch | `blocks/branch_lb.sp` | Cc1b 13 × 30×30 µm ≈ 23.6 pF, Rf1b 29 kΩ; M1b as M1 (207 fingers and its end dummies) on the shared d1; CFb 11×11 µm ≈ 0.25 pF | yes |
| band switch | `blocks/ctl.sp` | band's pull-down (2 × 29 kΩ), inverter; feed switches Sa, Sb (10 × 4 µm) and pull-downs Pa, Pb at the bias end of Rf1, Rf1b; gate shunts Ta, Tb (10 × 4 µm) to vssin, vssin_lb; d1 trim (10×10 µm MIM, on in the low band) | yes |
| coil model | `blocks/coil.sp` | L with series R = 2π·1.6 GHz·L/10 | no |
| top | `blocks/blolad.sp` | the eight blocks and Lpk; every drawn wire and strap between them as series L and R with its C; the drawn gate resistances RgM1 1.02 Ω (from CF's landing g1 to M1's gates g1m), RgM1b 1.02 Ω and RgM2 1.21 Ω | — |
| core | `blocks/core.sp` | the six drawn blocks joined, the LVS schematic of the drawn cell `core` | yes |

Each device carries the reason for its size beside it. CF and CL1 are smaller than the first
schematic's (0.29 and 1.25 pF) by what the drawn blocks add at g1 and d1 (design review L1). The
top takes from the drawn core what no block's extraction holds: each wire's and strap's
resistance, partial self-inductance and capacitance, and each gate's resistance (fingers, poly
necks, bands, vias and bus), all as `make layout` prints them. CF lands on M1's gate bus ahead of
RgM1, so the top keeps CF's port g1 apart from M1's gates g1m; the drawn core joins them at the bus.

## Layout

`layout/core.tcl` draws couple, stage1, stage2, bias, branch_lb and ctl as cells of their own, and
the cell `core` that places the six and draws the straight straps between them, with the kit's generators
through Magic (`make layout`, GDS into `build/gds/`, never committed). M1 and M2 have shared
drains, gates contacted at both ends, a dummy finger at each row end, guard rings and substrate
ties; the bias replica sits beside the stages in the same orientation as their unit, with
dummies; MIM bottom plates face the node that tolerates them; resistor legs, buses and via arrays
are sized for their current at ff_cold. The RF nodes (lad, g1, d1, g2, d2, rfout) carry fill
blockage. Every pin sits at the core's edge on a strap that carries its current: lad, iref and vdd
on the left, rfout at the bottom, pk (to the off-core Lpk) on the right, and vss at the top,
straight down onto M2's source bus, the ground star, which stage1, bias and couple each reach on a
strap of their own. The low band sits above: branch_lb (M1b as M1 with its end dummies, CFb, Rf1b
and Cc1b in one tie ring) is placed mirrored, M1b's drain bus over CL1, fed on m4 from CF's d1
strap between RL1's vdd stacks, and its vss dropping onto stage 1's strap near the star; ctl (band
switch) sits in the gap right of stage 1, Ta's strap level with CF's landing, vb1 in and vf1 out
under the channel's vb2 on m1, and g1b and vf1b up to a channel under branch_lb. ctl also holds
the low band's d1 trim right of its lines (Ctrim, top plate on d1, bottom plate on Strim's drain),
fed on m5 across the cell from CF's bottom-plate strip, a 4 µm strap. lad_lb is on the
left and band at the top. The shunts' returns have pins of their own on the left edge, each on
its own strap from ctl: vssin below lad (down the lane between Cc1 and Rf1 and along the couple's
foot), vssin_lb below lad_lb (along the channel under branch_lb). The vss pin stays at the top of
the first row, in the open notch right of branch_lb: any route to the outline would at least
triple the star's 33 um strap. The core is 276.3 × 373.1 µm, 0.103 mm² (its left edge at
branch_lb's tie ring).

`make layout` prints each wire's length, width, layer, resistance, inductance (a straight strip,
L ≈ 0.2·l·(ln(2l/(w + t)) + 0.5) nH with l in mm) and capacitance, and each bus's and via array's
current density at ff_cold against the kit's limit; the most loaded is stage 2's vss bus at 74 %
(2.06 mA/µm of met2 against 2.8). Each drawn block has its own analog configuration,
`signoff/{couple,stage1,stage2,bias,branch_lb,ctl}.toml` (DRC, LVS, extraction and a row with a
bench that loads the block with its neighbours), and `signoff/core.toml` holds DRC and LVS of the whole core
and S21 at 2.5 GHz on its whole extraction with the ladder, coils and Lpk around it. Magic
extracts no inductance, and a listed parent would hide its children's layouts, so
`signoff/blolad.toml` simulates the six leaves' extractions (C) joined by the top.

![The assembled core](doc/plots/layout.png)

(`make layout-plot`, tools/layout_png.py, from the built GDS.)

## Commands

The project needs ngspice 45, OpenVAF, Magic with the sky130A kit under PDK_ROOT (the Makefile
exports it, default `/opt/pdk`), Netgen, KLayout's python module (for the layout plot), python3
with numpy and pytest (matplotlib for the plots), and `signoff`, the project's sign-off tool (on
this kind of machine). **Only SIGNOFF PASS, the last line of `signoff run`, is signed off**;
SIGNOFF OPEN means that every failing item is on the pending list.

- Main job, every bench once at the typical corner, printing its figures: `make bench` (it builds
  the layout first; `JOBS` sets signoff's cores, 2 by default)
- The extracted top as one file for your decks: `make netlist`; `make netlist-check` runs it
  against the sparams bench (about 30 s).
- Tests (the README's test command, which CI runs): `make check` — the measurement code's tests
  (`make tests`, pytest), the layout (`make layout`), then `signoff run` whole on each
  configuration in `signoff/`, then the pending list; it fails on SIGNOFF FAIL or ERROR.
  `.ci/run` on a clean clone with an empty HOME took 2796 s (47 minutes) and 134 CPU-minutes
  at commit 95c8d73 on 8 cores, every configuration ending SIGNOFF PASS, with the records' clones
  running beside it for its last 30 minutes. That is over the 30-minute aim and the 120
  CPU-minute budget: the transistors' compression sweep in the bench model (about 4.7
  CPU-minutes a corner on the larger extracted core, run again at every corner by the cf_plate
  fault, whose corners signoff runs two at a time: 29 minutes of the run) and the function bench
  (about 5 CPU-minutes a corner) are most of it.
- The drawn core: `make layout` (GDS, and the gate resistances it prints), `make layout-plot`.
- Records outside CI, all from one clean commit: `make records` (it refuses a dirty tree), or one
  at a time: `make results` (README results, datasheet tables), `make ground-sweep`,
  `make crossings`, `make plots`, `make nf-bound-plot`, `make iip3-corners`, `make compression`,
  `make mismatch`, `make views`, `make layout-plot`.
- The model as a deck a corner: `make model-view` (`build/model/`, not a record).

The benches (`benches/`, plain ngspice decks) run through `signoff`, which supplies `{vdd}`,
`$ROOT`, the kit's models at each corner and the cells, schematic or extracted. One bench at one
corner while working: `signoff sim signoff/blolad.toml BENCH --corner tt` (benches: sparams, noise,
twotone, power, function, kick, nfbound, model, band_switch, twotone_lb); `--at band=1` runs a
bench in the low band.

## Layout of the repository

`blocks/` one subcircuit a file · `benches/` plain ngspice decks · `layout/` the core's layout
script · `model/` the Verilog-A model, its fit and its bench · `views/` Touchstone files ·
`tools/` measurement code (S-parameters and mu, noise figure, spectra and IIP3, tone gain,
ringing, compression, the Miller input and NF bound, Touchstone, tables, plots) · `tests/` (`cases/` inputs the project
writes, `faults/` planted bugs) · `signoff/` configurations, the locked limits copy and the pending
list · `doc/` review table, results, records, design-failure notes, plots · `Makefile` · `.ci/run`.
