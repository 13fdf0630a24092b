* Linear stand-ins for Blolad's eight cells, for tests/test_nfbound.py: the known network on which
* tools/nfbound.py's bound (eq. 10 of "Design Trade-offs and Limitations of a LC-Ladder and
* Capacitive Feedback LNA", section 5.1) and linear model are checked against hand-worked answers.
* The ports are the real cells' (architecture section 1). M1 and M2 are lin_nfet: gm with Cgs and
* Cgd, and a drain noise current 4kT gamma gm (Rx = gamma/gm alone at node x drives Gn). The
* bias holds vb1 and vb2 at 0 V, so Rf1 ends on AC ground and no DC flows in the stand-ins.
* The low band is deselected (band = 0): its branch is capacitance on d1 and its gate bus is
* held by ctl's shunt, so that its load and noise reach d1 as the real branch's do.

.subckt lin_nfet d g s b gm=60m cgs=0.4p cgd=0.1p gamma=1.2
G1 d s g s {gm}
Cgs g s {cgs}
Cgd g d {cgd}
Rx x s {gamma/gm}
Gn d s x s {gm}
.ends lin_nfet

.subckt coil p n l=1n
Lc p m {l}
Rc m n {2*3.141592653589793*1.6e9*l/10}
.ends coil

.subckt ladder rfin lad vss
XL1 rfin vss coil l=7.8n
C1 rfin vss 1.6p
XL2 rfin lad coil l=4.1n
.ends ladder

* Cc1 with the shunts that extraction puts at lad and g1, and the gate feed Rf1.
.subckt couple lad g1 vb1 d1 g2 vb2 d2 rfout vss
Cc1 g1 lad 30p
Cw1 lad vss 0.23p
Cw2 g1 vss 0.05p
Rf1 vb1 g1 25k
Cc2 g2 d1 3p
Rf2 vb2 g2 25k
Cout rfout d2 20p
.ends couple

.subckt stage1 g1 g1m d1 vdd vss
XM1 d1 g1m vss vss lin_nfet gm=60m cgs=0.4p cgd=0.1p gamma=1.2
RL1 vdd d1 250
CF g1 d1 0.25p
CL1 d1 vss 1p
.ends stage1

.subckt stage2 g2 d2 pk vdd vss
XM2 d2 g2 vss vss lin_nfet gm=50m cgs=0.3p cgd=0.05p gamma=1.5
RL2 d2 pk 50
.ends stage2

.subckt bias iref vb1 vb2 vdd vss
Vb1 vb1 vss 0
Vb2 vb2 vss 0
Rir iref vss 1k
.ends bias

.subckt ladder_lb rfin lad vss
XL1 rfin vss coil l=43n
C1 rfin vss 0.8p
XL2 rfin lad coil l=13.5n
.ends ladder_lb

* The deselected branch: Cc1b and Rf1b, M1b off (its Cgd and drain junction), CFb.
.subckt branch_lb lad g1 g1m vf d1 vss
Cc1 g1 lad 20p
Rf1 vf g1 25k
Cgd g1m d1 0.02p
Cdb d1 vss 0.03p
CF g1 d1 0.06p
.ends branch_lb

* The band switch at band = 0: the main feed passed (a short), the low-band feed pulled down, the
* low-band gate bus shunted; the band pin's pull-down.
.subckt ctl band vb1 vf1 vf1b g1 g1b vdd vss
Vsa vf1 vb1 0
Rpb vf1b vss 1k
Rtb g1b vss 10
Rpd band vss 58k
.ends ctl
