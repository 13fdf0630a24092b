* branch_lb: the low band's coupling, gate feed and first-stage device M1b, on stage 1's d1
* M1b with CFb closes ladder_lb through its Miller impedance, as M1 with CF closes the main ladder.
* Deselected, its gate is held at vss by ctl's shunt, and CFb, Cgd and the drain junction stand at
* d1 as capacitance to ground, in place of part of CL1 (design review E1).
.subckt branch_lb lad g1 g1m vf d1 vss
* Cc1b: lad -> g1b, 13 x 30 x 30 um, 23.6 pF; bottom plate toward L2b. 20 pF reads S11 0.4 dB
* worse at tt; no larger, since the newly selected gate charges through Rb1 + Rf1b into it:
* tau = 49 kohm x 23.6 pF = 1.2 us (design review E3)
XCc1a g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1b g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1c g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1d g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1e g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1f g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1g g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1h g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1i g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1j g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1k g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1l g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1m g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Rf1b: gate feed, as Rf1 (29 kohm)
XRf1 vf g1 vss sky130_fd_pr__res_high_po w=0.35 l=30
* M1b: M1's unit and finger count on the same replica, so stage 1 draws the same 5.4 mA in
* either band
XM1 d1 g1m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=207 mult=207
+ ad=0.39 as=0.39 pd=2.39 ps=2.39
* MD1b: end dummies, as M1's
XMD1 d1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=9 mult=9
+ ad=0.39 as=0.68 pd=2.39 ps=2.68
* CFb: 11 x 11 um, 0.25 pF; top plate on g1b, bottom plate on d1. CFb + Cgd1b + Cdb1b stand in
* place of CL1's 0.59 pF; as drawn (drain bus and strap included) 12.5 um cost the main band
* 0.2 dB at 2.5 GHz at ss_hot and set the Miller R at 27 ohm at ff_cold
XCF g1 d1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends branch_lb
