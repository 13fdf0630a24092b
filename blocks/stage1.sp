* stage1: first gain stage, capacitive shunt-shunt feedback (architecture, section 2).
* Ports: g1 (gate, from Cc1 and Rf1)  d1 (drain, to Cc2)  vdd  vss.
* M1's Miller input is the ladder's series R and C2: Z = (ZL1 + 1/(jw CBC)) / (1 + gm1 ZL1),
* ZL1 = RL1 || CL1 || Zin2, CBC = Cgd1 + CF (eq. 9; eq. 1 is out of range in this band, review R3).
* With gm1 ~ 69 mS and RL1 ~ 180 ohm, R ~ 50 ohm needs CL1 ~ 2.7 CBC: CL1 is a MIM here.
.subckt stage1 g1 d1 vdd vss
* M1: 207 fingers of 2 um x 0.15 um (414 um), one kit device of one finger repeated by m (ngspice
* bins sky130 FETs by the instance's total W, so only a one-finger unit matches its replica).
* 5.4 mA at tt from the bias replica (4 fingers at 100 uA: ratio 51.75, plus 4 % from VDS);
* gm1 ~ 69 mS at gm/Id ~ 13: the channel-noise term gamma/gm1 sets most of NF at 0.8 GHz.
* mult = m scales the kit's mismatch sigma to the whole device.
* ad/as/pd/ps per finger as drawn: gates contacted at both ends stretch the finger pitch to
* 0.54 um. The gate resistance (0.9 ohm as drawn, none in the model) sits in the top.
XM1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=207 mult=207
+ ad=0.39 as=0.39 pd=2.39 ps=2.39
* RL1: four parallel res_high_po legs 5.73 um wide, ~ 720 ohm a leg, so RL1 ~ 180 ohm
* (1.35 mA a leg, 0.24 mA/um); I1*RL1 ~ 0.96 V puts d1 at 0.84 V (tt) and 0.63 V (ss_hot), so
* VDS - VDsat ~ 0.75 V at tt and 0.52 V at ss_hot (VDsat ~ 0.1 V at this low density).
XRL1a vdd d1 vss sky130_fd_pr__res_high_po w=5.73 l=11.3
XRL1b vdd d1 vss sky130_fd_pr__res_high_po w=5.73 l=11.3
XRL1c vdd d1 vss sky130_fd_pr__res_high_po w=5.73 l=11.3
XRL1d vdd d1 vss sky130_fd_pr__res_high_po w=5.73 l=11.3
* CF: MIM feedback cap d1 -> g1, 9.5 x 9.5 um ~ 0.19 pF; with Cgd1 and the drawn g1-d1 coupling
* (42 fF extracted) it is CBC, which with the gain sets C2 of the ladder (a larger CF lowers the
* top-edge gain: vd1 ~ i_in/(jw CBC), review R2). Top plate on g1, bottom plate on d1, in CL1.
XCF g1 d1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
* CL1: MIM d1 -> vss, 17 x 17 um ~ 0.59 pF: with Cgs2 and the drawn load at d1 (180 fF extracted:
* M1's drain, CF's and Cc2's bottom plates) it makes the Miller resistance ~ 50 ohm (eq. 9).
XCL1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends stage1
