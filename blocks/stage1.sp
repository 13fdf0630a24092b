* stage1: first gain stage, capacitive shunt-shunt feedback
* Its Miller input is the ladder's series R and C2 (eq. 9, with Cpi1 in parallel; datasheet).
* g1: CF's top plate and its landing, where the input wire arrives; g1m: M1's gate bus and fingers.
* The core joins them at the bus; the top puts M1's gate resistance RgM1 between them.
.subckt stage1 g1 g1m d1 vdd vss
* M1: 207 fingers of 2 x 0.15 um, the bias replica's unit; ~5.4 mA, gm/Id ~13 (power bench)
* One kit device of one finger repeated by m: ngspice bins by the instance's total W, so only a
* one-finger unit matches its replica. mult = m scales the mismatch sigma to the whole device.
* ad/as/pd/ps per finger as drawn; the gate resistance (1.02 ohm drawn, make layout) sits in the top.
XM1 d1 g1m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=207 mult=207
+ ad=0.39 as=0.39 pd=2.39 ps=2.39
* MD1: end dummies, gate and outer strip on vss, one at each end of M1's nine rows. The nine at
* the rows' drain ends share d1's strip (0.39 um2 of it); the nine at the source ends are shorted
* and left out (LVS drops them). Outer strip 0.34 x 2 um.
XMD1 d1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=9 mult=9
+ ad=0.39 as=0.68 pd=2.39 ps=2.68
* RL1: four legs of ~720 ohm, 5.73 um wide for 1.35 mA each: ~180 ohm, d1 at ~0.84 V (tt)
XRL1a vdd d1 vss sky130_fd_pr__res_high_po w=5.73 l=11.3
XRL1b vdd d1 vss sky130_fd_pr__res_high_po w=5.73 l=11.3
XRL1c vdd d1 vss sky130_fd_pr__res_high_po w=5.73 l=11.3
XRL1d vdd d1 vss sky130_fd_pr__res_high_po w=5.73 l=11.3
* CF: 9.5 x 9.5 um ~0.19 pF; with Cgd1 and the drawn coupling, CBC ~0.33 pF sets C2 and the gain
* above stage 1's pole (vd1 ~ iin/(jw CBC)). Top plate on g1, bottom plate on d1.
XCF g1 d1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
* CL1: 3 x 3 um, 0.02 pF. d1's load was 17 x 17 um (0.59 pF) with Cpi2 and the drawn load, for
* the Miller R ~50 ohm; the deselected low-band branch (CFb 0.25 pF, M1b's Cgd and drain junction)
* now stands there in its place (design review E1)
XCL1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends stage1
