* bias: gate bias of both stages from the 100 uA bench reference
* Not self-biased: the reference sets the replica's VGS as soon as the supply is up.
.subckt bias iref vb1 vb2 vdd vss
* MR: diode replica of 4 M1/M2 fingers, same orientation and pitch; 12.5 uA/um at ~0.79 V (tt)
* Its 4 fingers set the mismatch spread: ~5.6 mV of VGS, ~0.31 dB of S21 (datasheet, mismatch).
XMR iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=4 mult=4
+ ad=0.39 as=0.39 pd=2.39 ps=2.39
* Dummies either side of the replica, gate, drain and source tied to vss.
XMDa vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.39 as=0.39 pd=2.39 ps=2.39
XMDb vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.39 as=0.39 pd=2.39 ps=2.39
* RC filters: one a gate, so the stages do not couple through the bias line; 13.5 kohm, 2.5 pF
* (4.7 MHz). The gates settle through Cc1 and Rf1 + Rb1 instead, in 1.4 us: a band switch
* recharges the newly selected gate the same way, and 20 kohm kept it 0.17 dB off 10 us after
* the edge (design review E3).
XRb1 iref vb1 vss sky130_fd_pr__res_high_po w=0.35 l=14
XCb1a vb1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCb1b vb1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRb2 iref vb2 vss sky130_fd_pr__res_high_po w=0.35 l=14
XCb2a vb2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCb2b vb2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Cdec: decoupling beside the bias, ~1.3 pF
XCdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends bias
