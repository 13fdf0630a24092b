* bias: gate bias of both stages from the 100 uA bench reference (architecture, section 2, "Bias").
* Ports: iref (sinks the reference)  vb1  vb2  vdd  vss.
* No block is self-biased: the reference sets the replica's VGS as soon as the supply is up.
.subckt bias iref vb1 vb2 vdd vss
* MR's 4 fingers set the mismatch spread: sigma 5.6 mV on both VGS, at 0.056 dB/mV (Iref +-5 %,
* extracted, tt) sigma S21 0.31 dB, as the 100 samples of doc/mismatch.md show.
* MR: diode replica, 4 M1/M2 fingers (2 x 0.15 um, same orientation, 0.54 um pitch, both-end gates):
* 100 uA sets 12.5 uA/um at VGS = 0.79 V (tt). M1 (207 fingers) sits at VDS 0.84 V, close to the
* replica's, and draws 5.4 mA (ratio 5.2 mA); M2 (169 fingers, ratio 4.2 mA) sits at VDS 1.45 V
* and draws 6.1 mA through the short channel's DIBL, so its current follows the supply more
* than M1's. mult = m scales the kit's mismatch sigma to the whole device.
XMR iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=4 mult=4
+ ad=0.39 as=0.39 pd=2.39 ps=2.39
* Dummies either side of the replica, gate, drain and source tied to vss.
XMDa vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.39 as=0.39 pd=2.39 ps=2.39
XMDb vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.39 as=0.39 pd=2.39 ps=2.39
* RC filters, one per gate so that the stages do not couple through the bias line:
* 20 kohm (res_high_po 0.35 x 21 um) with 2.5 pF (two MIM units of 25 x 25 um): 3 MHz. With Rf1
* and Cc1 (~ 50 kohm, 29 pF) the gate settles in ~ 1.5 to 2.2 us after power-up.
XRb1 iref vb1 vss sky130_fd_pr__res_high_po w=0.35 l=21
XCb1a vb1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCb1b vb1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRb2 iref vb2 vss sky130_fd_pr__res_high_po w=0.35 l=21
XCb2a vb2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCb2b vb2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Cdec: supply decoupling beside the bias, 25 x 25 um ~ 1.3 pF, vdd to vss.
XCdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends bias
