Design review
=============

Each finding of the design reviews, with its failing case, its severity, the fix (or the reason
for none) and the test or run that covers it today. Severity: *high* where a binding row would
fail, *medium* where a row would pass for the wrong reason or without margin, *low* for an error in
the plan that no row would show. Figures named "extracted" are from the extracted core (couple, stage1,
stage2, bias, branch_lb and ctl from their layouts, the ladders and coils schematic), the low band's
branch present and off in the main band's rows. Worst figures over the six corners in the
"covered by" column are those of ``make results`` at commit b226250 (``doc/results.md``); per-corner figures of the benches
``nfbound`` and ``model`` are in the datasheet's generated tables from the same run.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A ladder with its -3 dB points on the band edges gives S11 = -3 dB at 0.8 and 2.5 GHz.
     - high
     - Return-loss point on the edges (Omega = 0.62), then L1 11.3 nH and C1 0.81 pF against the corners.
     - Row ``s11`` at every corner; ``sparams`` has both edges as points. Extracted: S11 at most -10.26 dB (ss_hot_rlow).
   * - R2
     - Stage 1's pole is pinned inside the band by the match, so S21 tilts down across the band
       (about 7 dB at tt, extracted) and the top edge sets the gain.
     - high
     - S21 budgeted from 2.5 GHz; gm1, gm2 raised, Lpk 6.8 nH; CF and CL1 re-centred on the layout
       loads.
     - Row ``s21`` at every corner, ss_hot_rlow_chigh included; README shows 0.8, 1.6 and 2.5 GHz. Extracted: S21 at least 10.50 dB (ss_hot, at 2.5 GHz); at tt 20.90, 17.03 and 13.28 dB at
       0.8, 1.6 and 2.5 GHz.
   * - R3
     - Eq. 1 used outside its range misses the Miller resistance and C2.
     - medium
     - Sizes and the model use eq. 9 with Cpi1 in parallel.
     - ``tests/test_miller.py`` (eq. 9 against ngspice AC of ``tests/cases/miller_stage1.sp``); row
       ``model_s21`` at every corner (bench ``model``: at most 0.033 dB, ss_hot_rlow, extracted
       core); ``tests/test_miller.py`` also with ro1 (D9).
   * - R4
     - Coil loss at 0.8 GHz was half counted and never cascaded: NF near 4.9 dB at 85 C.
     - high
     - L1 11.3 nH, Rf 29 kohm, M1 at gm/Id 13; the source resistor held at 290 K.
     - Row ``nf`` at every corner. Extracted: NF at most 4.49 dB (ss_hot).
   * - R5
     - The corners did not bound gain, match or noise.
     - high
     - Five locked corners plus ss_hot_rlow_chigh; the other crossings run once.
     - ``signoff/blolad.toml`` corners; ``make crossings`` (``doc/crossings.md``).
   * - R6
     - The model's IIP3 left out the cascade's second-order term and was never held against the
       transistors.
     - medium
     - The model carries each stage's Taylor terms to third order in gate and drain voltage inside
       the amplifier's own network, so the second-order products of stage 1 mix in stage 2; with
       the third-order terms alone it read IIP3 about 10 dB high (``doc/failures.md`` 20).
     - Row ``iip3`` (model, every corner) and ``iip3_schematic`` (two-tone at tt; extracted
       -10.83 dBm); ``make iip3-corners`` (``doc/iip3_corners.md``): the model within 0.13 dB of
       the transistors' two-tone at tt, ff_cold and ss_hot_rlow; fault ``cf_plate``.
   * - R7
     - mu falls below 1 near stage 2's drain resonance.
     - high
     - Rd, about 500 ohm across Lpk, in stage 2.
     - Rows ``mu`` and ``mu_ground`` at every corner. Extracted: mu at least 1.006 (ss_hot_rlow), 1.006 with the ground bonds too.
   * - R8
     - mu > 1 does not prove that the terminated amplifier has no unstable pole.
     - high
     - Bench ``kick``: real-edge kicks at port 1, g1 and g2.
     - Rows ``stability`` and ``stability_ground`` at every corner. Extracted: ringing at most -84.6 dB (ss_hot), -85.4 dB with the ground bonds.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Each drawn block would pass its own row while the joined amplifier misses S21 at 2.5 GHz.
     - high
     - Every drawn block's ``[[cell]]`` in ``signoff/blolad.toml`` has ``layout`` and
       ``parasitics = "c"``: every locked row runs on the extracted core, only the ladder and coils
       schematic.
     - Every locked row in ``signoff run signoff/blolad.toml``. Extracted: every transistor row met at every corner.
   * - C2
     - Slow, hot, res low and cap high, suspected to be the least top-edge gain, was never
       simulated.
     - high
     - A sixth corner ``ss_hot_rlow_chigh``.
     - Every row at that corner. Extracted there: S21 10.77 dB, S11 -12.27 dB, NF 4.32 dB, mu 1.010
       (``make results``); ss_hot, not this crossing, turned out the least S21 (10.50 dB).

Errors in the plan found while building
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Eq. 1 reads R 31 % high already at 0.1 GHz (Cpi1 in series, a missing A/(1 + A)).
     - medium
     - Eq. 9 with Cpi1 in parallel.
     - ``tests/test_miller.py``.
   * - P2
     - C2 from eq. 9 moves about 4 times across the band, not a constant 3.1 pF.
     - medium
     - The ladder is tuned on the whole network.
     - Row ``s11`` at every corner.
   * - P3
     - L2's NF term at 0.8 GHz was budgeted at 0.3; it is 0.18.
     - low
     - Budget corrected in the plan.
     - Row ``nf``; ``tests/test_miller.py`` (coil terms against .noise of a linear network).
   * - P4
     - The NF bound cannot equal ``.noise`` per frequency: on the plan's linear network eq. 10 sat
       0.3 to 1.6 dB above it.
     - medium
     - The bound is compared as a bound (within 2 dB at both edges), the linear-model NF point by
       point.
     - Rows ``nf_bound`` and ``nf_linear`` (bench ``nfbound``) at every corner;
       ``tests/test_nfbound.py``.
   * - P5
     - The bias settles through Cc1, Rf1 and Rb1 in 1.5 to 2.2 us, not through its RC filter.
     - medium
     - Benches read the bias 10 us after the supply ramp.
     - Bench ``function`` (its two windows must agree within 0.005 dB); bench ``power`` averages
       over 14 to 15 us.
   * - P6
     - P4 has the NF-bound check fail where ``.noise`` beats the bound. On the extracted amplifier
       eq. 10 lies below ``.noise`` at 2.5 GHz at ss_hot, ss_hot_rlow and ss_hot_rlow_chigh (by
       0.20, 0.18 and 0.24 dB in its form with Rg as a series source term, D8), since stage 2's
       noise, which eq. 10 leaves out, outweighs the cross term that it overstates there.
     - low
     - The check follows L5: the bound within 2 dB of ``.noise`` at both edges, its sign printed.
     - Row ``nf_bound``; bench ``nfbound`` prints ``nf_bound_minus_noise_0g8_db`` and ``_2g5_db``.
   * - P7
     - The model's input noise 4kT(gamma/gm1 + Rg) has no flicker part, but the kit's drain noise
       still carries one at 0.8 GHz: the effective gamma is 1.72 there against 1.50 at 2.5 GHz (tt).
     - medium
     - The NF-bound bench and its linear model take M1's drain noise from block simulations at each
       band point, flicker included; the Verilog-A model's gamma1 is read at 1.6 GHz, and no
       noise figure is taken from the model.
     - Bench ``nfbound`` prints ``gamma`` at both edges; row ``nf_linear``.

Review of the layout, model and NF-bound plan
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The node loads of a first draw take S21 at 2.5 GHz at ss_hot from 10.87 to 9.5-9.8 dB.
     - high
     - Loads put into the top first (9.82 dB seen), then CF 0.29 -> 0.23 pF and CL1 1.25 -> 0.74 pF;
       once drawn, the extraction carries the loads and CF 0.19 pF, CL1 0.59 pF are re-centred on
       it (``doc/failures.md`` 13 and 21).
     - Row ``s21`` on the extracted core at every corner. Extracted: S21 at 2.5 GHz at ss_hot 10.50 dB.
   * - L2
     - The input shunt raises NF at 2.5 GHz: ss_hot 4.12 -> 4.8 dB there.
     - high
     - The same re-centring; NF checked at every band point.
     - Row ``nf`` on the extracted core at every corner. Extracted: NF at most 4.49 dB (ss_hot).
   * - L3
     - M1's gate resistance (2.3-3.9 ohm) is invisible to a capacitance-only extraction and to
       .noise.
     - medium
     - The top carries M1's drawn gate resistance as a series resistor at g1, from the figure that
       the layout script prints.
     - Row ``nf`` with ``RgM1`` in ``blocks/blolad.sp``. Drawn with gates contacted at both ends: 1.02 ohm with the poly necks (``make layout`` prints it; row D5).
   * - L4
     - 20 pH between the IP's vss and the ports' ground gives mu 0.91; 1 nH oscillates.
     - high
     - The ladder's shunt returns to its own pin ``vssin``; the vss pad lands on M2's source and the
       other blocks reach it in a star; Rd across Lpk.
     - Rows ``mu_ground`` and ``stability_ground`` at every corner (0.1 nH and 50 mohm in each
       bond); ``make ground-sweep`` (``doc/ground_sweep.md``). Extracted: mu_ground at least 1.006, ringing -85.4 dB; the largest bond inductance that keeps
       mu above 1 is 0.4 nH at tt and 0.25 nH at ff_cold (the next steps, 0.5 and 0.3 nH, miss).
   * - L5
     - The NF-bound check as first written could not pass or fail for the right reasons.
     - medium
     - Like with like: the bound on the extracted input network, the linear model within 0.3 dB,
       the bound within 2 dB at both edges.
     - Rows ``nf_linear`` (at most 0.021 dB off, ss_hot_rlow) and ``nf_bound`` (at most 0.57 dB off,
       ss_hot_rlow_chigh) at every corner, bench ``nfbound`` (``signoff sim`` at each corner, extracted core);
       ``tests/test_nfbound.py`` with the planted bugs ``nfbound_cap2`` and ``nfbound_edges``.

Review of the drawn core
------------------------

Findings on the signed-off design, read with its layout, its model and its NF bound. Figures of
D6 to D9 in the "covered by" column are from ``make records`` at commit b226250 (``signoff run
signoff/blolad.toml``, extracted core); those in the failing cases are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The wires between blocks carried capacitance only, with no drawn assembly to fix their
       lengths; with 1 nH/mm on the top's own lengths, mu_ground at ff_cold fell to 0.991.
     - high
     - The cell ``core`` draws the four blocks and their wires; the top takes each wire's and
       strap's R, L and C as ``make layout`` prints them; Rd across Lpk halved to about 255 ohm
       for the d2 resonance, and M2's drawn gate resistance in the top (``doc/failures.md`` 22).
     - Rows ``mu_ground``, ``stability_ground`` and ``mu_margin`` (mu at least 1.02 from
       100 MHz to 20 GHz with the bonds, every corner) in ``signoff/blolad.toml``; row
       ``s21_2g5`` on the whole extracted core in ``signoff/core.toml``; ``make ground-sweep``.
   * - D2
     - The drain buses exceeded the kit's current density: d2 3.5 mA/um of met2 at ff_cold
       against 2.8; the d1 bus and the via1 array onto the load heads near 97 %.
     - high
     - Drain buses 3 um (d1) and 4 um (d2) of met2, vss buses 3.4 um, via arrays sized for the
       current at ff_cold; ``make layout`` prints each bus and array against its limit.
     - ``make layout``'s printed check: the most loaded is stage 2's vss bus at 74 %.
   * - D3
     - The core had no boundary: pk a small label mid-bar, vdd and vss labels with no strap, no
       area, no fill blockage over the RF nodes.
     - medium
     - Pins at the core's edge on straps sized for their current (pk 4.4 um of met5 for 7 mA),
       fill blockage over lad, g1, d1, g2, d2 and rfout, the area in the README
       (273.7 x 197.2 um).
     - DRC and LVS of the whole core (``signoff/core.toml``).
   * - D4
     - 18 of M1's 207 and 16 of M2's 169 fingers sat at a diffusion edge; the replica sat about
       150 um from the stages.
     - medium
     - A dummy finger at each row end of M1 and M2, gate and outer strip on vss; the bias
       block beside the stages, in their orientation (about 45 um from M1).
     - LVS of stage1, stage2 and core; bench ``bias_currents`` on the extracted bias block.
   * - D5
     - The drawn gate resistance left out the poly neck (1.0 ohm, not 0.90), and RgM1 sat in
       series with CF's landing.
     - low
     - The printed Rg counts the neck (M1 1.02, M2 1.21 ohm); stage1 has CF's landing as its own
       port, so RgM1 sits between the bus and the fingers with CF ahead of it
       (``doc/failures.md`` 24, 25).
     - Row ``nf``; benches ``nfbound`` and ``model`` read RgM1 behind CF.
   * - D6
     - The model's compression was never checked and folded back: fitted over +-60 mV at the gates
       and +-0.2 V at the drains, its gain at -17, -14, -10 dBm read 15.0, 9.1, 16.8 dB against
       the transistors' 15.9, 14.2, 10.5 dB (tt).
     - high
     - Each stage's series in clamped voltages with gate terms up to u^7 fitted over the swing at
       P1dB + 6 dB (``model/swing.sp``); beyond the clamps the current stops
       (``doc/failures.md`` 29).
     - Rows ``model_p1db`` (model P1dB within 1 dB of the transistors' ``benches/compress.sp``,
       run in the same folder; at most 0.047 dB, ss_cold) and ``model_gain_monotonic`` (the model's gain
       never rises with drive up to P1dB + 5 dB), every corner; ``tests/test_model_fit.py``.
   * - D7
     - The model's noise was partial: RL1, RL2, Rd and M2 noiseless, gamma read at 1.6 GHz only;
       model NF 2.94, 1.73, 1.83 dB against ``.noise`` 3.27, 2.16, 2.67 dB (tt).
     - medium
     - Every noise source of the two stages in the model: each channel white plus a fitted
       flicker term over the band, RL1, RL2 and Rd thermal; the gate feeds, RgM1, RgM2 and the
       coils as netlist elements (``doc/failures.md`` 30, 31).
     - Row ``model_nf`` (model NF against the transistors' ``benches/noise.sp`` at every point
       from 0.8 to 2.5 GHz, every corner; at most 0.023 dB, ss_hot); ``tests/test_model_fit.py`` runs each
       noise source of the compiled model.
   * - D8
     - Eq. 10 was called a bound but landed on both sides of ``.noise`` (+0.26 dB at 0.8 GHz at
       tt, -0.08 dB at 2.5 GHz at ss_hot_rlow_chigh), and the gate resistance sat in Rn under
       the w^2 C^2 term.
     - medium
     - The lower bound: the input network with M1's channel noise referred exactly through stage
       1's measured Y, everything after it noiseless. Eq. 10 stays as the paper's estimate, with
       Rn = gamma/gm1 and RgM1 a series source term; the datasheet names each, and the plot
       shows both (``doc/failures.md`` 32).
     - Row ``nf_lower_bound`` (bound - ``.noise`` at most 0 dB over the band, every corner; at
       most -0.18 dB, ff_cold); row ``nf_bound`` unchanged; ``tests/test_nfbound.py`` (a hand-worked network,
       and a referral without its cross term that lands above ``.noise``).
   * - D9
     - The datasheet's Miller numbers left out ro1: 1 + A about 8, not 13; eq. 1 52 % high at
       0.1 GHz, not 31 %; C2 falls by about 1.9 across the band, not 4.
     - low
     - ZL1 = RL1 || ro1 || 1/(jwCL1) || Zin2 in ``tools/miller.py``; the numbers in the text come
       from the bench's printed stage-1 table (``doc/failures.md`` 33).
     - The datasheet's generated stage-1 table (bench ``nfbound``: gd, RL1 || ro1, 1 + A,
       eq. 1's error, eq. 9's R and C2 at 0.8, 1.6 and 2.5 GHz, eq. 12's corner);
       ``tests/test_miller.py`` against an ngspice run with ro1 (``tests/cases/miller_ro1.sp``).

Review of the low-band plan
---------------------------

Figures named "extracted" come from the extracted core with the low band's cells drawn (couple,
stage1, stage2, bias, branch_lb and ctl from their layouts; the ladders and coils schematic),
``make results`` at the commit that ``doc/results.md`` names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With its gate held only through Rf, the deselected low-band branch is a resonant trap at d1
       inside the main band: isolation 19.6 dB at 1.55 GHz, S11 -7.2 dB, S21 at 1.6 GHz 1.1 dB
       down (first-cut review run, tt).
     - high
     - ctl's gate shunts Ta and Tb hold the deselected gate at its own input's ground (on stage
       1's ground the deselected ladder's current ran in M1's source strap: 35 dB,
       ``doc/failures.md`` 38); the off branch then stands at d1 as CFb, Cgd1b and Cdb1b, in
       place of most of CL1 (17 -> 3 um, note 35); a d1 trim switched in for the low band keeps
       its Miller R (note 44).
     - Rows ``isolation`` and ``isolation_lb`` (at least 20 dB, every corner; extracted at least
       38.9 and 43.8 dB, ss_hot), ``open_short_*`` (the deselected input open or shorted; S11 at
       most -10.25 and -7.10 dB), and every main-band row with the branch present, extracted (S21
       at least 10.50 dB, ss_hot).
   * - E2
     - The prototype low-band ladder (L1b 11 nH, L2b 17 nH) misses the noise row: 6.65 dB at
       0.4 GHz at tt, the coils' Q only 2.5 there.
     - high
     - The ladder centred on noise first: L1b 62 nH (Rp 450 ohm at 0.4 GHz), C1b 0.55 pF, L2b
       20 nH, Cc1b 23.6 pF (note 37).
     - Row ``nf_lb`` (at most 5 dB, every corner; extracted at most 4.58 dB, ss_hot); rows
       ``s21_lb`` (at least 16.64 dB) and ``s11_lb`` (at most -7.10 dB, ss_hot_rlow).
   * - E3
     - The band switch's settling was put at 0.9 us; the newly selected gate charges through
       Rb1 + Rf into its coupling capacitor, 1.5 us and more, and a first-cut run took 8.8 us.
     - medium
     - Rb1 and Rb2 13.5 kohm (was 20, the filter corner 4.7 MHz); Cc1b no larger than the
       match needs; 40 um feed switches (note 46).
     - Row ``band_switch`` (S21 within 0.1 dB of settled 10 us after the edge, both directions,
       tt; extracted 0.071 dB to band 0, 0.026 dB to band 1), bench ``band_switch``.

A new user's first run
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``make bench`` on a fresh clone failed: it never built the layout.
     - high
     - Every make target builds what it needs.
     - ``.ci/run`` on a clean clone; ``make bench`` run on a fresh clone with an empty HOME.
   * - U2
     - With PDK_ROOT unset or wrong, Magic looked under HOME and the user saw only
       "layout: couple failed".
     - medium
     - The Makefile exports PDK_ROOT (default ``/opt/pdk``) and stops with one line when the kit
       or a tool is missing.
     - ``make bench`` with ``PDK_ROOT=/nokit`` and with ngspice off PATH, on a fresh clone.
   * - U3
     - No file held the product as simulated; a user's deck could take only the schematic
       blocks, which read about 1.8 dB high in S21 and 5 dB better in S11 at 1.6 GHz.
     - medium
     - ``make netlist`` writes the extracted top as one file; the README says how to use it.
     - ``make netlist-check`` (S21 at 1.6 GHz from that file against the bench sparams);
       ``tests/test_netlist.py``.
   * - U4
     - The README's first screen did not say how to run the IP, how long the main job takes,
       what it gives at tt, where mu's worst falls, or what signoff's "on the schematic" means.
     - low
     - A first screen with the block diagram, the two commands, the main job's time and a table of
       typical figures; mu's least at 10 MHz beside its least above 100 MHz.
     - Read on a fresh clone.
