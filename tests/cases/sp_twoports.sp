* Two-ports for the S-parameter cross-check against ngspice's own .sp analysis.
* Ports as blolad's (rfin rfout iref vdd vss vssin), so the bench deck can take them in its place;
* iref and vdd are left unconnected here; the ladder's shunt at port 1 returns to vssin, as blolad's.

* A lossy LC ladder, unlike from its two ends: a shunt coil (Q = 10 at 1.6 GHz) beside a shunt
* capacitor at port 1, a lossy series coil and series capacitor, a shunt and series resistor,
* and a shunt capacitor at port 2.
.subckt lossy_ladder p1 p2 iref vdd vss vssin
L1 p1 a 7.8n
R1 a vssin 7.84
C1 p1 vssin 1.6p
L2 p1 b 4.1n
R2 b c 4.12
C2 c d 3.1p
R3 d vss 100
R4 d p2 20
C3 p2 vss 0.5p
.ends lossy_ladder

* A non-reciprocal two-port (S21 differs from S12): an inverting transconductance with a
* resistive and capacitive feedback path and RC loads at both ports.
.subckt feedback_gm p1 p2 iref vdd vss vssin
Rin p1 vssin 60
Cin p1 vssin 0.8p
Cf p1 p2 0.1p
Rf p1 p2 2k
G1 p2 vss p1 vss 40m
Rout p2 vss 150
Cout p2 vss 0.4p
.ends feedback_gm
