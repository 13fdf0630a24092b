* couple: AC coupling and gate feeds
.subckt couple lad g1 vb1 d1 g2 vb2 d2 rfout vss
* Cc1: lad -> g1, ~ 30 pF (>= 10 x C2, so the ladder absorbs it); 16 MIM units of 30 x 30 um,
* bottom plate (c1) toward L2 (lad), where its parasitic joins the ladder, not the gate.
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
XCc1n g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1o g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1p g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Rf1: gate feed vb1 -> g1, res_high_po 0.35 um x 30 um ~ 29 kohm (>= 25 kohm, review R4:
* its noise current against |Zth|^2/Re(Zth) ~ 270 ohm costs < 0.05 dB).
XRf1 vb1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=30
* Cc2: d1 -> g2, ~ 3.4 pF (>= 10 x Cgs2 ~ 0.25 pF), two units; bottom plate toward d1, in CL1.
XCc2a g2 d1 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCc2b g2 d1 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* Rf2: gate feed vb2 -> g2, as Rf1.
XRf2 vb2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=30
* Cout: d2 -> rfout, ~ 20.4 pF, 12 units; bottom plate toward d2. Its size is set by mu at 10 MHz,
* where both ports are nearly lossless, not by the band: 8 units give the same S21 but mu 1.0025
* at ss_hot_rlow against 1.0056.
XCouta rfout d2 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCoutb rfout d2 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCoutc rfout d2 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCoutd rfout d2 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCoute rfout d2 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCoutf rfout d2 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCoutg rfout d2 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCouth rfout d2 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCouti rfout d2 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCoutj rfout d2 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCoutk rfout d2 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCoutl rfout d2 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends couple
