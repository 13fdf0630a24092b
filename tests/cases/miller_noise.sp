* Linear LNA inputs for the noise-figure check of tools/miller.py (eqs. 10-13 of "Design
* Trade-offs and Limitations of a LC-Ladder and Capacitive Feedback LNA", section 5.1).
* Port rfin takes the 50-ohm source; d1 is the drain, where the test reads the noise.
* The channel noise of M1 is a drain noise current 4kT gamma gm1: resistor Rx = gamma/gm1 alone
* at node x has an open-circuit noise voltage 4kT gamma/gm1, and Gn turns it into gm1 v(x) at
* the drain. Only resistors are noisy (L, C and controlled sources are noiseless in ngspice), so
* each noise term is one resistor's contribution: Rl1c and Rl2c (coil losses), Rg, Rx, Rl1.

* The ladder: shunt coil L1 || C1 at rfin, series coil L2, coupling cap Cc1, then the gate
* resistance Rg. Each coil is L in series with R = 2 pi 1.6 GHz L / 10 (Q = 10 at 1.6 GHz).
.subckt miller_lna rfin d1 vss params: l1=7.8n c1=1.6p l2=4.1n cc1=30p rg=2
+ gm1=60m rl1=250 cl1=1.3p cpi1=0.45p cbc=0.35p gamma=1
L1 rfin n1 {l1}
Rl1c n1 vss {2*3.141592653589793*1.6e9*l1/10}
C1 rfin vss {c1}
L2 rfin n2 {l2}
Rl2c n2 n3 {2*3.141592653589793*1.6e9*l2/10}
Cc1 n3 n4 {cc1}
Rg n4 g1 {rg}
Cpi1 g1 vss {cpi1}
Cbc g1 d1 {cbc}
G1 d1 vss g1 vss {gm1}
Rl1 d1 vss {rl1}
Cl1 d1 vss {cl1}
Rx x vss {gamma/gm1}
Gn d1 vss x vss {gm1}
.ends miller_lna

* The gate fed from the source through Rg alone: the gate sees Zth = RS + Rg, a real source,
* the case that eq. 10 is written for (no cross term).
.subckt miller_gate_r rfin d1 vss params: rg=2 gm1=60m rl1=250 cl1=1.3p cpi1=0.45p cbc=0.35p
+ gamma=1
Rg rfin g1 {rg}
Cpi1 g1 vss {cpi1}
Cbc g1 d1 {cbc}
G1 d1 vss g1 vss {gm1}
Rl1 d1 vss {rl1}
Cl1 d1 vss {cl1}
Rx x vss {gamma/gm1}
Gn d1 vss x vss {gm1}
.ends miller_gate_r
