* ctl: the band switch. band = 0 (or open) selects the main band, 1 the low band.
* Pass switches and pull-downs sit at the bias end of each gate feed, where Rf isolates their
* capacitance from the RF gate; the shunts hold the deselected gate at ground, so that its branch is
* a capacitance at d1 and not a trap (design review E1). No switch stands in a selected RF path.
* Each gate shunt returns to its own input's ground pin (vssin, vssin_lb), not to stage 1's vss: the
* deselected ladder's current in stage 1's ground strap reached M1's source (isolation 35 dB, 44
* dB on its own pin).
.subckt ctl band vb1 vf1 vf1b g1 g1b d1 vdd vss vssin vssin_lb
* Rpd: open pin gives the main band; 2 x 29 kohm, 31 uA from a driven pin
XRpda band pdm vss sky130_fd_pr__res_high_po w=0.35 l=30
XRpdb pdm vss vss sky130_fd_pr__res_high_po w=0.35 l=30
* inverter: bandb = not band
XMPi bandb band vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNi bandb band vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* feed switches: pass vb1 (0.86 V at ss_cold) with 1.62 V on the gate, 40 um for ~8 kohm there
XSa vf1 bandb vb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=10 mult=10
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XSb vf1b band vb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=10 mult=10
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* feed pull-downs: carry no current once the gate has discharged
XPa vf1 band vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb vf1b bandb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate shunts: ~10 ohm on at 1.62 V; off, their drain junction adds ~40 fF to the selected gate
XTa g1 band vssin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=10 mult=10
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XTb g1b bandb vssin_lb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=10 mult=10
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* d1 trim, low band only: with CL1 at 3 um for the main band, the low band's Miller R at g1b fell
* to 27 ohm at ff_cold; 0.2 pF more at d1 lifts it 12 % at every corner (design review E1)
XCtrim d1 dtrim sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Strim: 16 um, ~25 ohm at tt (Q ~ 50 against Ctrim at 0.6 GHz); 8 um read as 1.5 % of go1
XStrim dtrim band vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=4 mult=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ctl
