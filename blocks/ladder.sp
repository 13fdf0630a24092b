* ladder: the LC-ladder input match (design review R1)
* A 2nd-order band-pass ladder whose return-loss point, not its -3 dB point, sits on the band
* edges: shunt L1 || C1 at rfin, series L2, and the series R + C2 that stage 1's Miller impedance
* (CBC = Cgd1 + CF; eq. 9 of "Design Trade-offs and Limitations of a LC-Ladder and Capacitive
* Feedback LNA", section 4) supplies through Cc1. Coils are the lumped model in coil.sp, off core.
* Sizes: from the prototype (L1 7.8 nH, C1 1.6 pF, L2 4.1 nH), then moved in ngspice against the
* five corners: L1 up to 11.3 nH cuts its loss term at 0.8 GHz by a third (Q = 5 there), with
* C1 down to keep f0.
.include coil.sp
.subckt ladder rfin lad vss
XL1 rfin vss coil l=11.3n              ; shunt coil: Rs/Rp = 0.17 at 0.8 GHz (0.25 with 7.8 nH)
* C1: shunt MIM 20 x 20 um, 0.81 pF (2 fF/um2 at the kit's drawn-width bias); bottom plate to vss
XC1 rfin vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XL2 rfin lad coil l=4.2n               ; series coil: resonates with C2 (Miller) near f0
.ends ladder
