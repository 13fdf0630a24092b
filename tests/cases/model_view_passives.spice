* ladders, couple, coil and branch_lb's feed for tests/test_model_view.py: ideal elements of about
* the drawn values, no kit devices (the bench's passives.spice holds the kit's MIM capacitors and
* poly resistors)
.subckt ladder rfin lad vss
XL1 rfin vss coil l=11.3n
C1 rfin vss 1.0p
XL2 rfin lad coil l=4.2n
.ends ladder
.subckt ladder_lb rfin lad vss
XL1 rfin vss coil l=43n
C1 rfin vss 0.8p
XL2 rfin lad coil l=13.5n
.ends ladder_lb
.subckt couple lad g1 vb1 d1 g2 vb2 d2 rfout vss
Cc1 lad g1 1.32p
Rf1 vb1 g1 20k
Cc2 d1 g2 1.5p
Rf2 vb2 g2 20k
Cout d2 rfout 0.93p
Cd2 d2 vss 0.16p
.ends couple
.subckt coil p n l=1n
Lc p m {l}
Rc m n {2*3.14159265*1.6e9*l/10}
.ends coil
.subckt branch_lb_feed lad g1 g1m vf d1 vss
Cc1 lad g1 20p
Rf1 vf g1 29k
Cw2 d1 lad 0.12f
.ends branch_lb_feed
