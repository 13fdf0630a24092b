* stage2: second gain stage, shunt-peaked, drives the 50-ohm port (architecture, section 2).
* Ports: g2 (gate, from Cc2 and Rf2)  d2 (drain, to Cout)  pk (to the peaking coil Lpk)  vdd  vss.
.subckt stage2 g2 d2 pk vdd vss
* M2: 169 fingers of 2 um x 0.15 um (338 um), the same unit as M1 at the same VGS, so the one
* bias replica serves both gates; at VDS 1.45 V (tt), against the replica's 0.79 V, DIBL lifts it
* from the ratio's 4.2 mA to 6.1 mA; gm2 ~ 73 mS into RL2 || 50-ohm port.
* mult = m scales the kit's mismatch sigma to the whole device.
XM2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=169 mult=169
+ ad=0.39 as=0.39 pd=2.39 ps=2.39
* RL2: six parallel res_high_po legs 5.73 um wide (1 mA each), ~ 305 ohm a leg -> ~ 51 ohm:
* the output's back termination; Lpk (off core, 6.8 nH) lifts the load toward 50 ohm || port
* at the top edge (+3 to 4 dB at 2.5 GHz).
XRL2a d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2b d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2c d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2d d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2e d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2f d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
* Rd: damping across Lpk (pk -> vdd), ~ 500 ohm, one res_high_po leg 5.73 x 7.7 um (80 uA DC):
* holds mu above 1 at the d2 resonance (6.6 GHz) with 0.1 nH in the ground bond (review R7, L4);
* 0.3 dB of S21 at 2.5 GHz.
XRd pk vdd vss sky130_fd_pr__res_high_po w=5.73 l=7.7
* Cdec: local supply decoupling at the cell's vdd pin, where Lpk returns: 25 x 25 um ~ 1.3 pF.
XCdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends stage2
