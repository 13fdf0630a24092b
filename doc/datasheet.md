# Blolad datasheet

Blolad is a wideband low-noise amplifier IP on SKY130 for the front end of a multi-band receiver.
It gives at least 10 dB of gain from 0.8 to 2.5 GHz through a single input match, with 50-ohm ports,
from a 1.8 V supply (1.62 to 1.98 V, -40 to 85 C) at about 21 mW. It is built for dynamic range.

Every figure below says whether it comes from the model, the schematic or the extracted layout,
and names the run that made it. Tables marked "generated" are written by `make datasheet`
(tools/datasheet.py) from the run folders of one `signoff run signoff/blolad.toml`, the same run as
the README's results table. "Extracted" means that couple, stage1, stage2 and bias are their
extracted layouts (C only) and the ladder and coils are netlists, as they stay off the core.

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
so the gain tilts down by about 7 dB from 0.8 to 2.5 GHz and the top edge sets the gain. Stage 2 is
a common source whose load is RL2 (51 ohm) in series with the peaking coil Lpk (6.8 nH), which
lifts the gain towards the top edge. A resistor Rd of about 500 ohm across Lpk damps the drain
resonance of stage 2, which otherwise takes the stability factor below 1 near 7 GHz.

Both gates are biased from diode-connected replicas of the transistors' unit finger, four fingers
fed from the 100 uA reference, through RC filters and 29 kohm gate-feed resistors. M1 has 207
fingers and M2 169, so the stages draw about 5.4 and 6.1 mA. The input ladder's shunt returns to its
own pin vssin, and the core's ground pad lands on the source bus of M2, so the output current never
flows through the input's ground.

| Block | Holds |
|---|---|
| input ladder | L1 11.3 nH ∥ C1 0.81 pF shunt, L2 4.2 nH series (coils Q = 10 at 1.6 GHz, off core) |
| coupling and gate feed | Cc1 ≈ 30 pF, Cc2 ≈ 3.4 pF, Cout ≈ 20.4 pF (MIM), Rf1 and Rf2 29 kohm (res_high_po) |
| first stage | M1 207 × 2 µm / 0.15 µm, RL1 ≈ 180 ohm, CF ≈ 0.19 pF, CL1 ≈ 0.59 pF |
| second stage | M2 169 × 2 µm / 0.15 µm, RL2 ≈ 51 ohm, Rd ≈ 500 ohm across Lpk, decoupling |
| bias | 4-finger diode replica with dummies, two RC gate filters |

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC-blocked by Cc1 |
| rfout | output | RF output, 50 ohm, DC-blocked by Cout |
| iref | input | bias reference, 100 µA sunk into the replica |
| vdd | supply | 1.8 V (1.62 to 1.98 V) |
| vss | ground | core ground; the pad lands on M2's source bus |
| vssin | ground | return of the input ladder's shunt, bonded beside rfin |

## The input impedance of stage 1

Take the small-signal circuit of stage 1 with a test current iin into the gate g. Cpi1 (Cgs1) runs
from g to ground, CBC = Cgd1 + CF (plus the drawn gate-drain coupling) from g to the drain d, the
current source gm1·vg from d to ground, and ZL1 from d to ground. ZL1 holds everything at d1:

    ZL1 = RL1 ∥ 1/(jωCL1) ∥ Zin2,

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

We read the ladder's series R and C2 from Zin = R + 1/(jωC2). At low frequency, with A = gm1·RL1
and C2 = Cpi1 + CBC·(1 + A),

    R = RL1/(1 + A) · (1 + (CL1/CBC)·A/(1 + A)) · (CBC·(1 + A)/C2)².

The familiar form, eq. 1 of the same paper (section 3.1), is R = RL1·(1 + CL1/CBC)/(1 + A) with
Cpi1 added to C2. It fails here for two reasons. It takes Cpi1 in series with the Miller branch
instead of in parallel and it drops the factor A/(1 + A), so it reads R about 31 % high already
at 0.1 GHz. It also assumes ωRL1·CL1 ≪ 1 + A, and at 2.5 GHz, with RL1 ≈ 180 ohm and about 1 pF
at d1, ωRL1·CL1 ≈ 2.8 against 1 + A ≈ 13. C2 from eq. 9 moves by a factor of about 4 across the
band as the gain of stage 1 falls, so the ladder is tuned on the whole network and not on a fixed
C2. tools/miller.py evaluates eq. 9 and eq. 1, and tests/test_miller.py holds eq. 9 against an
ngspice AC run of a linear stage 1 (tests/cases/miller_stage1.sp).

## Noise figure and its bound

Eq. 10 of "Design Trade-offs and Limitations of a LC-Ladder and Capacitive Feedback LNA" (section
5.1) gives the noise factor of the ladder-matched stage as

    F = 1 + (1/|ZS|² + |1 + Z2/ZS|²·|ωC|²)·Rn·RS,

where ZS is the source's Thevenin impedance at the port node (RS ∥ L1 ∥ C1 with the coil loss),
Z2 the series branch from there to the gate (L2, Cc1 and the gate resistance), C the capacitance
that the channel noise current sees at the gate and Rn the input-referred noise resistance. For a
bipolar first stage the paper uses Rn = rb + VT/(2IC) (eq. 11). For our MOSFET we substitute the
channel noise over gm1 plus the gate resistance,

    Rn = Rg + γ/gm1,   C = Cpi1 + CBC,

with γ the drain noise of M1 read at its operating point (it is larger than 2/3 for this short
channel, and larger at 0.8 GHz, where some flicker noise is left). The match sets CBC through
eq. 12, C2 = Cpi1 + CBC·(1 + A) = 1/(ωl·RS), so a lower band corner ωl asks for a larger CBC and
the capacitive term at the top edge grows with it. Setting F = Fmax at ωu in eq. 10 and solving for
the largest C gives eq. 13, the least lower band corner for a given noise figure at the top edge.

Eq. 10 leaves out the noise of RL1 and of stage 2, the cross term between the two parts of the
input current (which is negative here, since L2 makes Zth inductive) and the roll-off
|gm1/(gm1 − jωCBC)|². It is therefore a bound, not an estimate. The bench `nfbound` evaluates it on
the circuit's own input network, the extracted shunt capacitance at lad and g1 included, and sets it
beside ngspice `.noise` of the whole amplifier and beside a linear model of the same network that
carries every noise source (the input network by Nyquist's theorem on Zth, M1's measured drain
noise, RL1 and stage 2 as a fitted two-port). The linear model is within 0.3 dB of `.noise` at every
band point (row nf_linear) and the bound within 2 dB at both band edges (row nf_bound), at every
corner. The bound reads above `.noise` at 0.8 GHz everywhere. At 2.5 GHz it falls slightly below
`.noise` at the slow, hot corners, because the noise of stage 2, which eq. 10 leaves out, outweighs
the cross term that it overstates there.

<!-- generated: nfbound -->
<!-- end of nfbound -->

The small-signal values of stage 1 that the bench reads at each corner (extracted stage 1 at the
whole amplifier's operating point) are

<!-- generated: stage1 -->
<!-- end of stage1 -->

![NF bound against the lower band corner](plots/nf_bound.png)

The upper panel shows `.noise`, the linear model and the bound across the band at tt. The lower
panel shows the bound at 2.5 GHz against the lower band corner, with CBC following eq. 12. This
design's corner from eq. 12 lies near 1 GHz, above the 0.8 GHz band edge, because Cpi1 is not
negligible against CBC·(1 + A) and the ladder, not C2 alone, sets the low edge. A 5 dB noise figure
at 2.5 GHz would allow a lower corner down to about 0.33 GHz (`make nf-bound-plot`, extracted core,
tt).

## Performance at every corner

The five locked corners and the crossing ss_hot_rlow_chigh (ss, 1.62 V, 85 C, resistors low,
MIM high), which gives the least gain at the top edge. S11, S22 and NF are the most over
0.8 to 2.5 GHz, mu the least from 10 MHz to 20 GHz, and ringing is what is left at rfout 15 to 20 ns
after kicks at the input and both gates.

<!-- generated: sparams -->
<!-- end of sparams -->

Supply power (reference included), stage currents and bias voltages after the supply ramp has
settled:

<!-- generated: bias -->
<!-- end of bias -->

## Linearity

The input compression point is read on transistors from a single tone at 1.6 GHz whose level rises
in 3 dB steps from the operating point. Each level runs for 10 ns only, so the gate feeds, which
settle in about 2 us, have no time to follow. The figure is the compression of a blocker that has
just arrived.

<!-- generated: compression -->
Generated by `make compression` (tools/datasheet.py) from `signoff sim signoff/extra/records.toml compress`, commit 940d8d6, extracted core; a burst from the operating point, with no time for the gate feeds to settle.

| corner | S21 1.6 GHz, small signal (dB) | input P1dB 1.6 GHz (dBm) |
|---|---|---|
| tt | 17.94 | -20.34 |
| ss_cold | 17.42 | -21.58 |
| ss_hot | 14.89 | -19.97 |
| ss_hot_rlow | 16.1 | -19.56 |
| ff_cold | 20.33 | -21.6 |
| ss_hot_rlow_chigh | 15.27 | -19.43 |
<!-- end of compression -->

The third-order intercept for tones at 1.6 and 1.8 GHz is taken from the Verilog-A model at every
corner (row iip3), with the model fitted at that corner. The model's S21 at 1.6 GHz is held within
1 dB of the transistors' in the same run (row model_s21):

<!-- generated: model -->
<!-- end of model -->

The model's IIP3 stands beside the transistors' two-tone transient at tt and at the corners of the
most and the least gain of stage 1:

<!-- generated: iip3_corners -->
<!-- end of iip3_corners -->

## Stability and the ground

The amplifier is unconditionally stable (mu > 1 from 10 MHz to 20 GHz) at every corner, also with
0.1 nH and 50 mohm in each ground bond, and every loop decays after a kick. The largest bond
inductance that keeps mu above 1 is 0.125 nH at tt and at ff_cold (`make ground-sweep`,
doc/ground_sweep.md, extracted core). The signoff row mu is held to 1.001, so that a figure equal
to 1 within the accuracy of the simulation does not pass.

## Mismatch

Device mismatch at tt, from the kit's statistical models, one fixed seed a sample. The spread of
S21 comes almost all from the bias replica. By the kit's mismatch coefficient its four fingers
carry about 5.6 mV of Vth spread, against about 0.8 mV for M1 and M2. A run of the extracted tt
deck by hand with the reference at 95 and 105 µA gives 0.055 dB of S21 per mV of gate bias, which
predicts 0.31 dB against the 0.309 dB seen. S21 and NF move together (their correlation over the
samples is -0.99), since the same draw of the replica sets both.

<!-- generated: mismatch -->
<!-- end of mismatch -->

## Model

`model/blolad.va` (module blolad_amp, compiled by OpenVAF) stands in for stage 1, stage 2 and the
bias, about the whole amplifier's operating point. The ladder, coils, coupling capacitors, gate
feeds and top-level wires stay netlist elements around it. It reads like the equations:

- the input is eq. 9's Miller branch CBC from g1 to d1, with Cpi1 in parallel at the gate;
- stage 1 is gm1 into go1 (RL1 ∥ ro1) and CL1, which sets the pole of eq. 3;
- stage 2 is gm2 into RL2, which runs to pk, where the netlist coil Lpk and Rd meet;
- each stage's drain current is its Taylor series to third order in gate and drain voltage,
  i = Σ ajk·vgs^j·vds^k, so the second-order products of stage 1 reach stage 2 through Cc2 and mix
  there (design review R6); with the third-order terms alone the model read IIP3 about 10 dB high;
- M1's channel noise is 4kT·γ·gm1 at the drain, and the top's RgM1 adds the gate resistance.

CF sits inside CBC, fitted from the extracted stage 1, and is never added again. The bench `model`
(model/bench.py) simulates the cells at each corner through signoff's header and netlist (the
operating point of the whole amplifier, each stage's Y-parameters over the band and its drain
current on a 13 × 11 grid of gate and drain voltage, stage 1's drain noise), fits the parameters
(model/fit.py), compiles the model into the run folder, runs its AC and two-tone, and runs the
transistors' S21 at 1.6 GHz in the same folder. The parameter set at each corner:

<!-- generated: modelparams -->
<!-- end of modelparams -->

## Curves

![S21 and S11 at every corner](plots/sparams.png)

![Noise figure at every corner](plots/nf.png)

Both made by `make plots` (tools/plots.py), extracted core, `signoff sim` at each corner.

## Layout

![The four drawn blocks](plots/layout.png)

`make layout` draws couple, stage1, stage2 and bias with the kit's generators through Magic
(layout/core.tcl); `make layout-plot` draws this picture from the GDS. M1 and M2 have their gates
contacted at both ends, so M1's gate resistance is 0.90 ohm and M2's 1.06 ohm, as the layout
script prints them.

## Views

Touchstone files of the extracted amplifier (ports rfin and rfout, 50 ohm, 10 MHz to 20 GHz) are in
`views/`: `blolad_tt.s2p`, `blolad_ss_hot.s2p` (least gain) and `blolad_ff_cold.s2p` (most gain).
`make views` writes them from the bench sparams (tools/touchstone.py) and reads each back against
the bench's S21 at 0.8, 1.6 and 2.5 GHz. Their comment lines name the commit and the corner.
