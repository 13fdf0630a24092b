* stage2: second gain stage, shunt-peaked, drives the 50-ohm port
.subckt stage2 g2 d2 pk vdd vss
* M2: 169 fingers of the same unit at the same VGS, so one replica serves both gates
* At VDS 1.45 V against the replica's 0.79 V, DIBL lifts it from the ratio's 4.2 mA to ~6.1 mA.
XM2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=169 mult=169
+ ad=0.39 as=0.39 pd=2.39 ps=2.39
* MD2: end dummies, gate and outer strip on vss: the eight at the rows' drain ends and the far
* end of the 22-finger row share d2's strip; the seven at source ends are shorted and left out.
XMD2 d2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=9 mult=9
+ ad=0.39 as=0.68 pd=2.39 ps=2.68
* RL2: six legs of ~305 ohm, 1 mA each: ~51 ohm back termination; Lpk lifts the top edge
XRL2a d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2b d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2c d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2d d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2e d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2f d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
* Rd: two legs of ~510 ohm across Lpk: ~255 ohm damps the d2 resonance (6.6 GHz at ff_cold),
* which the wires' inductance in the top deepens (review R7, L4, D1)
XRda pk vdd vss sky130_fd_pr__res_high_po w=5.73 l=7.7
XRdb pk vdd vss sky130_fd_pr__res_high_po w=5.73 l=7.7
* Cdec: decoupling where Lpk returns, ~1.3 pF
XCdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends stage2
