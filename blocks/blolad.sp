* blolad: the whole LNA. Decks .include this file; signoff supplies the five leaf blocks
* (ladder, couple, stage1, stage2, bias) and this file joins them.
.subckt blolad rfin rfout iref vdd vss vssin
* The ladder's shunt L1 || C1 returns to its own pin beside rfin. On the core's vss it shared the
* bond with stage 2's output current, and 20 pH there took mu below 1 at the d2 resonance.
Xlad rfin lad vssin ladder
Xcpl ladc g1c vb1 d1c g2c vb2 d2c rfoutc gc couple
Xs1 g1 g1m d1 vd1 gs1 stage1
Xs2 g2m d2 pk vd2 gs2 stage2
Xbias iref vb1 vb2 vdb gb bias
* Lpk: peaking coil vdd -> pk, off core, 6.8 nH: lifts stage 2's load toward the top edge (review R2).
XLpk vdd pk coil l=6.8n

* Drawn gate resistances, between each gate bus and its fingers (printed by make layout)
RgM1 g1 g1m 1.03                       ; CF lands on the bus, ahead of it
RgM2 g2 g2m 1.15

* Ground star and supply straps
* The vss pad lands on M2's source bus: 20 pH between M2's source and the rest of the ground
* closes a loop through Cgs2 and CL1 that took mu to 0.94 near 16 GHz. The other blocks reach the
* pad over met4/met5 straps (about 1 nH/mm, 30 mohm/sq); vdd straps likewise from the vdd pad.
* Each strap: series L and R, its C to the substrate (8.4 aF/um2, 37 aF/um an edge) half at each
* end; a ground strap's pad half sits on vss itself and is left out.
Lgs2 gs2 gs2r 10p                      ; M2 source bus to the pad, 10 um
Rgs2 gs2r vss 0.02
Cgs2 gs2 vss 1f                        ; 20 um wide
Lgs1 gs1 gs1r 50p                      ; stage1, 50 um, 20 um wide
Rgs1 gs1r vss 0.1
Cgs1 gs1 vss 6f
Lgc gc gcr 100p                        ; couple, 100 um, 10 um wide
Rgc gcr vss 0.2
Cgc gc vss 8f
Lgb gb gbr 150p                        ; bias, 150 um, 10 um wide
Rgb gbr vss 0.5
Cgb gb vss 12f
Lvd1 vdd vd1r 100p                     ; RL1 heads, 100 um, 10 um wide
Rvd1 vd1r vd1 0.2
Cvd1a vdd vss 8f
Cvd1b vd1 gs1 8f
Lvd2 vdd vd2r 60p                      ; stage2 Cdec and Rd, 60 um, 10 um wide
Rvd2 vd2r vd2 0.1
Cvd2a vdd vss 5f
Cvd2b vd2 gs2 5f
Lvdb vdd vdbr 150p                     ; bias, 150 um, 10 um wide
Rvdb vdbr vdb 0.5
Cvdba vdd vss 12f
Cvdbb vdb gb 12f

* Inter-block wires, estimated from the floorplan (design review D1): met4 2 um wide, 1 nH/mm,
* 47 mohm/sq (23.5 mohm/um), 0.09 fF/um to the substrate, half at each end to that end's ground.
* Each drawn block's own loads come with its extraction.
Lwlad lad ladw 50p                     ; L2 pad to Cc1, 50 um
Rwlad ladw ladc 1.18
Cwlada lad vssin 2.25f
Cwladb ladc gc 2.25f
Lwg1 g1c g1w 40p                       ; Cc1 spine to M1 gate bus, 40 um
Rwg1 g1w g1 0.94
Cwg1a g1c gc 1.8f
Cwg1b g1 gs1 1.8f
Lwd1 d1 d1w 120p                       ; M1 drain bus to Cc2, 120 um
Rwd1 d1w d1c 2.82
Cwd1a d1 gs1 5.4f
Cwd1b d1c gc 5.4f
Lwg2 g2c g2w 60p                       ; Cc2 spine to M2 gate bus, 60 um
Rwg2 g2w g2 1.41
Cwg2a g2c gc 2.7f
Cwg2b g2 gs2 2.7f
Lwd2 d2 d2w 80p                        ; M2 drain bus to Cout, 80 um
Rwd2 d2w d2c 1.88
Cwd2a d2 gs2 3.6f
Cwd2b d2c gc 3.6f
Lwout rfoutc rfoutw 100p               ; Cout spine to the rfout pad, 100 um
Rwout rfoutw rfout 2.35
Cwouta rfoutc gc 4.5f
Cwoutb rfout vss 4.5f
.ends blolad
