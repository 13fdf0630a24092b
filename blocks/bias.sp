* bias: gate bias of both stages from the 100 uA bench reference (architecture, section 2, "Bias").
* Ports: iref (sinks the reference)  vb1  vb2  vdd  vss.
.subckt bias iref vb1 vb2 vdd vss
* MR: diode-connected replica of one finger of M1 and M2 (2 um x 0.15 um, same orientation);
* 100 uA sets the current density that M1 (48 fingers) and M2 (58 fingers) copy: ~ 5 and 6 mA.
XMR iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* Dummies either side of the replica, gates and drains tied off to vss.
XMDa vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMDb vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* RC filters, one per gate so that the stages do not couple through the bias line:
* 20 kohm (res_high_po 0.35 x 21 um) with 2.4 pF (MIM 34 x 34 um ... two 25 x 25 units): 3.3 MHz.
XRb1 iref vb1 vss sky130_fd_pr__res_high_po w=0.35 l=21
XCb1a vb1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCb1b vb1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRb2 iref vb2 vss sky130_fd_pr__res_high_po w=0.35 l=21
XCb2a vb2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCb2b vb2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Supply decoupling beside the bias: 1.3 pF MIM, vdd to vss.
XCdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends bias
