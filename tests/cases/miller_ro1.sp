* Linear stage 1 with M1's output resistance ro1, for tools/miller.py's ZL1 = RL1 || ro1 ||
* 1/(jw CL1) (eq. 9 of "Design Trade-offs and Limitations of a LC-Ladder and Capacitive Feedback
* LNA", section 4). Ideal, linear elements; port g1 is the gate, driven with 1 V AC.
* Values near Blolad's tt stage 1: gd = 1/RL1 + 1/ro1 = 9.3 mS, so gm1 (RL1 || ro1) = 6.6.
.subckt miller_stage1_ro g1 vss params: gm1=62m rl1=178 ro1=270 cl1=0.81p cpi1=0.44p cbc=0.33p
Cpi1 g1 vss {cpi1}
Cbc g1 d1 {cbc}                 ; CBC = Cgd1 + CF
G1 d1 vss g1 vss {gm1}
Ro1 d1 vss {ro1}                ; channel-length modulation, 1/gds1
Rl1 d1 vss {rl1}
Cl1 d1 vss {cl1}
.ends miller_stage1_ro
