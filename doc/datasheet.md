# Blolad datasheet

Blolad is a wideband low-noise amplifier IP on SKY130 for the front end of a multi-band receiver.
It gives at least 10 dB of gain from 0.8 to 2.5 GHz through a single input match, and at least
10 dB from 0.4 to 0.8 GHz on a second input with its own match, selected by the pin band, with
50-ohm ports, from a 1.8 V supply (1.62 to 1.98 V, -40 to 85 C) at about 21 mW in either band. It
is built for dynamic range.

Every figure below says whether it comes from the model, the schematic or the extracted layout,
and names the run that made it. The generated tables are written by `make results`
(tools/datasheet.py) from the run folders of one `signoff run signoff/blolad.toml`, the same run as
the README's results table. The compression, mismatch and IIP3 tables come from their own records
(`make compression`, `make mismatch` and `make iip3-corners`), each naming its commit. "Extracted" means that couple, stage1, stage2, bias, branch_lb
and ctl are their extracted layouts (C only) and the ladders and coils are netlists, as they stay
off the core.

## How it works

The input match is a two-section LC ladder. A shunt coil L1 with a shunt MIM capacitor C1 sits at
rfin, and a series coil L2 and the coupling capacitor Cc1 lead to the gate of M1. The ladder's last
series resistor and capacitor are not parts. They are the input impedance of the first stage,
whose drain is fed back to its gate through Cgd1 and a MIM capacitor CF. Seen from the gate, that
capacitive shunt-shunt feedback looks like a resistor of about 50 ohm in series with a capacitor
C2 of a few picofarads, and the ladder is tuned around it. So the match costs no lossy resistor
and the noise of the first stage is referred to the source through a reactive network.

We put the ladder's return-loss point, not its -3 dB point, on the band edges, so that S11 stays
below -6 dB at 0.8 and 2.5 GHz at every corner. The same feedback pins the pole of stage 1 inside
the band. Above it the drain voltage follows the input current through CBC (vd1 ≈ iin/(jωCBC)),
so the gain tilts down by about 7.6 dB from 0.8 to 2.5 GHz (tt, extracted, results run at b226250) and the top edge sets the
gain. Stage 2 is
a common source whose load is RL2 (51 ohm) in series with the peaking coil Lpk (6.8 nH), which
lifts the gain towards the top edge. A resistor Rd of about 255 ohm across Lpk damps the drain
resonance of stage 2, near 6.6 GHz at ff_cold, where the drawn wires' inductance and 0.1 nH in
each ground bond took the stability factor to 0.96 with half as much damping (`doc/failures.md`,
22).

Both gates are biased from one diode-connected replica of the transistors' unit finger, four
fingers fed from the 100 uA reference, through RC filters and 29 kohm gate-feed resistors. M1 has
207 fingers and M2 169, so the stages draw about 5.4 and 6.1 mA (tt, extracted, bias table below). The input ladder's shunt returns to its
own pin vssin, and the core's ground pad lands on the source bus of M2, so the output current never
flows through the input's ground.

| Block | Holds |
|---|---|
| input ladder | L1 11.3 nH ∥ C1 0.81 pF shunt, L2 4.2 nH series (coils Q = 10 at 1.6 GHz, off core) |
| coupling and gate feed | Cc1 ≈ 30 pF, Cc2 ≈ 3.4 pF, Cout ≈ 20.4 pF (MIM), Rf1 and Rf2 29 kohm (res_high_po) |
| first stage | M1 207 × 2 µm / 0.15 µm, RL1 ≈ 180 ohm, CF ≈ 0.19 pF, CL1 ≈ 0.02 pF beside the off low-band branch (about 0.5 pF) |
| low-band input | ladder L1b 62 nH ∥ C1b 0.55 pF, L2b 20 nH (off core); Cc1b ≈ 23.6 pF, Rf1b 29 kohm, M1b as M1, CFb ≈ 0.25 pF |
| band switch | pull-down and inverter; feed switches and pull-downs; gate shunts to vssin, vssin_lb; d1 trim 0.2 pF, on in the low band |
| second stage | M2 169 × 2 µm / 0.15 µm, RL2 ≈ 51 ohm, Rd ≈ 255 ohm across Lpk, decoupling |
| bias | 4-finger diode replica with dummies, two RC gate filters (13.5 kohm, 2.5 pF) |

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | main-band RF input, 0.8 to 2.5 GHz, 50 ohm, DC-blocked by Cc1 |
| rfin_lb | input | low-band RF input, 0.4 to 0.8 GHz, 50 ohm, DC-blocked by Cc1b |
| rfout | output | RF output, 50 ohm, DC-blocked by Cout |
| iref | input | bias reference, 100 µA sunk into the replica |
| vdd | supply | 1.8 V (1.62 to 1.98 V) |
| vss | ground | core ground; the pad lands on M2's source bus |
| vssin | ground | return of the main ladder's shunt and of Ta, bonded beside rfin |
| vssin_lb | ground | return of the low ladder's shunt and of Tb, bonded beside rfin_lb |
| band | input | band select, 1.8 V CMOS: 0 or open main band, 1 low band; 58 kohm pull-down |

## The input impedance of stage 1

Take the small-signal circuit of stage 1 with a test current iin into the gate g. Cpi1 (Cgs1) runs
from g to ground, CBC = Cgd1 + CF (plus the drawn gate-drain coupling) from g to the drain d, the
current source gm1·vg from d to ground, and ZL1 from d to ground. ZL1 holds everything at d1,
M1's own output resistance ro1 included:

    ZL1 = RL1 ∥ ro1 ∥ 1/(jωCL1) ∥ Zin2,

where CL1 is the MIM at d1 with M1's drain and the drawn load there, and Zin2 is stage 2's input
seen through Cc2 (eq. 8 of "Design Trade-offs and Limitations of a LC-Ladder and Capacitive Feedback
LNA", section 4).

Kirchhoff's current law at d gives

    (vg − vd)·jωCBC = gm1·vg + vd/ZL1,

so

    vd = vg·(jωCBC − gm1)·ZL1 / (1 + jωCBC·ZL1).

The current through CBC is then

    iBC = (vg − vd)·jωCBC = vg·jωCBC·(1 + gm1·ZL1) / (1 + jωCBC·ZL1),

and the impedance of the feedback branch, the Miller impedance, is

    ZT,IN = vg / iBC = (ZL1 + 1/(jωCBC)) / (1 + gm1·ZL1).        (eq. 9)

The gate's own capacitance is in parallel with that branch, so the stage's input is

    Zin = ZT,IN ∥ 1/(jωCpi1).

We read the ladder's series R and C2 from Zin = R + 1/(jωC2). At low frequency, with
A = gm1·(RL1 ∥ ro1) and C2 = Cpi1 + CBC·(1 + A),

    R = (RL1 ∥ ro1)/(1 + A) · (1 + (CL1/CBC)·A/(1 + A)) · (CBC·(1 + A)/C2)².

The bench `nfbound` reads gd = 1/RL1 + 1/ro1 as the real part of stage 1's drain admittance at
1.6 GHz, at the whole amplifier's operating point. At tt (bench nfbound in the results run, `signoff run signoff/blolad.toml` at commit b226250, extracted core; the table below) gd is 8.87 mS: RL1 gives 5.61 mS
and ro1 3.26 mS, so RL1 ∥ ro1 = 113 ohm and 1 + A = 7.9, where RL1 alone (178 ohm) would give 12.
M1's channel is 0.15 µm long: its intrinsic gain gm1·ro1 is only about 19, so its output
conductance is not small against the load.

The familiar form, eq. 1 of the same paper (section 3.1), is R = RL1·(1 + CL1/CBC)/(1 + A) with
Cpi1 added to C2, RL1 read as RL1 ∥ ro1. It fails here for two reasons. It takes Cpi1 in series
with the Miller branch instead of in parallel, and it drops the factor A/(1 + A). Both weigh more
as A falls, so eq. 1 reads R 44 % high already at 0.1 GHz at tt. It also assumes
ω·(RL1 ∥ ro1)·CL1 ≪ 1 + A, which the load at d1 (Zin2, the drawn load and, since the low band,
the off branch) breaks at the top of the band. With ZL1 in place (lumped stage 1, Zin2 as
measured from stage 2's side of d1), eq. 9 gives R falling from 51 to 31 ohm and C2 from 2.53 to
1.33 pF between 0.8 and 2.5 GHz at tt, a factor of 1.9 in C2. So the ladder is tuned on the whole
network and not on a fixed C2. The stage's input taken straight from its measured Y parameters,
with the same load, reads 3.5 to 5 ohm and about 0.08 pF higher (R 54 to 37 ohm, C2 2.61 to
1.40 pF). The lumped gm1 has no phase: the measured Y21 lags by about 8.9 ps of gm1, which the Miller
current turns into input resistance, and RgM1 adds its 1 ohm. The table below gives these values
at every corner. tools/miller.py evaluates eq. 9 and eq. 1 with ro1. tests/test_miller.py holds
eq. 9 against ngspice AC runs of a linear stage 1, with and without ro1 (tests/cases/
miller_stage1.sp, tests/cases/miller_ro1.sp).

Eq. 12 puts the lower band corner where C2's reactance equals RS: ωl = 1/(RS·C2), with the
low-frequency C2 = Cpi1 + CBC·(1 + A) = 0.44 + 0.33 × 7.9 = 3.06 pF at tt, so fl = 1.04 GHz. The
corner lies above the 0.8 GHz band edge because ro1 cuts 1 + A from 12 to 7.9 (with RL1 alone
eq. 12 gives 0.72 GHz), and because a corner at 0.8 GHz would need CBC = 0.45 pF, which raises
the noise at 2.5 GHz through eq. 10's capacitive term. The band still reaches 0.8 GHz because the
ladder sets the low edge, not C2 alone: its shunt L1 ∥ C1 section carries the match there, and
the S11 = −6 dB point, not the −3 dB point, sits on the edge.

The small-signal values of stage 1 that the bench reads at each corner (extracted stage 1 at the
whole amplifier's operating point; R and C2 from eq. 9 with ZL1 in place, as above) are

<!-- generated: stage1 -->
Generated by `make results` (tools/datasheet.py) from `signoff run signoff/blolad.toml`, commit b226250, extracted core.

| corner | gm1 (mS) | Cpi1 (fF) | Cgd1 (fF) | CF (fF) | CBC (fF) | CL1 (fF) | RL1 (ohm) | gd (mS) | RL1 ∥ ro1 (ohm) | 1 + A | eq. 1 R high, 0.1 GHz (%) | R 0.8 GHz (ohm) | C2 0.8 GHz (pF) | R 1.6 GHz (ohm) | C2 1.6 GHz (pF) | R 2.5 GHz (ohm) | C2 2.5 GHz (pF) | fl, eq. 12 (GHz) | shunt at lad (fF) | shunt at g1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 61.48 | 437.4 | 102.1 | 228.1 | 330.2 | 256.2 | 178.2 | 8.869 | 112.7 | 7.931 | 44.15 | 50.57 | 2.527 | 42.19 | 1.787 | 31.3 | 1.325 | 1.042 | 229.7 | 36.97 |
| ss_cold | 60.67 | 448.2 | 98.52 | 253.6 | 352.1 | 289.7 | 197 | 8.3 | 120.5 | 8.31 | 40.63 | 52.49 | 2.682 | 42.72 | 1.824 | 30.89 | 1.34 | 0.9434 | 229.7 | 36.97 |
| ss_hot | 50.54 | 441.2 | 98.06 | 253.6 | 351.6 | 310.4 | 208.5 | 7.517 | 133 | 7.723 | 43.89 | 59.16 | 2.397 | 45.31 | 1.597 | 30.95 | 1.2 | 1.008 | 229.7 | 36.97 |
| ss_hot_rlow | 53.77 | 439.1 | 98.05 | 204.3 | 302.4 | 282.6 | 156.6 | 8.999 | 111.1 | 6.976 | 56.84 | 54.19 | 2.11 | 43.52 | 1.521 | 31.09 | 1.165 | 1.249 | 229.7 | 36.97 |
| ff_cold | 73.3 | 435.1 | 106.5 | 253.6 | 360.1 | 223.6 | 197.7 | 9.09 | 110 | 9.064 | 34.11 | 45.09 | 3.09 | 39.26 | 2.179 | 30.59 | 1.566 | 0.8606 | 229.7 | 36.97 |
| ss_hot_rlow_chigh | 53.77 | 439.1 | 97.98 | 253.6 | 351.6 | 294.8 | 156.6 | 9.007 | 111 | 6.97 | 48.8 | 52.82 | 2.347 | 42.23 | 1.651 | 30.05 | 1.251 | 1.102 | 229.7 | 36.97 |
<!-- end of stage1 -->

## Noise figure and its bound

Eq. 10 of "Design Trade-offs and Limitations of a LC-Ladder and Capacitive Feedback LNA" (section
5.1) gives the noise factor of the ladder-matched stage as

    F = 1 + (1/|ZS|² + |1 + Z2/ZS|²·|ωC|²)·Rn·RS,

where ZS is the source's Thevenin impedance at the port node (RS ∥ L1 ∥ C1 with the coil loss),
Z2 the series branch from there to the gate (L2, Cc1 and the gate resistance), C the capacitance
that the channel noise current sees at the gate and Rn the input-referred noise resistance. For a
bipolar first stage the paper uses Rn = rb + VT/(2IC) (eq. 11). For our MOSFET we take the channel
noise over gm1 alone,

    Rn = γ/gm1,   C = Cpi1 + CBC,

and the gate resistance RgM1 as a resistor in series with the source: it stays in Z2 and adds
(T/T0)·Rg·RS/|ZS|² to F, but it is not multiplied by the |ωC|² term as eq. 11 would have it. γ is
the drain noise of M1 read at its operating point (it is larger than 2/3 for this short channel,
and larger at 0.8 GHz, where some flicker noise is left). The match sets CBC through eq. 12,
C2 = Cpi1 + CBC·(1 + A) = 1/(ωl·RS), so a lower band corner ωl asks for a larger CBC and the
capacitive term at the top edge grows with it. Setting F = Fmax at ωu in eq. 10 and solving for the
largest C gives eq. 13, the least lower band corner for a given noise figure at the top edge.

Eq. 10 is the paper's estimate, not a bound. It leaves out the noise of RL1 and of stage 2, which
raise the figure, and the cross term between the two parts of the input current, which is
negative here since L2 makes Zth inductive, and the roll-off |gm1/(gm1 − jωCBC)|². The omissions
pull in opposite directions, so the estimate lands on either side of `.noise`.

The lower bound is exact. It keeps the input network, with its noise from Nyquist's theorem on its
Thevenin impedance Zth at the gate bus, and M1's drain noise. That noise is referred to the source
through stage 1's measured Y parameters at the bus, cross term and roll-off included. RgM1, RL1
and stage 2 stay in the circuit but make no noise. The sources left out are independent of M1's,
so their power can only add. The bound takes M1's noise as a drain current alone, while the kit's
holistic channel-noise model (tnoimod = 1) also couples part of it to the gate through Cgs; so the
bound is held against `.noise` at every point (row nf_lower_bound), not assumed. The bench `nfbound` evaluates the estimate and the lower bound on the circuit's own
input network, the extracted shunt capacitance at lad and g1 included. It sets them beside ngspice
`.noise` of the whole amplifier and beside a linear model of the same network that carries every
noise source (the input network by Nyquist's theorem on Zth, M1's measured drain noise, RL1,
RgM1 and stage 2 as a fitted two-port).

At tt (bench nfbound in the results run, `signoff run signoff/blolad.toml` at commit b226250, extracted core, the low band's branch present and off) the lower bound is 3.13, 1.83 and 1.99 dB at 0.8,
1.6 and 2.5 GHz, against 3.40, 2.36 and 3.05 dB from `.noise`. It lies at least 0.27 dB below
`.noise` over the band there, and at least 0.18 dB below at every corner (ff_cold is closest; row
nf_lower_bound, at most 0 dB). The rest is the noise of RL1 and stage 2, which grows towards the
top edge as the gain of stage 1 falls. The estimate reads 3.64 and 2.81 dB at the band edges,
within 0.57 dB of `.noise` at both edges at every corner (row nf_bound, at most 2 dB). The linear
model is within 0.021 dB of `.noise` at every band point of every corner (row nf_linear, at most
0.3 dB). All three rows were met in that run at every corner; the table below is from it.

<!-- generated: nfbound -->
Generated by `make results` (tools/datasheet.py) from `signoff run signoff/blolad.toml`, commit b226250, extracted core.

| corner | NF 0.8 GHz (dB) | linear model | estimate, eq. 10 | lower bound | NF 1.6 GHz (dB) | lower bound | NF 2.5 GHz (dB) | linear model | estimate, eq. 10 | lower bound | lower bound − NF, most (dB) | least fl, eq. 13 (GHz) | gamma 0.8 GHz | gamma 2.5 GHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.399 | 3.408 | 3.639 | 3.133 | 2.356 | 1.833 | 3.049 | 3.034 | 2.812 | 1.988 | -0.266 | 0.3391 | 1.67 | 1.428 |
| ss_cold | 2.87 | 2.878 | 3.101 | 2.627 | 2.047 | 1.548 | 2.669 | 2.654 | 2.439 | 1.661 | -0.2422 | 0.2633 | 1.732 | 1.434 |
| ss_hot | 4.301 | 4.305 | 4.55 | 3.926 | 3.43 | 2.539 | 4.491 | 4.474 | 3.939 | 2.742 | -0.3754 | 0.5515 | 1.76 | 1.618 |
| ss_hot_rlow | 4.275 | 4.282 | 4.467 | 3.899 | 3.088 | 2.325 | 4.095 | 4.074 | 3.548 | 2.565 | -0.3756 | 0.5655 | 1.738 | 1.575 |
| ff_cold | 2.558 | 2.571 | 2.804 | 2.378 | 1.671 | 1.34 | 2.073 | 2.065 | 2.04 | 1.41 | -0.1801 | 0.1967 | 1.714 | 1.299 |
| ss_hot_rlow_chigh | 4.188 | 4.195 | 4.398 | 3.795 | 3.299 | 2.43 | 4.315 | 4.298 | 3.75 | 2.623 | -0.3926 | 0.5532 | 1.738 | 1.576 |
<!-- end of nfbound -->

![NF and its bounds, and eq. 10 against the lower band corner](plots/nf_bound.png)

The upper panel shows `.noise`, the linear model, the eq. 10 estimate and the lower bound across
the band at tt. The lower panel shows the estimate at 2.5 GHz against the lower band corner, with
CBC following eq. 12. A 5 dB noise figure at 2.5 GHz would allow a lower corner down to about
0.34 GHz by eq. 13 (`make nf-bound-plot`, extracted core, tt, commit b226250).

## Performance at every corner

The tables cover the five locked corners and the crossing ss_hot_rlow_chigh (ss, 1.62 V, 85 C,
resistors low, MIM high). That crossing was added as the suspected least top-edge gain, but on the
extracted core ss_hot reads 0.4 dB less. S11, S22 and NF are the most over
0.8 to 2.5 GHz, mu the least from 10 MHz to 20 GHz, and ringing is what is left at rfout 15 to 20 ns
after kicks at the input and both gates.

<!-- generated: sparams -->
Generated by `make results` (tools/datasheet.py) from `signoff run signoff/blolad.toml`, commit b226250, extracted core.

| corner | S21 0.8 GHz (dB) | S21 1.6 GHz (dB) | S21 2.5 GHz (dB) | S11 most (dB) | S22 most (dB) | NF most (dB) | mu least | ringing (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 20.9 | 17.03 | 13.28 | -11.88 | -10.91 | 3.399 | 1.008 | -89.36 |
| ss_cold | 20.7 | 16.6 | 12.92 | -13.05 | -10.23 | 2.87 | 1.011 | -91.91 |
| ss_hot | 17.96 | 14.09 | 10.5 | -12.21 | -8.928 | 4.491 | 1.012 | -84.59 |
| ss_hot_rlow | 18.2 | 14.99 | 11.23 | -10.26 | -9.984 | 4.275 | 1.006 | -85.84 |
| ff_cold | 24.03 | 19.58 | 15.83 | -12.25 | -12.6 | 2.558 | 1.01 | -92.33 |
| ss_hot_rlow_chigh | 17.92 | 14.36 | 10.77 | -12.27 | -9.66 | 4.315 | 1.01 | -89.95 |
<!-- end of sparams -->

Supply power (reference included), stage currents and bias voltages after the supply ramp has
settled:

<!-- generated: bias -->
Generated by `make results` (tools/datasheet.py) from `signoff run signoff/blolad.toml`, commit b226250, extracted core.

| corner | power (mW) | I1 (mA) | I2 (mA) | vb1 (V) | gm1 (mS) | gm1/I1 (1/V) | VDS1 − VDsat1 (V) | gm2 (mS) | gm2/I2 (1/V) | VDS2 − VDsat2 (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.55 | 5.198 | 6.116 | 0.7914 | 66.88 | 12.86 | 0.7699 | 72.68 | 11.88 | 1.354 |
| ss_cold | 16.04 | 4.443 | 5.357 | 0.8576 | 65.31 | 14.66 | 0.6573 | 71.57 | 13.33 | 1.204 |
| ss_hot | 16.13 | 4.585 | 5.274 | 0.8017 | 53.91 | 11.75 | 0.5395 | 56.69 | 10.74 | 1.157 |
| ss_hot_rlow | 17.15 | 5.04 | 5.448 | 0.8021 | 57.76 | 11.46 | 0.7057 | 58.05 | 10.65 | 1.224 |
| ff_cold | 24.62 | 5.378 | 6.954 | 0.7843 | 81.21 | 15.08 | 0.835 | 97.45 | 13.99 | 1.468 |
| ss_hot_rlow_chigh | 17.15 | 5.038 | 5.446 | 0.802 | 57.75 | 11.46 | 0.706 | 58.03 | 10.65 | 1.225 |
<!-- end of bias -->

## The low band

A second input, rfin_lb, covers 0.4 to 0.8 GHz, one octave below the main band, so that the
pair covers 0.4 to 2.5 GHz. It has its own ladder (L1b 62 nH ∥ C1b 0.55 pF shunt, L2b 20 nH
series, the same coil model, off core) and its own first-stage device M1b, M1's unit and finger
count on the same replica, with its own feedback capacitor CFb (11 × 11 µm) from the shared drain
d1. So the low band's match is closed by M1b's Miller impedance, as the main band's is by M1's,
and the two inputs share RL1, stage 2 and the output. The pin `band` (1.8 V CMOS, 0 or open main
band, 1 low band) selects one device. Each gate feed has an nfet pass switch and a pull-down at
its bias end, behind its 29 kohm Rf, so that no switch stands in a selected RF path, and each gate
has an nfet shunt to its own input's ground, on in the other band. The supply draw is that of one
input device in either band.

**The deselected branch is a capacitor, not a trap.** With its gate held only through Rf, the
off branch's series coil resonates with its feedback capacitor and gate inside the other band
(design review E1: isolation 19.6 dB and S11 -7.2 dB at 1.55 GHz in a first-cut run). The gate
shunt holds the off gate at its input's ground, so the off branch stands at d1 as its feedback
capacitor, its Cgd and its drain junction to ground. In the main band that capacitance,
about 0.5 pF with CFb, takes the place of most of CL1, which is now 3 × 3 µm. Each shunt returns
to its own input's ground pin: on stage 1's ground the deselected ladder's current ran in M1's
source strap and held isolation near 35 dB (`doc/failures.md`, 38).

**The Miller form of M1b's input.** The input impedance at g1b is eq. 9 with M1b's gm, Cpi and
CBCb = Cgd1b + CFb, and ZL1 now holding, beside RL1 ∥ ro1 and stage 2's input, the off main
branch: CF to ground through Ta (about 13 ohm at tt), M1's Cgd and drain junction, and the d1 trim.
The trim is a 10 × 10 µm MIM at d1 switched to ground in the low band only. Without it the small
CL1 that the main band needs left the Miller R at g1b at 27 ohm at ff_cold; the trim's 0.2 pF
lifts R by about 12 % at every corner and costs the main band nothing, since its switch is open
there. CFb is as large as d1's budget allows: a larger CBCb raises C2b = Cpi1b + CBCb·(1 + A),
which the ladder needs near 3 to 4 pF, but loads the main band's d1. The block bench of branch_lb
reads the stage's input at g1b at 0.6 GHz with the low band selected:

<!-- generated: branch_lb -->
Generated by `make results` (tools/datasheet.py) from `signoff run signoff/branch_lb.toml`, commit b226250, branch_lb extracted, its neighbours schematic.

| corner | Re Zin at g1b, 0.6 GHz (ohm) | Im Zin at g1b, 0.6 GHz (ohm) |
|---|---|---|
| tt | 36.08 | -72.18 |
| ss_hot_rlow | 38.45 | -86.17 |
| ff_cold | 32.16 | -59.52 |
<!-- end of branch_lb -->

**Noise first.** The coils' fixed loss is the low band's main noise source: Q is only 2.5 at
0.4 GHz. A prototype with its return-loss point on the band edges (L1b 11 nH, L2b 17 nH) gives
6.65 dB at 0.4 GHz (design review E2). A large shunt coil has little shunt loss (Rp = 450 ohm at
0.4 GHz with 62 nH), and C1b keeps the shunt section's resonance above the band; the series coil
costs about 0.03 dB of NF a nanohenry and buys S11. So the ladder was centred on noise, and S11 is
what the corner spread of C2b leaves.

The low band's figures at every corner (S11 and NF the most from 0.4 to 0.8 GHz; isolation the
least margin of the selected S21 over the gain from the deselected input, both inputs in 50 ohm;
mu and ringing with 0.1 nH and 50 mohm in each ground bond; the last column with rfin open or
shorted, the worse):

<!-- generated: lowband -->
Generated by `make results` (tools/datasheet.py) from `signoff run signoff/blolad.toml`, commit b226250, extracted core.

| corner | S21 0.4 GHz (dB) | S21 0.6 GHz (dB) | S21 0.8 GHz (dB) | S11 most (dB) | NF most (dB) | NF 0.4 GHz (dB) | isolation, low band (dB) | isolation, main band (dB) | mu least, bonds | ringing, bonds (dB) | S11 most, rfin open or shorted (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 23.77 | 21.83 | 19.32 | -9.462 | 3.832 | 3.832 | 47.86 | 43.17 | 1.008 | -78.01 | -9.46 |
| ss_cold | 23.83 | 21.51 | 18.9 | -9.771 | 3.294 | 3.294 | 47.37 | 42.46 | 1.011 | -64.86 | -9.765 |
| ss_hot | 21.23 | 19.13 | 16.72 | -9.403 | 4.576 | 4.576 | 43.77 | 38.85 | 1.012 | -62.4 | -9.399 |
| ss_hot_rlow | 20.79 | 19.64 | 17.55 | -7.101 | 4.554 | 4.554 | 45.62 | 40.67 | 1.006 | -79.63 | -7.1 |
| ff_cold | 27.06 | 24.37 | 21.51 | -8.105 | 3.108 | 3.108 | 50.93 | 46.4 | 1.01 | -67.28 | -8.104 |
| ss_hot_rlow_chigh | 20.62 | 18.93 | 16.64 | -8.621 | 4.509 | 4.509 | 44.36 | 39.37 | 1.01 | -71.26 | -8.618 |
<!-- end of lowband -->

**Switching.** A band edge turns one feed switch on and the other off. The newly selected gate
charges through Rb1 (13.5 kohm), its feed switch and Rf (29 kohm) into its coupling capacitor
and the gate's Miller capacitance, about 1.4 µs, and it must come within about 5 mV of its bias
for 0.1 dB. The bench `band_switch` drives the pin with a 1 ns edge through 1 kohm after a
supply ramp and reads S21 from 30 ns tone bursts 5, 10 and 30 µs after the edge, at 1.6 GHz for
band 0 and 0.6 GHz for band 1; the row band_switch holds the 10 µs value within 0.1 dB of the
30 µs one.

<!-- generated: switch -->
Generated by `make results` (tools/datasheet.py) from `signoff run signoff/blolad.toml`, commit b226250, extracted core.

| corner | to band 0: S21 1.6 GHz, settled (dB) | off at 5 µs (dB) | off at 10 µs (dB) | to band 1: S21 0.6 GHz, settled (dB) | off at 5 µs (dB) | off at 10 µs (dB) |
|---|---|---|---|---|---|---|
| tt | 17.02 | 1.676 | 0.0708 | 21.83 | 1.007 | 0.0263 |
<!-- end of switch -->

**Linearity and power.** The low band has about 5 dB more gain than the main band at 1.6 GHz, and
its IIP3 is lower for it. The two-tone at 0.6 and 0.65 GHz on the transistors at tt (bench
twotone_lb, IM3 at 0.55 and 0.7 GHz) and the supply power at tt in the low band:

<!-- generated: lowtt -->
Generated by `make results` (tools/datasheet.py) from `signoff run signoff/blolad.toml`, commit b226250, extracted core.

| corner | IIP3, 0.6 and 0.65 GHz (dBm) | S21 0.6 GHz, two-tone (dB) | power, band 1 (mW) | I1, M1b (mA) | power, band 0 (mW) |
|---|---|---|---|---|---|
| tt | -13.34 | 21.66 | 20.6 | 5.224 | 20.55 |
<!-- end of lowtt -->

The pin band draws 31 µA from its driver when high, through its two 29 kohm pull-down legs; that
current is not in the supply power.

## Linearity

The input compression point is read on transistors from a single tone at 1.6 GHz whose level rises
in 3 dB steps, with a last step of 4 dB, from the operating point. Each level runs for 10 ns only, so the gate feeds, which
settle in about 2 us, have no time to follow. The figure is the compression of a blocker that has
just arrived.

<!-- generated: compression -->
Generated by `make compression` (tools/datasheet.py) from `signoff sim signoff/extra/records.toml compress`, commit b226250, extracted core; a burst from the operating point, with no time for the gate feeds to settle.

| corner | S21 1.6 GHz, small signal (dB) | input P1dB 1.6 GHz (dBm) |
|---|---|---|
| tt | 17.02 | -20.05 |
| ss_cold | 16.59 | -21.44 |
| ss_hot | 14.08 | -19.91 |
| ss_hot_rlow | 14.98 | -19.47 |
| ff_cold | 19.57 | -21.25 |
| ss_hot_rlow_chigh | 14.35 | -19.3 |
<!-- end of compression -->

The third-order intercept for tones at 1.6 and 1.8 GHz is taken from the Verilog-A model at every
corner (row iip3), with the model fitted at that corner. The bench `model` holds the model against
the transistors in the same run folder: S21 at 1.6 GHz within 1 dB (row model_s21; the band edges
are printed beside it), input P1dB at 1.6 GHz within 1 dB of the transistors' compress sweep (row
model_p1db), a gain that never rises with drive up to the model's P1dB + 5 dB (row
model_gain_monotonic), and NF within 0.5 dB of `.noise` from 0.8 to 2.5 GHz (row model_nf):

<!-- generated: model -->
Generated by `make results` (tools/datasheet.py) from `signoff run signoff/blolad.toml`, commit b226250, extracted core.

| corner | IIP3, model (dBm) | S21 1.6 GHz, model (dB) | S21 1.6 GHz, transistors (dB) | difference (dB) | S21 difference, most of 0.8, 1.6, 2.5 GHz (dB) | P1dB 1.6 GHz, model (dBm) | P1dB 1.6 GHz, transistors (dBm) | gain, model − transistors, most up to P1dB + 5 dB (dB) | same at −10 dBm (dB) | NF, model − .noise, most 0.8–2.5 GHz (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -10.73 | 17.04 | 17.03 | 0.0191 | 0.0289 | -20.08 | -20.05 | 0.01846 | 0.02975 | 0.01258 |
| ss_cold | -11.94 | 16.62 | 16.6 | 0.0134 | 0.0199 | -21.49 | -21.44 | 0.01936 | 0.3894 | 0.01534 |
| ss_hot | -10.57 | 14.1 | 14.09 | 0.015 | 0.015 | -19.94 | -19.91 | 0.01356 | 0.04368 | 0.0231 |
| ss_hot_rlow | -10.12 | 15.02 | 14.99 | 0.0325 | 0.0345 | -19.51 | -19.47 | 0.03095 | 0.1167 | 0.01037 |
| ff_cold | -11.65 | 19.59 | 19.58 | 0.0059 | 0.0258 | -21.3 | -21.25 | 0.02235 | -0.5554 | 0.01377 |
| ss_hot_rlow_chigh | -9.841 | 14.38 | 14.36 | 0.0204 | 0.0204 | -19.33 | -19.3 | 0.01895 | 0.09122 | 0.02231 |
<!-- end of model -->

The model's IIP3 stands beside the transistors' two-tone transient at tt and at the corners of the
most and the least gain of stage 1:

<!-- generated: iip3_corners -->
Made by `make iip3-corners` (model/iip3_corners.py), commit b226250.
Design review R6: the row iip3 is judged on the model (bench `model`, model/blolad.va fitted at each corner); here the transistors' two-tone transient (bench `twotone`, benches/twotone.sp: 1.6 and 1.8 GHz, IM3 over 10-30 ns, slope checked at a second level 6 dB lower) stands beside it at the corners of most and least gm1 RL1, ff_cold and ss_hot_rlow, and at tt, where the model bench runs that deck itself. Both measure IIP3 with tools/spectrum.py on the same stimulus.
Runs: `signoff sim signoff/blolad.toml BENCH --corner CORNER --samples 0`; their last lines: "Not a sign-off. Schematic of ladder, ladder_lb" (every drawn cell is its extracted layout, only the ladders and coils schematic).

| Corner | Two-tone IIP3, transistors (dBm) | From bench | Two-tone IM3 slope | Model IIP3 (dBm) | Model IM3 slope | Model − two-tone (dB) | S21 at 1.6 GHz, transistors / model (dB) | State |
|---|---|---|---|---|---|---|---|---|
| tt | -10.76 | model (its two-tone) | — | -10.73 | 2.993 | +0.03 | 17.03 / 17.04 | both ran |
| ff_cold | -11.68 | twotone | 2.995 | -11.65 | 2.993 | +0.03 | 19.58 / 19.59 | both ran |
| ss_hot_rlow | -10.13 | twotone | 2.994 | -10.12 | 2.994 | +0.01 | 14.99 / 15.02 | both ran |
<!-- end of iip3_corners -->

## Stability and the ground

The amplifier is unconditionally stable (mu > 1 from 10 MHz to 20 GHz) at every corner, also with
0.1 nH and 50 mohm in each ground bond, and every loop decays after a kick. The largest bond
inductance that keeps mu above 1 is 0.4 nH at tt and 0.25 nH at ff_cold, the corners swept (the
next steps, 0.5 and 0.3 nH, miss; `make ground-sweep`, doc/ground_sweep.md, commit b226250,
extracted core, the low band's branch present and off). The signoff row mu is held to 1.001, so that a figure equal
to 1 within the accuracy of the simulation does not pass.

## Mismatch

Device mismatch at tt, from the kit's statistical models, one fixed seed a sample, 100 samples
(`make mismatch`; the README's row s21_mismatch is `signoff run`'s 10 samples). By the kit's
mismatch coefficient the replica's four fingers carry about 5.6 mV of Vth spread, against about
0.8 mV for M1 and M2, so a draw of the replica moves both stages' bias at once (an estimate from
the areas, not a run). In the record below the least S21 and the greatest NF fall on the same
sample (14).

<!-- generated: mismatch -->
Made by `make mismatch` (tools/simtable.py), commit b226250: extracted core (couple, stage1, stage2, bias, branch_lb and ctl from Magic, capacitance; ladders and coils schematic).
Runs: `signoff sim signoff/extra/mismatch.toml sparams --corner tt --samples 100 -j 2` (528 s) and the same for noise (137 s); their last lines: "Not a sign-off. Schematic of ladder, ladder_lb" and "Not a sign-off. Schematic of ladder, ladder_lb".
Each sample is one run with the kit's device mismatch (fixed seeds 1 to 100); a run that gave no figure is counted under failed runs. Nominal: the same bench at tt without mismatch. Std dev over the samples, n - 1.

| Row | Limit | Nominal | Least (sample) | Greatest (sample) | Mean | Std dev | Runs | Outside the limit | Failed runs |
|---|---|---|---|---|---|---|---|---|---|
| s21_mismatch | >= 10 dB | 13.284 (tt) | 12.395 (14) | 13.937 (90) | 13.286 | 0.296 | 100 | 0 | 0 |
| s11_mismatch | <= -6 dB | -11.882 (tt) | -12.029 (14) | -11.711 (17) | -11.871 | 0.0696 | 100 | 0 | 0 |
| mu_mismatch | >= 1.001 | 1.0081 (tt) | 1.0078 (90) | 1.0083 (14) | 1.0081 | 9.03e-05 | 100 | 0 | 0 |
| nf_mismatch | <= 5 dB | 3.3985 (tt) | 3.3488 (17) | 3.4877 (14) | 3.4022 | 0.0274 | 100 | 0 | 0 |
<!-- end of mismatch -->

## Model

`model/blolad.va` (module blolad_amp, compiled by OpenVAF) stands in for stage 1, stage 2, the
bias, the band switch (ctl) and the low-band branch's device and feedback MIM, about the whole
amplifier's operating point in one band. The ladders, coils, coupling capacitors, gate feeds and
top-level wires stay netlist elements around it. It reads like the equations:

- the input is eq. 9's Miller branch CBC from g1 to d1, with Cpi1 in parallel at the gate;
- stage 1 is gm1 into go1 (RL1 ∥ ro1) and CL1, which sets the pole of eq. 3; RL1's share of go1
  returns to stage 1's supply net (terminal sup1), so that M1's current alone flows in its source
  strap, as in the circuit;
- stage 2 is gm2 into RL2, which runs to pk, where the netlist coil Lpk and Rd meet;
- each stage's drain current is its Taylor series to third order in gate and drain voltage,
  i = Σ ajk·vgs^j·vds^k, so the second-order products of stage 1 reach stage 2 through Cc2 and mix
  there (design review R6); with the second-order terms set to zero the model read IIP3 9.7 dB
  high at tt (`doc/failures.md` 20, a rerun of the model deck of `make iip3-corners` at 793cffb);
- past the bias the series is taken in clamped voltages u = x/(1 + (x/X)⁴)^¼ (u = x + O(x⁵), so
  the ajk stay the Taylor terms at the bias) and carries gate terms up to u⁷, times v and v²
  (bjk), fitted over each stage's swing at the transistors' P1dB + 6 dB; beyond the clamps the
  current stops, as at cut-off, so the gain falls with drive and never folds back (review D6);
- its noise is every source of the two stages, as drain currents with the gate held: each
  channel white, 4kT·γ·gm, plus the kit's flicker term kf/f^ef (fitted over the band from .noise
  of each cell's drain current, on less off), and RL1, RL2 and Rd thermal (review D7). The gate
  feeds Rf1 and Rf2, RgM1, RgM2, the coils' loss and the top's wires make their own noise as
  netlist elements;
- both bands share d1, so the model is fitted and instantiated once a band: stage 1 is the
  selected input device (M1 at band = 0, M1b at band = 1) with the shared load, and a terminal gx
  is the deselected branch's gate bus, held by its shunt switch (rx, with its thermal noise, to a
  terminal sx on that shunt's return strap to its input's ground pin), with its capacitance to
  ground (cx) and to d1 (cxd: that branch's feedback MIM and its off device's Cgd). The
  deselected device's drain junction and dummies and ctl's d1 trim (0.2 pF to vss at band = 1;
  its MIM over the off switch at band = 0) are in CL1. Stage 1's source is the selected device's
  own ground net (M1b's strap at band = 1). The top's wires to the cells that the model takes in
  (d1 to d1b, the gate straps to the shunts) stay as stubs; the band line's wire is left out.
  The feed switches' on resistance (under 0.1 kΩ at tt, beside Rf's 29 kΩ) is left out.

CF sits inside CBC, fitted from the extracted stage 1, and is never added again. The bench `model`
(model/bench.py) simulates the cells at each corner through signoff's header and netlist (the
operating point of the whole amplifier, each stage's Y-parameters over the band and its drain
current on a 13 × 11 grid of gate and drain voltage, each stage's drain noise over the band, and
a wide grid over the large-signal swing: gate −0.14 to +0.12 V and drain −0.45 to +0.25 V for
stage 1, −0.34 to +0.20 V and −0.55 to +0.30 V for stage 2, model/swing.sp), fits the parameters
(model/fit.py), compiles the model into the run folder, runs its AC, two-tone, compression sweep
(model/compress.sp, benches/compress.sp's levels word for word) and .noise (model/noise.sp,
benches/noise.sp's source, load and grid), and runs the transistors' S21 at 1.6 GHz, their
compression sweep and benches/noise.sp in the same folder. The model against the transistors at
each corner is the table under Linearity (rows model_s21, model_p1db, model_gain_monotonic and
model_nf). The low band's fit runs in the same folder (`lb/`, M1b selected, M1's branch held by
its shunt, blocks simulated over 0.4 to 0.8 GHz), beside the transistors' S21 at 0.6 GHz at band
= 1 (row model_s21_lb) and their `.noise` over the low band (nf_lb_err_db, printed). The parameter
set at each corner:

<!-- generated: modelparams -->
Generated by `make results` (tools/datasheet.py) from `signoff run signoff/blolad.toml`, commit b226250, extracted core.

| corner | gm1 (mS) | go1 (mS) | a20_1 (mA/V²) | a30_1 (mA/V³) | Cpi1 (fF) | CBC (fF) | CL1 (fF) | gamma1 | gamma2 | gm2 (mS) | go2 (mS) | a20_2 (mA/V²) | a30_2 (mA/V³) | Cpi2 (fF) | Cmu2 (fF) | RL2 (ohm) | Rd (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 65.97 | 8.962 | 286.5 | 161 | 516.2 | 331.3 | 587.9 | 1.314 | 1.193 | 71.4 | 2.791 | 262 | -44.68 | 383.5 | 109.1 | 50.83 | 254.5 |
| ss_cold | 65.02 | 8.352 | 326.7 | 264.2 | 528 | 353.4 | 650.1 | 1.277 | 1.154 | 70.73 | 2.763 | 293.8 | -10.38 | 392.3 | 106.3 | 56.3 | 281.4 |
| ss_hot | 53.41 | 7.518 | 213.4 | 96.03 | 514.7 | 353.3 | 669.7 | 1.565 | 1.408 | 56 | 2.177 | 191.1 | -6.766 | 381 | 106.1 | 59.19 | 297.3 |
| ss_hot_rlow | 57.07 | 9.044 | 219.7 | 77.02 | 514.4 | 304 | 633.5 | 1.513 | 1.394 | 57.2 | 2.17 | 192.7 | -14.92 | 380.9 | 106.1 | 44.63 | 223.5 |
| ff_cold | 80.03 | 9.282 | 400 | 261.4 | 519.9 | 360.7 | 540.1 | 1.068 | 0.968 | 95.46 | 3.609 | 394 | -211.3 | 387.8 | 112.2 | 56.51 | 282.5 |
| ss_hot_rlow_chigh | 57.07 | 9.044 | 219.7 | 77.02 | 514.4 | 353.2 | 647 | 1.513 | 1.394 | 57.2 | 2.17 | 192.7 | -14.92 | 380.9 | 106.1 | 44.63 | 223.5 |
<!-- end of modelparams -->

**The model as a view.** `make model-view` builds the layout, runs the bench model at each corner
of signoff/blolad.toml and writes from each run folder `build/model/blolad_model_CORNER.sp`
(model/view.py), beside `build/model/blolad.osdi`. Each file holds one subcircuit a band, the band
fixed in it (there is no band pin or parameter):

    Xlna rfin rfin_lb rfout vdd vss vssin vssin_lb blolad_model_tt      band = 0, main band
    Xlna rfin rfin_lb rfout vdd vss vssin vssin_lb blolad_model_lb_tt   band = 1, low band

each holding the corner's fitted card of its band, the top's wires and gate resistances, the
ladders, the extracted couple, the low band's coupling cap and gate feed and the coils (iref and
band are not ports: the bias and the switch are in the parameters). In a deck:

    .include build/model/blolad_model_tt.sp
    .control
    pre_osdi build/model/blolad.osdi
    ...

with the kit's models at the same corner and its temperature (the ladder and couple hold the
kit's MIM capacitors and poly resistors; the file's header lists the lines signoff loaded for the
fit; at tt `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` serves). Voltages are
increments about the bias: hold vdd at the DC potential of vss (it is the supply's AC ground) and
drive rfin with no DC; the supply current is not drawn.

It holds at 1.6 GHz from small signal to the input P1dB + 5 dB (about −15 dBm) and over the band
in small signal: the table under Linearity gives, at each corner, the model's gain against the
transistors' up to P1dB + 5 dB and at −10 dBm (past the fitted swing it compresses a little more
than they do), its S21 against theirs at 0.8, 1.6 and 2.5 GHz, and its NF against `.noise` from
0.8 to 2.5 GHz. The view holds only about the bias it was fitted at: it draws no supply current
and knows no other supply, temperature or reference.

## Curves

![S21 and S11 at every corner](plots/sparams.png)

![Noise figure at every corner](plots/nf.png)

Both made by `make plots` (tools/plots.py), extracted core, `signoff sim` at each corner.

## Layout

![The assembled core](plots/layout.png)

`make layout` draws couple, stage1, stage2, bias, branch_lb and ctl with the kit's generators
through Magic (layout/core.tcl), and the cell core that places them and draws the wires between
them (276.3 × 373.1 µm); `make layout-plot` draws this picture from the GDS. M1, M1b and M2 have
their gates contacted at both ends and a dummy finger at each row end; with the poly necks, M1's
and M1b's gate resistance is 1.02 ohm and M2's 1.21 ohm, as the layout script prints them. The
top carries all three, RgM1 behind CF's landing, and each drawn wire's R, L and C (README,
Layout).

## Views

Touchstone files of the extracted amplifier (50 ohm, 10 MHz to 20 GHz) are in `views/`, a
two-port per band with the other input ended in 50 ohm: `blolad_CORNER.s2p` from rfin to rfout in
the main band and `blolad_lb_CORNER.s2p` from rfin_lb to rfout in the low band, at tt, ss_hot
(least gain) and ff_cold (most gain). `make views` writes them from the bench sparams
(tools/touchstone.py) and reads each back against the bench's S21 at the band's spot frequencies.
Their comment lines name the commit, the corner and the band. The deselected input's reflection
is not in them; the bench prints S21, S11 and mu with that input open or shorted beside its 50 ohm
ends (rows open_short_*).
