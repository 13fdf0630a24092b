* Three-ports for the S-parameter cross-check against ngspice's own .sp analysis.
* Ports as blolad's (rfin rfin_lb rfout iref band vdd vss vssin vssin_lb), so the bench deck can
* take them in its place; iref, band and vdd are left unconnected here; each input's shunt
* returns to its own ground, as blolad's.

* A lossy LC ladder, unlike from its two ends: a shunt coil (Q = 10 at 1.6 GHz) beside a shunt
* capacitor at port 1, a lossy series coil and series capacitor, a shunt and series resistor,
* and a shunt capacitor at port 2.
.subckt lossy_ladder p1 p3 p2 iref band vdd vss vssin vssin_lb
L1 p1 a 7.8n
R1 a vssin 7.84
C1 p1 vssin 1.6p
L2 p1 b 4.1n
R2 b c 4.12
C2 c d 3.1p
R3 d vss 100
R4 d p2 20
C3 p2 vss 0.5p
* rfin_lb: a shunt RC to its ground and a lossy path to rfin
R5 p3 vssin_lb 150
C5 p3 vssin_lb 1.2p
R6 p3 p1 300
.ends lossy_ladder

* A non-reciprocal network (S21 differs from S12): an inverting transconductance with a
* resistive and capacitive feedback path and RC loads at both ports.
.subckt feedback_gm p1 p3 p2 iref band vdd vss vssin vssin_lb
Rin p1 vssin 60
Cin p1 vssin 0.8p
Cf p1 p2 0.1p
Rf p1 p2 2k
G1 p2 vss p1 vss 40m
Rout p2 vss 150
Cout p2 vss 0.4p
* rfin_lb: its own weaker transconductance into rfout
Rin3 p3 vssin_lb 70
G3 p2 vss p3 vss 5m
.ends feedback_gm
