* stage1: first gain stage, capacitive shunt-shunt feedback (architecture, section 2).
* Ports: g1 (gate, from Cc1 and Rf1)  d1 (drain, to Cc2)  vdd  vss.
* M1 sets the Miller input: R = Re{(ZL1 + 1/(jw CBC))/(1 + gm1 ZL1)} ~ 50 ohm and
* C2 ~ 3.1 pF with CBC = Cgd1 + CF (eq. 9; eq. 1 is out of range in this band, review R3).
.subckt stage1 g1 d1 vdd vss
* M1: 48 fingers of 2 um x 0.15 um (96 um); 5 mA from the bias replica (one finger at 100 uA,
* ratio 50 less the replica's lower VDS), gm1 ~ 45 mS; two gate contacts per finger give
* Rg ~ 48 ohm/sq * 2 um / (12 * 0.15 um) / 48 ~ 1.1 ohm (the model has none: rgatemod = 0).
* ad/as/pd/ps: shared diffusion, 0.29 um contacted strips, xschem's finger formula.
XM1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=48
+ ad={int((48+1)/2)*2*0.29} as={int((48+2)/2)*2*0.29}
+ pd={2*int((48+1)/2)*(2+0.29)} ps={2*int((48+2)/2)*(2+0.29)}
* RL1: four parallel res_high_po legs, 5.73 um wide (1.25 mA each, 0.22 mA/um), ~ 480 ohm a leg
* so RL1 ~ 120 ohm: I1*RL1 = 0.6 V leaves VDS - VDsat >= 0.3 V at tt (budget, section 3).
XRL1a vdd d1 vss sky130_fd_pr__res_high_po w=5.73 l=7.3
XRL1b vdd d1 vss sky130_fd_pr__res_high_po w=5.73 l=7.3
XRL1c vdd d1 vss sky130_fd_pr__res_high_po w=5.73 l=7.3
XRL1d vdd d1 vss sky130_fd_pr__res_high_po w=5.73 l=7.3
* CF: MIM feedback cap d1 -> g1; with Cgd1 it makes CBC ~ 0.55 pF, which sets C2 of the ladder.
* Top plate (c0) on g1, bottom plate (c1) on d1, where its parasitic adds to CL1, not to the input.
XCF g1 d1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* Wire loads (estimated: 60 um of met1/met2 at 0.1 fF/um per net plus via stacks):
Cwg1 g1 vss 6f
Cwd1 d1 vss 8f
.ends stage1
