* blolad: the whole LNA. Decks .include this file; signoff supplies the five leaf blocks
* (ladder, couple, stage1, stage2, bias) and this file joins them.
.subckt blolad rfin rfout iref vdd vss vssin
* The ladder's shunt L1 || C1 returns to its own pin beside rfin. On the core's vss it shared the
* bond with stage 2's output current, and 20 pH there took mu below 1 at the d2 resonance.
Xlad rfin lad vssin ladder
Xcpl lad g1 vb1 d1 g2 vb2 d2 rfout gc couple
Xs1 g1 g1m d1 vd1 gs1 stage1
Xs2 g2 d2 pk vd2 gs2 stage2
Xbias iref vb1 vb2 vdb gb bias
* Lpk: peaking coil vdd -> pk, off core, 6.8 nH: lifts stage 2's load toward the top edge (review R2).
XLpk vdd pk coil l=6.8n

* M1 gate resistance, estimated
RgM1 g1 g1m 1.0                        ; as drawn, printed by layout/core.tcl; .noise sees it here

* Ground star and supply straps
* The vss pad lands on M2's source bus: 20 pH between M2's source and the rest of the ground
* closes a loop through Cgs2 and CL1 that took mu to 0.94 near 16 GHz. The other blocks reach the
* pad over met4/met5 straps (about 1 nH/mm, 30 mohm/sq); vdd straps likewise from the vdd pad.
Lgs2 gs2 gs2r 10p                      ; M2 source bus to the pad, 10 um
Rgs2 gs2r vss 0.02
Lgs1 gs1 gs1r 50p                      ; stage1, 50 um, 20 um wide
Rgs1 gs1r vss 0.1
Lgc gc gcr 100p                        ; couple, 100 um
Rgc gcr vss 0.2
Lgb gb gbr 150p                        ; bias, 150 um, 10 um wide
Rgb gbr vss 0.5
Lvd1 vdd vd1r 100p                     ; RL1 heads, 100 um
Rvd1 vd1r vd1 0.2
Lvd2 vdd vd2r 60p                      ; stage2 Cdec and Rd, 60 um
Rvd2 vd2r vd2 0.1
Lvdb vdd vdbr 150p                     ; bias, 150 um
Rvdb vdbr vdb 0.5

* Inter-block wires, estimated from the floorplan: 2 um met3 to met5 over the substrate at
* 0.08 fF/um. Each drawn block's own loads come with its extraction.
Cwlad lad gc 4f                        ; L2 pad to Cc1, 50 um
Cwg1 g1 gs1 3f                         ; Cc1 spine to M1 gate bus, 40 um
Cwd1 d1 gs1 10f                        ; M1 drain bus to Cc2, 120 um
Cwg2 g2 gs2 5f                         ; Cc2 spine to M2 gate bus, 60 um
Cwd2 d2 gs2 6f                         ; M2 drain bus to Cout, 80 um
Cwout rfout gc 8f                      ; Cout spine to the rfout pad, 100 um
.ends blolad
