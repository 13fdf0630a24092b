* Linear small-signal first stages for the input-impedance check of tools/miller.py (eq. 9 of
* "Design Trade-offs and Limitations of a LC-Ladder and Capacitive Feedback LNA", section 4).
* Every element is ideal and linear: the networks stand for the equations, not for the kit.
* Port g1 is the gate; the test drives it with a 1 V AC source and reads Zin = V/I.

* Stage 1 loaded by RL1 || CL1 || ZIN,2, where ZIN,2 is eq. 8's second stage built exactly:
* Rpi2 and Cpi2 to ground, and Cmu2 to a copy of a drain node d2 that gm2 drives into L3 alone,
* v(d2) = -jw gm2 L3 v(g2); the unity-gain copy keeps Cmu2's current out of d2, so the gate sees
* 1/Rpi2 + jw (Cpi2 + Cmu2) - w^2 gm2 L3 Cmu2 and nothing else (the Miller form of eq. 8).
.subckt miller_stage1 g1 vss params: gm1=60m rl1=250 cl1=1.3p cpi1=0.45p cbc=0.35p
+ rpi2=25k cpi2=0.3p cmu2=0.05p gm2=55m l3=3n
Cpi1 g1 vss {cpi1}              ; the gate's own capacitance, in parallel with eq. 9
Cbc g1 d1 {cbc}                 ; CBC = Cgd1 + CF
G1 d1 vss g1 vss {gm1}          ; inverting transconductance: gm1 v(g1) drawn out of d1
Rl1 d1 vss {rl1}
Cl1 d1 vss {cl1}
* second stage, gate at d1 (the coupling cap is a short at RF)
Rpi2 d1 vss {rpi2}
Cpi2 d1 vss {cpi2}
Cmu2 d1 d2c {cmu2}
G2 d2 vss d1 vss {gm2}          ; gm2 v(g2) into L3 only
L3 d2 vss {l3}
E2 d2c vss d2 vss 1             ; the drain as eq. 8 sees it, unloaded by Cmu2
.ends miller_stage1

* Stage 1 loaded by RL1 || CL1 alone: the case of eqs. 1 and 2 (section 3.1).
.subckt miller_rc g1 vss params: gm1=60m rl1=120 cl1=1p cpi1=0.45p cbc=0.55p
Cpi1 g1 vss {cpi1}
Cbc g1 d1 {cbc}
G1 d1 vss g1 vss {gm1}
Rl1 d1 vss {rl1}
Cl1 d1 vss {cl1}
.ends miller_rc
