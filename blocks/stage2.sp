* stage2: second gain stage, shunt-peaked, drives the 50-ohm port (architecture, section 2).
* Ports: g2 (gate, from Cc2 and Rf2)  d2 (drain, to Cout)  pk (to the peaking coil Lpk)  vdd  vss.
.subckt stage2 g2 d2 pk vdd vss
* M2: 58 fingers of 2 um x 0.15 um (116 um); 6 mA at the same current density as M1, so one
* replica serves both gates; gm2 ~ 55 mS into RL2 || 50-ohm port.
XM2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=116 l=0.15 nf=58
+ ad={int((58+1)/2)*2*0.29} as={int((58+2)/2)*2*0.29}
+ pd={2*int((58+1)/2)*(2+0.29)} ps={2*int((58+2)/2)*(2+0.29)}
* RL2: six parallel res_high_po legs 5.73 um wide (1 mA each), ~ 300 ohm a leg -> ~ 50 ohm,
* the output's back termination; Lpk (off core) lifts it toward 50 ohm || port at the top edge.
XRL2a d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2b d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2c d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2d d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2e d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
XRL2f d2 pk vss sky130_fd_pr__res_high_po w=5.73 l=4.1
* Rdamp: across Lpk (pk to vdd), damps the d2 resonance (review R7); ~ 300 ohm, one leg.
XRD pk vdd vss sky130_fd_pr__res_high_po w=5.73 l=4.1
* Wire loads (estimated as in stage1):
Cwg2 g2 vss 6f
Cwd2 d2 vss 8f
.ends stage2
