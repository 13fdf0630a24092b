# Design failures met, with cause and fix

Each entry is a failure that a run showed, what caused it, and what mended it. Each names the run
and the view (schematic or extracted) that showed it.

## 1. First cut: NF 6.4 dB at 0.8 GHz and S21 9.7 dB at 2.5 GHz (tt)
- Seen: `signoff sim signoff/blolad.toml noise --corner tt` and `... sparams ...` on the first-cut
  blocks (commit 72da95b): nf_max_db 6.37 at 0.8 GHz, s21_min_db 9.70 at 2.5 GHz.
- Cause: M1 was 96 um at 5.8 mA (gm1 36 mS, gm/Id 6.2, from an operating point of the first cut),
  so its channel noise dominated; the kit's flicker noise of a short, small M1 is large even at
  GHz (in a scratch .noise run of a 136 um M1 at 5.3 mA it was 40 % of M1's output noise at
  0.8 GHz); L1 at 7.8 nH with Q = 5 at 0.8 GHz added about 0.25 (Rs/Rp). Low gm1 and gm2 also took the
  top-edge gain.
- Fix: a lower current density (the replica has 4 fingers at 100 uA), so M1 is 207 fingers of
  2 um (gm1 69 mS) and M2 169 (gm2 73 mS); L1 11.3 nH with C1 0.81 pF; CL1 as a MIM to keep the
  Miller resistance at 50 ohm; Lpk 6.8 nH. Now NF 3.38 dB and S21 14.2 dB at 2.5 GHz at tt
  (commit c5ebccd, same benches).

## 2. A wide transistor and its one-finger replica sat in different model bins
- Seen: at the same VGS of 0.75 V, one kit instance of w=120 nf=60 drew 0.79 mA while 30 copies
  of w=4 nf=2 drew 5.45 mA (a scratch ngspice deck); the first cut's M1 ran at 5.8 mA against the
  5 mA that its finger ratio meant, and one replica size gave no operating point at all.
- Cause: ngspice chooses the sky130 model bin from the instance's total W, not W per finger, so a
  wide multi-finger instance takes the wide-device bin while the replica takes a narrow one.
- Fix: every transistor is the same one-finger unit (w=2 l=0.15 nf=1) repeated with m on the kit
  device, with mult = m so that the kit's mismatch sigma is that of the whole device.

## 3. The noise bench's source resistor was at 317 K, not 290 K
- Seen: a matched 6 dB pad in tests/cases/noise_pads.sp read 0.1 dB above its closed-form NF.
- Cause: ngspice 45 takes the noise temperature of a resistor with an instance `temp` as that
  temperature plus its model's tnom in Celsius (27 by default).
- Fix: the source resistor uses a model with tnom=0 (`.model rs290 r tnom=0`, `temp=16.85`);
  tests/test_noisefig.py holds it.

## 4. The power bench read the supply current before the bias had settled
- Seen: the first power deck averaged the current over 0.8 to 1 us after the ramp (24.7 mW with
  the first cut).
- Cause: the slowest pole of the bias is Cc1 (~ 30 pF) charging through Rf1 + Rb1 (~ 50 kohm),
  1.5 to 2.2 us over the corners, not the 3 MHz RC filter.
- Fix: benches/power.sp averages over 14 to 15 us; the function bench starts its tones at 10 us.

## 5. A resistor in series with CF cost gain and noise here
- Seen: in a scratch sweep at tt and ss_hot, 25 to 150 ohm in series with CF lowered S21 at
  2.5 GHz by up to 0.4 dB and raised NF by up to 0.5 dB (tt) and 1 dB (ss_hot).
- Cause: with CL1 as large as the match needs, the zero 1/(R_F CF) lands above the band and the
  resistor's noise is injected at the gate through CF.
- Fix: not taken; the top-edge gain comes from gm1, gm2 (unit density) and Lpk instead.

## 6. The function bench read the 2.5 GHz gain 0.6 dB low
- Seen: with ngspice's default tolerances the transient took ~ 50 ps steps once the tones ran, and
  the 2.5 GHz gain read 0.6 dB below an AC run at the operating point.
- Cause: the local truncation-error control allowed steps far too coarse for a 2.5 GHz tone.
- Fix: `reltol=1e-5 trtol=1` in benches/function.sp (~ 5 ps steps in the tone window); the gains
  agree with fixed 2.5 ps steps within 0.006 dB and with AC within 0.01 dB.

## 7. The function bench's tones moved their own gains
- Seen: at -40 dBm a tone, the gains read up to 0.05 dB off AC, and the rectified part shifted
  the bias enough to fail the bench's own settling check (two windows must agree within 0.005 dB).
- Cause: 1.6 GHz is the second harmonic of 0.8 GHz and 0.8 GHz is 1.6 - 0.8 GHz, so the
  second-order products land on the tones.
- Fix: -60 dBm tones; the gains then move by less than 0.01 dB.

## 8. The function bench's tones started before the bias had settled
- Seen: with the tones at 1 us the gain drifted 0.14 dB over 0.5 us.
- Cause: as in 4, Cc1 charging through Rf1 + Rb1, ~ 1.8 us at tt and 2.3 us at ff_cold.
- Fix: the tones start at 10 us, and the post fails unless two windows 160 ns apart agree.

## 9. A kick at port 2 read as ringing
- Seen: a pulse at the output port filled the 15 to 20 ns window at -61 dB.
- Cause: Cout (20 pF) into the two 50-ohm ends is a first-order ~ 2 ns tail, not a loop.
- Fix: no port-2 kick; the output stage's loops are kicked through 10 fF into g2.

## 10. Unstable on a real ground: the input match returned through stage 2's ground
- Seen: `signoff sim signoff/blolad.toml sparams --corner tt --at lgnd=0.1n --at rgnd=0.05` with one
  ground pin (0.1 nH and 50 mohm between the IP's vss and the ports' ground): mu 0.47 at 6.2 GHz at
  tt and 0.32 at ff_cold. 200 or 100 ohm across Lpk, a 10 or 30 ohm gate stopper at M2, or a ground
  pin of its own for stage 2 left mu between 0.26 and 0.73.
- Cause: moving one block at a time onto an ideal ground showed that the ladder is the one that
  matters: its shunt L1 || C1 at rfin shared the bond with stage 2's output current, so the output
  drove the input match through the ground.
- Fix: the ladder's shunt returns to a pin of its own, vssin, beside rfin, with its own bond. Each
  pin with 0.1 nH: mu at least 1.0056 at every corner (schematic, commit of this note).

## 11. The ground strap of stage 2 made a loop of its own near 15 GHz
- Seen: with the ground plan's straps in the top (stage 2 60 pH from the vss pad), mu 0.73 at
  13 GHz at tt on an ideal external ground; 20 pH alone gave 0.94 at 16 GHz, and 40 ohm in series
  with M2's gate still left 0.91 at ff_cold.
- Cause: M2's output current through its source strap sits in the loop of Cgs2 that closes
  through Cc2, CL1 and stage 1's ground: the strap is a source inductance that is not shared by the
  network that drives g2.
- Fix: the vss pad lands on M2's source bus (10 pH), and the other blocks reach it in a star.

## 12. The d2 resonance with a bond in the ground
- Seen: with the pad at M2's source and 0.1 nH in each bond, mu 0.983 at 6.8 GHz at ff_cold.
- Cause: Lpk with d2's capacitance resonates near 6.6 GHz (review R7); the bond adds to the
  negative conductance that g2 sees just below it.
- Fix: Rd, about 500 ohm across Lpk in stage 2 (pk to vdd), the place the plan kept for it: mu
  above 100 MHz at least 1.07 at every corner with the bonds, for 0.3 dB of S21 at 2.5 GHz.

## 13. The layout loads took the top-edge gain below 10 dB
- Seen: the plan's node loads of a first draw (lad 230 fF, g1 50 fF, g1-d1 22 fF, d1 160 fF, g2
  40 fF, d2 240 fF) in the top: S21 at 2.5 GHz at ss_hot 9.82 dB and NF at 2.5 GHz 4.78 dB
  (`signoff sim ... sparams/noise --corner ss_hot`, schematic with those loads), then 9.37 dB once
  Rd was in.
- Cause: the added d1 load and CBC (review L1, L2).
- Fix: CF 11.9 -> 10.5 um square (0.29 -> 0.23 pF) and CL1 24.8 -> 19 um square (1.25 -> 0.74 pF):
  S21 at ss_hot 11.35 dB, NF at most 4.31 dB, S11 at most -10.3 dB over the corners.
- Tried and not taken: fewer Cc1 units (10, 8, 6) won 0.1 to 0.2 dB at 2.5 GHz but cost 0.1 to
  0.3 dB of NF at 0.8 GHz, which L2 from 4.0 to 4.5 nH did not win back; 8 Cout units read the
  same S21 but lowered mu at 10 MHz to 1.0025 (ss_hot_rlow), so Cout stays at 12.

## 14. A filter capacitor pair vanished from the first bias draw
- Seen: LVS of bias (`signoff run signoff/bias.toml`) counted 3 MIM capacitors against the
  schematic's 5.
- Cause: Magic's gencell does not place a second copy of an identical generated cell on the spot
  of the first ("Can't place a cell on an exact copy of itself") and drops the instance silently.
- Fix: the second copy is generated at another box position before it is moved into place.

## 15. The GDS changed on every build
- Seen: two builds of the same script gave different GDS bytes.
- Cause: `gds nodatestamp yes` zeroes only the library's creation date; Magic still stamps each
  structure with the time of writing.
- Fix: the layout script sets those structure dates to 1970 after writing, so a build is
  byte-for-byte repeatable.

## 16. MIM columns of the couple block broke the metal-4 spacing rule
- Seen: Magic's full DRC on the first couple draw: met4.5b at every column gap.
- Cause: the bottom-plate contact strip on metal4 sat 0.2 um from the next column's top plate,
  under the 0.4 um spacing of wide metal4.
- Fix: 0.3 um more column pitch, with a metal3 fill joining the bottom plates across the gap;
  the top plates take their via4 on metal4 necks in the row gaps, since Magic allows no contact
  over the MIM contact layer.

## 17. The S-parameter tests used a five-port amplifier
- Seen: `tests/test_sparams.py` and the noise-pad test failed after the top gained its sixth pin
  vssin; the bench tests had been run only with the whole suite, which was not rerun then.
- Cause: the test cases `tests/cases/sp_twoports.sp` and `noise_pads.sp` stand in for blolad with
  its old port list, and the sparams bench now includes `$ROOT/benches/bonds.sp`.
- Fix: the test cases take the port vssin (their port-1 shunts return to it) and the test passes
  ROOT to ngspice.

## 18. Transient benches that read the wrong gain or IIP3
Schematic runs at tt unless named.
- function, tone level: at -40 dBm a tone, second-order products landed on the tones
  (1.6 = 2 x 0.8 GHz, 0.8 = 1.6 - 0.8 GHz) and their rectified part moved the bias: the gains
  read up to 0.05 dB off an AC run and moved 0.01 dB between the two windows. Fix: -60 dBm,
  which agrees with AC within 0.01 dB.
- function, step control: with the default tolerances ngspice took ~50 ps steps once the tones
  ran and read 0.6 dB low at 2.5 GHz. Fix: reltol 1e-5 with trtol 1 (~5 ps steps), within
  0.003 dB of fixed 2.5 ps steps from the operating point; tmax 10 ns keeps the ramp fast.
- function, settling: in ramp runs the supply current settled in ~1.8 us at tt and ~2.3 us at
  ff_cold; at 10 us it was within 0.15 % of its final value at every corner (d1 within 1.3 mV).
- twotone, level: IIP3 moved 0.06 dB from -30 to -40 dBm tones and 0.02 dB from -35 to -40 dBm;
  -35 dBm is 20 dB below the -15 dBm row, so the post's 15 dB back-off holds down to -20 dBm. The
  empty bins beside IM3 (1.35, 1.45, 1.95, 2.05 GHz) read at least 35 dB below it at both levels.
- twotone, sampling: tmax = tstep = 2.5 ps and linearize put the run on a uniform grid (error
  below 1.2e-4 of a tone at 2 GHz); 1 ps steps moved IIP3 by 0.0004 dB. The tones are plain SINs
  from zero phase at t = 0, in series, so no step is applied.
- kick: a port-2 kick filled the 15-20 ns window with Cout's first-order tail into the two
  50-ohm ends (about 2 ns), which is not a loop; the output stage's loops are kicked through g2.

## 19. The NF bench's Thevenin current leaked into stage 1's bias tee
- Seen: on the known linear network of `tests/test_nfbound.py`, the bench `nfbound` read CBC as
  349.4 fF against the network's 350 fF, and its linear model missed .noise by 0.002 dB where the
  network is exactly lumped.
- Cause: Zth at M1's gate was read with 1 A into the cut gate node in the same AC run that read
  stage 1's Y12; the node rose to about 50 V and 5 uA of it crossed the 1 mH feed into the
  gate's AC short, read as gate current.
- Fix: Zth is read with 1 mA (tools/nfbound.py, I_TEST): CBC 350.0 fF, linear model within
  5e-5 dB on the known network.

## 20. A model with the stages' third-order terms alone read IIP3 10 dB high
- Seen: the model fitted at tt by `make iip3-corners` (commit 793cffb, extracted core), its
  model.sp rerun in a scratch copy of that run folder with terms of params.inc set to zero:
  IIP3 -11.22 dBm with every Taylor term, -1.53 dBm with the second-order terms (a20, a11, a02)
  of both stages zero, -11.82 dBm with each stage's gate terms alone (a10, a20, a30; the drain
  terms zero); the transistors' two-tone gave -11.08 dBm in the same run.
- Cause: design review R6. Stage 1's second-order products at f2 - f1 and 2f reach g2 through
  Cc2 and mix there with the fundamentals (the cascade's 2 c2 b1 b2): with a20/a10 of about
  4 /V in both stages this term outweighs the stages' own a30. And d1 swings about -5 times g1,
  so the drain terms a11 vgs vds and a21 vgs^2 vds are as large as a20 and a30 (stage 1 at tt:
  a21 = 0.060 S/V^3 against a30 = 0.137).
- Fix: each stage's drain current is its Taylor series to third order in gate and drain voltage
  (nine terms from a DC grid about the bias), and the model runs as a device inside the
  amplifier's own netlist, so the network carries the second-order products: model against
  transistors within 0.17 dB at tt, ff_cold and ss_hot_rlow (doc/iip3_corners.md, commit
  793cffb, extracted core).

## 21. The first extraction of stage 1 held more at d1 and g1 than the allowance
- Seen: `signoff extract` of the first stage1 draw gave about 180 fF at d1 (M1's drain, the bottom
  plates of CF and Cc2) and 42 fF from g1 to d1, where the schematic's allowance had carried
  160 fF and about 35 fF (commit 72d4e71, its blocks/stage1.sp comments).
- Cause: the drawn drain straps and the MIM bottom plates facing d1.
- Fix: CF 10.5 -> 9.5 um square (0.23 -> 0.19 pF) and CL1 19 -> 17 um square (0.74 -> 0.59 pF), so
  that CBC and the load at d1 with the extraction stand where the allowance put them.

## 22. Wire inductance between the blocks took mu below 1 at two frequencies
- Seen: `signoff sim signoff/blolad.toml sparams --corner ff_cold --samples 0 --at lgnd=0.1n --at
  rgnd=0.05` with the top's inter-block wires as series L and R (commit 0268438, extracted core,
  wires at the design review's estimate of 1 nH/mm on met4 2 um): mu above 100 MHz 1.029; with the
  wires' resistance set to zero, 0.960 at 6.62 GHz and 0.822 at 15.5 GHz.
- Cause: at 6.62 GHz the d2 resonance (Lpk with the capacitance at d2), deepened by the d1 wire's
  inductance (design review D1); at 15.5 GHz the d1 and g2 wires' inductance, about 180 pH, in
  series with M2's input.
- Fix: Rd across Lpk from one leg (about 510 ohm) to two (about 255 ohm): mu above 100 MHz 1.128
  at ff_cold, at 0.2 dB of S21 at 2.5 GHz. The 15.5 GHz dip is held by the series resistance of
  the drawn d1 and g2 wires and M2's drawn gate resistance, which the top now carries.

## 23. A gate stopper inside stage2 broke the model's fit
- Seen: a trial with about 10 ohm of res_high_po legs in series at M2's gate inside stage2
  (`signoff sim signoff/blolad.toml model --corner ff_cold --samples 0`, trial copy, not
  committed): "go2: DC 3.597 mS and AC 3.706 mS differ by more than 1%".
- Cause: model/fit.py reads stage 2's conductances at the cell's gate port, which the stopper put
  behind a resistor.
- Fix: not taken; M2's gate resistance stays in the top, where the model's own top keeps it.

## 24. The linear NF model with RgM1 behind CF
- Seen: `make tests` on the known network (tests/test_nfbound.py) after stage 1's gate was split
  into g1 (CF) and g1m (M1): nf_lin_err 0.020 dB where the test allows 0.005.
- Cause: stage 1's lumped Y was read with RgM1 inside it, which missed Rg's phase on Y21.
- Fix: CF and Rg are taken off before the lumped values are read and Y is rebuilt with them; Rg's
  noise enters as a current pair: 5e-5 dB.

## 25. The model placed on the gate bus ahead of RgM1
- Seen: `signoff sim signoff/blolad.toml model --corner tt --samples 0 --schematic` with the split
  gate: model_s21 0.106 dB against 0.016 dB once mended.
- Cause: the model's device sat on g1, so RgM1 was left out of the model's input.
- Fix: model/bench.py puts the model on g1m, behind the top's RgM1.

## 26. Every via refused in the first core run
- Seen: `make layout` for the cell core (first draw): the log held the kit's "must be at least"
  for each via after the couple block, and the vias were missing from the GDS.
- Cause: draw_couple leaves Magic in `units microns`, so the kit's via procedures read the box
  of the next block in the wrong unit.
- Fix: `units default` before each block and `box values` in the script's own procedures; make
  layout now fails on a refused via.

## 27. The wider buses broke the wide-metal spacing rules
- Seen: `signoff run signoff/stage1.toml` after the vss bus was widened: met2.3a and met2.3b
  (metal2 over 3 um wide needs 0.28 um to its neighbours), the drain straps 0.17 um away.
- Cause: a bus over 3 um wide counts as wide metal.
- Fix: the drain straps start at the first drain strip, 0.71 um from the bus.

## 28. The star carried 7 mA on one via4 cut
- Seen: `make layout`'s printed check on the first core: the via4 from M2's source bus to the
  vss pin strap at 281 % of its limit.
- Fix: a via4 array of 16 cuts (18 %).

## 29. The model's gain folded back past P1dB
- Seen: design review D6, on the model fitted at tt (extracted core): its gain 15.0, 9.1 and
  16.8 dB at -17, -14 and -10 dBm against the transistors' 15.9, 14.2 and 10.5 dB; model P1dB
  -21.1 dBm against -20.3 dBm. Nothing held the model's compression.
- Cause: each stage's current was its Taylor series to third order, fitted over +-60 mV at the
  gates and +-0.2 V at the drains; at -20 dBm g2 already swings 0.13 V and d2 0.26 V, and a cubic
  turns up again outside its span.
- Fix: the series is taken in clamped voltages (u = x + O(x^5), so the terms at the bias and the
  IIP3 stay), with gate terms up to u^7 fitted over each stage's swing at the transistors'
  P1dB + 6 dB (model/swing.sp); beyond the clamps the current stops. The bench model runs
  benches/compress.sp on the transistors beside the model's sweep at every corner (rows
  model_p1db and model_gain_monotonic).

## 30. The model's noise was M1's channel alone, read at 1.6 GHz
- Seen: design review D7 (tt, extracted core): model NF 2.94, 1.73, 1.83 dB against `.noise`
  3.27, 2.16, 2.67 dB at 0.8, 1.6 and 2.5 GHz.
- Cause: RL1, RL2, Rd and M2 were noiseless in the model, and gamma1 was one reading at 1.6 GHz
  that folded about 15 % of the kit's flicker noise into the white term.
- Fix: each channel's drain noise is white plus kf/f^ef, fitted over the band from `.noise` of
  each cell's drain current (M on less M off); RL1, RL2 and Rd thermal; row model_nf against the
  transistors' benches/noise.sp at every corner.

## 31. The multi-point noise runs wrote empty spectra
- Seen: model/stages.sp with its noise runs widened from one point to the band: `wrdata
  onoise_spectrum` found no vector.
- Cause: after a `.noise` sweep of more than one point, ngspice makes the integrated-noise plot
  current; a one-point run leaves the spectrum current, so the old deck worked.
- Fix: `setplot previous` before each `wrdata`.

## 32. Eq. 10 was called a bound and landed on both sides of `.noise`
- Seen: design review D8: +0.26 dB above `.noise` at 0.8 GHz at tt and -0.08 dB below it at
  2.5 GHz at ss_hot_rlow_chigh (bench nfbound, extracted core).
- Cause: eq. 10 drops the (negative) cross term of the two parts of the input noise current and
  leaves out RL1 and stage 2, so it is an estimate; and the gate resistance sat inside Rn, where
  the w^2 C^2 term multiplied it.
- Fix: the lower bound is the input network with M1's drain noise referred exactly through stage
  1's measured Y and all after it noiseless (row nf_lower_bound, at most 0 dB above `.noise`);
  eq. 10 stays as the paper's estimate with Rn = gamma/gm1 and RgM1 as a series source term.

## 33. The datasheet's Miller numbers left out ro1
- Seen: design review D9: with gd = 9.38 mS at tt (RL1 || ro1 = 107 ohm) 1 + A is about 8, not
  13, and eq. 1 reads R 52 % high at 0.1 GHz, not 31 %.
- Cause: the derivation took ZL1 = RL1 || 1/(jwCL1) || Zin2, and its numbers were worked by hand.
- Fix: ZL1 holds ro1 (tools/miller.py); the bench nfbound prints gd, 1 + A, eq. 1's error and
  eq. 9's R and C2 at the band points, and the datasheet's stage-1 table is generated from it.

## 34. The planted CF fault went uncaught once the model bench ran the compression
- Seen: `make records` at 68751fc, `signoff run signoff/blolad.toml`: fault cf_plate failed
  ("no item of spec:iip3 went from pass to fail"); on the copy with CF strapped to d1 the bench
  model exited 1 at every corner, "the two smallest levels differ by -0.071 dB" (tt). The
  schematic's bench model failed the same way at ss_cold and one other corner (-0.053 dB).
- Cause: the compress sweep began at -35 dBm, where a stage with more gain than the extracted
  core's already compresses by more than the 0.05 dB that tools/compress.py allows between its
  two smallest levels; and any failed part of the bench took every figure with it, IIP3 too.
- Fix: the sweep begins at -41 dBm (eleven levels); a part of the bench that fails
  (compression, two-tone, noise) is named on stderr and leaves out only its own figures, so that
  its rows read as not measured and the others stand. `signoff run signoff/blolad.toml --only
  faults` on that change: both faults caught.

## 35. The off low-band branch took the main band's top-edge gain
- Seen: `signoff sim signoff/blolad.toml sparams --corner C` on the first-cut low band (62c259f),
  band 0, extracted core: S21 at 2.5 GHz 12.71 dB at tt (13.83 before the branch), 9.69 dB at
  ss_hot, below the 10 dB row; NF 4.74 dB at ss_hot (4.31 before).
- Cause: the deselected branch stands at d1 as CFb (12 × 12 µm, 0.30 pF), M1b's Cgd and drain
  junction (0.24 pF at 0.84 V) and its dummies (0.01 pF), on top of CL1's 0.59 pF; the top-edge
  gain goes as 1/(d1's capacitance).
- Fix: CL1 17 × 17 → 3 × 3 µm (0.02 pF); with CFb 12.5 µm the branch is 0.57 pF, within the
  0.59 pF it replaces (design review E1). S21 at 2.5 GHz 13.77 dB at tt, 10.97 dB at ss_hot
  (57c934a); NF 4.30 dB at ss_hot.

## 36. The low-band match stayed at -7.8 dB with its Miller R above the source
- Seen: same runs, band 1: S11 at rfin_lb -7.8 dB at tt, -6.20 dB at ss_hot_rlow; sweeps of
  L1b, C1b, L2b and Cc1b gave no S11 below -8 dB at tt without NF above 4.3 dB.
- Cause: with CL1 at 0.59 pF and CFb 12 µm, the Miller R at g1b was 59 ohm at tt (66 ohm at
  ss_hot_rlow; a short run with the ladder replaced by a wire). With L2b kept short for noise the
  series branch stays capacitive in the band, and the ladder works as a shunt-L, series-C section,
  which steps resistance down only.
- Fix: CL1 3 µm and CFb 12.5 µm (E1's budget) give R 45 ohm and C2b 3.4 pF at tt (51 ohm, 2.6 pF
  at ss_hot_rlow); then L1b 62 nH, C1b 0.55 pF, L2b 20 nH, Cc1b 23.6 pF: S11 -9.1 dB at tt,
  -6.6 dB at ss_hot_rlow (the corner spread of C2b, 2.6 to 4.3 pF, sets the worst).

## 37. Low-band NF 4.90 dB at ss_hot, 0.1 dB from the row
- Seen: noise bench, band 1, first cut: NF at 0.4 GHz 4.09 dB at tt, 4.90 dB at ss_hot,
  4.88 dB at ss_hot_rlow.
- Cause: the coils' fixed loss (Q = 2.5 at 0.4 GHz) adds 1.6 to 1.8 dB (the same ladder with
  lossless coils: 2.5 dB at tt); L1b's shunt loss falls as its inductance rises (Rp = 310 ohm at
  43 nH).
- Fix: L1b 62 nH (Rp 450 ohm) with C1b 0.81 → 0.55 pF to keep their resonance above the band
  (0.86 GHz), and the lower Miller R of note 36: NF 3.93 dB at tt, 4.68 dB at ss_hot.

## 38. Isolation 35 dB: the gate shunts returned to stage 1's ground
- Seen: sparams, both bands: isolation 35.2 and 36.5 dB at tt, 33.8 dB at ss_hot (band 0),
  against the 40 dB target; shunts of twice the width (20 × 4 µm) moved it by less than 1 dB.
- Cause: Ta and Tb had their sources on vss (stage 1's ground, M1's source): the deselected
  ladder's current ran through stage 1's ground strap (82 pH, 0.79 ohm) and drove the selected
  device's source.
- Fix: each shunt returns to its own input's ground pin (Ta to vssin, Tb to vssin_lb), as the
  plan has it: isolation 44.1 and 46.4 dB at tt, 39.1 and 42.2 dB at ss_hot (119a49b). The off
  CFb no longer returns to M1's source as CL1 did: main-band S21 at 2.5 GHz 0.13 dB lower.

## 39. ctl's switch fingers shorted source and drain bars (m2 spacing)
- Seen: `signoff run signoff/ctl.toml`, drc: 525 of met2.2 in the switches and pull-downs.
- Cause: the kit's via1_draw grows m2 0.05 um north and south of its box; with the source and
  drain vias reaching the bars' inner edges at ±0.07 um the two bars came 0.04 um apart. The
  same growth on via2 at the net lines, and via4's on a 2 um strap, left m2 and m5 slivers.
- Fix: bars at ±0.12 um with the vias 0.05 um inside them; straps wider than the via's own metal.

## 40. The core's outline lost its height
- Seen: `make layout` printed "core: 273.7 x 99.2 um" once branch_lb was placed.
- Cause: the landing strap's level was stored in `yl`, the name that holds the couple's lower edge.
- Fix: its own name (`ylg`).

## 41. New straps against the via4 growth of the old ones (m5 spacing in the core)
- Seen: `signoff run signoff/core.toml --only drc`: met5.2 at the top strap and at CF's landing,
  met4.2 and met3.2 beside ctl's vss and vdd stacks.
- Cause: RL1's vdd stacks grow m5 0.06 um above the top strap, so a channel strap 1.6 um above its
  drawn edge is too close; Ta's strap was 0.12 um shorter than the landing pad (a notch); the vss
  and vdd stacks onto ctl's lines were widened for via4 down through m3, into the next lines.
- Fix: the channel strap 2 um above, Ta's strap as tall as the pad, via3 on the line's own width
  with only m4 and m5 widened, and the vdd stack moved off the band strap.

## 42. CL1 at 3 um left the core's placement stale (LVS: d1, g1 and vdd merged)
- Seen: `signoff run signoff/core.toml` after CL1 17 → 3 µm: lvs "18 nets in the layout, 20 in
  the schematic", d1, g1 and g1b unmatched, vdd holding MIM plates and transistor terminals; ctl's
  m3 lines lay 1.8 µm into Cc2's bottom plate.
- Cause: ctl is placed from CF's landing and d1b from CL1's right side, both 14 µm lower with the
  small CL1: ctl sank over Cc2 and the couple's ring (its vss line stopped short of its via to
  stage 1's strap), and d1b's straight m4 drop crossed CF's top plate and RL1's fourth vdd stack.
- Fix: ctl's g1 strap 22 → 8.8 µm in the cell (the cell above the couple's ring); d1b from CF's d1
  strap (via3) up between RL1's third and fourth vdd stacks and along the channel into M1b's drain
  drop.

## 43. New straps in the core: m3 and via2 spacing
- Seen: `signoff run signoff/core.toml`, drc: met3.2 and m3.3cd at ctl's vss via, below CF's d1
  strap and at vssin_lb's channel strap; via2.2 where the d1 wire meets CL1's via2.
- Cause: a via box as wide as its line grows past it by the cut grid (a notch); the d1 wire's m3
  ended 0.2 µm under CF's wide d1 strap, and its via2 abutted CL1's with another cut grid; the
  channel strap was over 3 µm wide (0.4 µm rule) 0.35 µm from g1b's line.
- Fix: vias inside their line, the d1 wire 0.4 µm below the strap and its via2 0.2 µm from CL1's,
  channel straps under 3 µm wide.

## 44. branch_lb's Miller R at ff_cold below its block row
- Seen: `signoff run signoff/branch_lb.toml`: zin_lb_re 26.6 ohm at ff_cold (row 30 to 70 ohm);
  on the schematic 29.6 ohm at ff_cold, 34.8 at tt, 39.2 at ss_hot_rlow.
- Cause: CFb 12 → 12.5 µm and CL1 3 µm lower the Miller R on purpose (note 36: 45 ohm at tt in the
  top, 0.4 GHz), and gm is highest at ff_cold; the extraction adds CFb's plate-to-plate term and
  the drain bus, about 3 ohm less.
- Fix: open. The sizes and the row are the circuit's: the row's lower limit follows note 36's
  target, or CFb and CL1 go back; the layout draws the schematic's sizes.
- Closed: the d1 trim in ctl (6af6df4: Ctrim 0.2 pF switched to vss in band 1) with CFb 11 µm,
  both drawn (lb-layout3): zin_lb_re 32.1 ohm at ff_cold, 38.3 ohm at most over the corners.

## 45. The top's wires lagged CFb's change
- Seen: `make layout` at 6af6df4 (CFb 12.5 → 11 µm): lad, vdd, vssin, g1b, vf1b and vssin_lb
  printed other lengths and values than blocks/blolad.sp held (vdd 190.1 against 191.6 µm, g1b
  1.86 against 1.88 ohm).
- Cause: the narrower branch_lb moves the core's left edge (its tie ring) 1.5 µm right and its
  channel drops with it; the straps to the left edge and along the channel shorten, and the top
  was not updated from the print.
- Fix: those six wires as printed, beside the new d1 trim strap (Lwd1t, Rwd1t, Cwd1t).

## 46. The band switch back to the main band took more than 10 us
- Seen: `signoff sim signoff/blolad.toml band_switch --corner tt --at band=0,1` (first cut, schematic
  low-band cells, extracted core): S21 at 1.6 GHz 0.166 dB off its settled value 10 us after the
  edge to band 0 (2.72 dB at 5 us); 0.024 dB to band 1.
- Cause: the newly selected gate charges through Rb1 (20 kohm), the feed switch and Rf1 (29 kohm)
  into Cc1 (30 pF) and the Miller capacitance at the gate: about 1.8 us, and the gate must come
  within about 5 mV of its bias (design review E3). Cc1 and Rf1 set the main band's match and noise.
- Fix: Rb1 and Rb2 21 -> 14 um of res_high_po (13.5 kohm; the filters' corner 3 -> 4.7 MHz with
  Cb unchanged): 0.074 dB at 10 us to band 0, 0.008 dB to band 1.

## 47. ctl's inverter slowed the model's block simulations at ff_cold to minutes
- Seen: `signoff sim signoff/blolad.toml model --corner ff_cold --samples 0`: 369 s of CPU against
  171 s at tt, the low band's stage-1 block simulations most of it.
- Cause: with the whole of ctl in the stage-1 block simulations, its inverter held at band = 1 made
  every DC point at ff_cold fall back to gmin stepping under ngbehavior=hsa.
- Fix: the block simulations take only ctl's elements on the gate buses (model/bench.py,
  ctl_shunts), their gates at the band's rails; the shunts' conductance moves about 1 %.

## 48. Two noise lines broke the NF bound's bench
- Seen: bench nfbound at tt after benches/noise.sp took a line per band: "the noise deck needs one
  'noise v(out) ...' line".
- Cause: tools/nfbound.py copied the noise bench's one analysis line into its own decks.
- Fix: it takes the line whose sweep spans the main band, and fails unless the run selected band 0.

## 49. The band pin read as an inner net in the model's amplifier deck
- Seen: bench model, model/amp.sp: "RHS invalid" at the operating point.
- Cause: the deck read v(xd.band); band is a port of the top, so its net lives in the deck.
- Fix: v(band).

## 50. A field name in a comment was filled in
- Seen: bench model: "unknown subckt" in model/stages.sp.
- Cause: a comment held the @STAGEONE@ field, which the bench fills with instance lines.
- Fix: no field names in comments.

## 51. A heavy low-band stand-in took the NF bound test's power
- Seen: tests/test_nfbound.py: the planted "no cross term" referral no longer rose above .noise
  (-0.029 dB) once the known network held a low-band branch with the real 0.45 pF on d1.
- Cause: the stand-in's capacitance raised .noise of the known network as much as the slip did.
- Fix: a lighter stand-in (0.11 pF); nf_lower_minus_noise_db of the known network -0.3742 ->
  -0.3864.


## 52. The model bench could not read the top with the low band's drawn wires
- Seen: tests/test_model_fit.py and bench model: "cannot read the instance of ctl: Xctl bandc vb1
  vf1s vf1b g1t g1bt d1 vdc gs1 vssinc vssinbc ctl"; then model/view.py: "band is used inside the
  top".
- Cause: model/bench.py took ctl's old eight ports and required stage1, branch_lb and ctl to share
  d1, the gate buses and vss by name; the top now joins them through drawn wires, ctl gained d1
  (the trim) and its shunts' returns vssin and vssin_lb, M1b has its own ground glb, and the band
  line has a wire.
- Fix: the cells joined by name or through one drawn wire (series L and R); the stage-1 block
  simulations hold ctl_load (the shunts, their returns on ground, and the d1 trim with its switch
  at the band's rail); the low band's model on glb, its bias read against it; the band line's wire
  left out of the model's top.

## 53. The model read S21 0.2 dB high on the new top
- Seen: bench model at tt, schematic: s21_err_db 0.044 -> 0.21 dB (model high at every frequency,
  0.27 dB at 0.8 GHz), s21_lb_err_db 0.073 -> 0.15 dB, with every fitted value as before.
- Cause: the model returned RL1's current and the deselected bus's shunt current to stage 1's
  source net, so its ground strap (82 pH, 0.79 ohm) carried 0.038 A per volt of gate drive at
  1.6 GHz against the transistors' 0.056: too little degeneration. The old top hid it: with an
  ideal strap that model read 0.13 dB low.
- Fix: blolad_amp's terminals sup1 (RL1 to stage 1's supply net) and sx (the shunt to its own
  return strap): 0.006 dB at tt, the low band 0.049 dB.

## 54. Every extracted bench stopped at ctl: no d1 on the drawn cell
- Seen: `signoff sim signoff/blolad.toml nfbound --corner tt --samples 0` at 6af6df4: "ctl can't
  be extracted: the port d1 has no label on a drawn shape of the top cell".
- Cause: the d1 trim went into ctl's schematic first (6af6df4); its layout came later.
- Fix: drawn on lb-layout3 (848c2de). Until that is merged, the model's branch runs on the
  schematic; main with it runs extracted.

## 55. The extracted branch_lb failed the model's split
- Seen: bench model on the extracted core: "branch_lb_stage would need lad".
- Cause: branch_lb as drawn holds 0.12 fF from d1 to lad, and the split put every element on d1 in
  the fit's part, whose block simulations have no input.
- Fix: the extraction's capacitors from d1 or M1b's gates to the input or the feed stay netlist
  elements in branch_lb_feed; ctl_load takes capacitors to ctl's DC ports (vdd, vb1, the feeds)
  to vss.

## 56. The function bench read an unsettled bias after the band switch came in
- Seen: `signoff sim signoff/blolad.toml function --samples 0`, every corner but one: "not settled:
  the gains move by 0.0072 dB between windows (at most 0.005 dB)" at tt; before the low band the
  same bench moved 0.0002 dB.
- Cause: the bench's reference is a current source that is live at the transient's initial
  operating point, where the supply is still 0 V. Before, M1's gate took the reference's level
  there through Rf1 and started settled; now the feed switch Sa is off until ctl's inverter has a
  supply, M1's gate starts from 0 V and charges through Rb1, Sa and Rf1 into Cc1 with about
  1.5 us: 1.3 mV low at 10 us, 0.15 mV at 14 us.
- Fix: the tones start 20 us after the ramp (benches/function.sp, tools/spectrum.py TONES_ON);
  the settling check between the two windows stays at 0.005 dB.

## 57. A ground sweep with a whole corner missing was written as a record
- Seen: `make records RECORDS=ground-sweep` at b226250 ended with exit 0 and a doc/ground_sweep.md
  that had tt alone: every ff_cold run had been killed (ngspice exit code -9, the machine out of
  memory with ten record clones and CI at once), and that corner's values.csv held its header
  only.
- Cause: tools/simtable.py read all the files as one list of records and failed only when the
  whole list was empty.
- Fix: each file must hold a record (tests/test_simtable.py); the sweep was run again.
