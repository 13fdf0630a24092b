* ladder_lb: the low band's LC-ladder input match, 0.4 to 0.8 GHz (design review E2)
* Same form as the main ladder: shunt L1b || C1b at rfin_lb, series L2b, and the series R + C2b
* that M1b's Miller impedance supplies through Cc1b. Coils are the lumped model in coil.sp (Q = 10
* at 1.6 GHz, so only 2.5 at 0.4 GHz), off core. The prototype with its return-loss point on the
* edges (L1b 11 nH, L2b 17 nH) gives NF 6.65 dB at 0.4 GHz; a large shunt coil with a small C1b
* and a shorter L2b is centred on noise first. Sizes from ngspice sweeps at the six corners: NF at
* 0.4 GHz falls 0.1 dB for each 6 nH of L1b; L2b trades NF (+0.03 dB/nH) against S11.
.include coil.sp
.subckt ladder_lb rfin lad vss
XL1 rfin vss coil l=62n                ; shunt coil: Rp = 450 ohm at 0.4 GHz, so little shunt loss
* C1b: shunt MIM 16.5 x 16.5 um, 0.55 pF: with L1b, resonates at 0.86 GHz, above the band; bottom
* plate to vss
XC1 rfin vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
XL2 rfin lad coil l=20n                ; series coil: 20 ohm loss; with C2b (Miller), S11 -9 dB at tt
.ends ladder_lb
