* blolad: the whole LNA. Decks .include this file; signoff supplies the leaf blocks (ladder,
* ladder_lb, couple, stage1, stage2, bias, branch_lb, ctl) and this file joins them.
.subckt blolad rfin rfin_lb rfout iref band vdd vss vssin vssin_lb
* The ladder's shunt L1 || C1 returns to its own pin beside rfin. On the core's vss it shared the
* bond with stage 2's output current, and 20 pH there took mu below 1 at the d2 resonance.
Xlad rfin lad vssin ladder
Xcpl ladc g1c vf1 d1c g2c vb2 d2c rfoutc gc couple
Xs1 g1 g1m d1 vd1 gs1 stage1
Xs2 g2m d2 pks vd2 gs2 stage2
Xbias iref vb1b vb2b vd1 gb bias
* Lpk: peaking coil vdd -> pk, off core, 6.8 nH: lifts stage 2's load toward the top edge (review R2).
XLpk vdd pk coil l=6.8n

* Low band: its own ladder and input ground, its branch on d1, and the band switch
Xladb rfin_lb ladb vssin_lb ladder_lb
Xlb ladb g1b g1bm vf1b d1 gs1 branch_lb
Xctl band vb1 vf1 vf1b g1 g1b vd1 gs1 vssin vssin_lb ctl

* Drawn gate resistances, between each gate bus and its fingers (printed by make layout)
RgM1 g1 g1m 1.02                       ; CF lands on the bus, ahead of it
RgM2 g2 g2m 1.21
RgM1b g1b g1bm 1.02                    ; M1's unit and fingers

* Drawn wires and straps (layout/core.tcl, cell core), each as make layout prints it: series L
* (straight strip) and R (the kit's sheet values), its C to the substrate half at each end, to that
* end's ground. Magic extracts no inductance; each block's own loads come with its extraction.

* Ground star: the vss pin lands on M2's source bus; each other block has its own strap to it
Lvss gs2 vssw 21p                      ; 33.2 x 3.4 um met5
Rvss vssw vss 0.283
Cvss gs2 vss 3.6f
Lvss1 gs1 gs1w 82p                     ; stage1, 97.4 x 3.6 um met5
Rvss1 gs1w gs2 0.785
Cvss1a gs1 gs2 5f
Lvssb gb gbw 121p                      ; bias, 37.1 x 3.5 + 103.9 x 2 um met5
Rvssb gbw gs2 1.81
Cvssba gb gs2 6.7f
Lvssc gc gcw 1p                        ; couple ring to stage2's vss bar, 4.5 x 3.4 um met2
Rvssc gcw gs2 0.165
Cvssc gc gs2 0.9f

* Supply: one strap from the vdd pin past bias and stage1 (taken at its far end), then a drop to
* stage 2
Lvdd vdd vddw 187p                     ; 187.5 x 3 um met5
Rvdd vddw vd1 1.81
Cvdda vdd vss 9.2f
Cvddb vd1 gs1 9.2f
Lvd2 vd1 vd2w 27p                      ; 38.9 x 3 um met4
Rvd2 vd2w vd2 0.609
Cvd2 vd2 gs2 4.1f
Lwpk pks pkw 56p                       ; to the pk pin, 74.1 x 4.4 um met5
Rwpk pkw pk 0.489
Cwpka pks gs2 4.1f
Cwpkb pk vss 4.1f

* Inter-block wires
Lwlad lad ladw 1p                      ; lad pin to Cc1, 4.5 x 4 um met3
Rwlad ladw ladc 0.053
Cwlad ladc gc 0.9f
Lwg1 g1c g1w 44p                       ; Cc1 spine to CF's landing, 60.4 x 4 um met5
Rwg1 g1w g1 0.438
Cwg1a g1c gc 3.25f
Cwg1b g1 gs1 3.25f
Lwd1 d1 d1w 32p                        ; M1 drain bus to Cc2, 49.9 x 2 um met3
Rwd1 d1w d1c 1.17
Cwd1a d1 gs1 2.9f
Cwd1b d1c gc 2.9f
Lwg2 g2c g2w 25p                       ; Cc2 spine to M2 gate bus, 15.3 x 4 + 27.3 x 2 um met5
Rwg2 g2w g2 0.507
Cwg2a g2c gc 2.25f
Cwg2b g2 gs2 2.25f
Lwd2 d2 d2w 35p                        ; M2 drain bus to Cout, 49.9 x 4 um met3
Rwd2 d2w d2c 0.586
Cwd2a d2 gs2 3.45f
Cwd2b d2c gc 3.45f
Lwout rfoutc rfoutw 17p                ; Cout spine to the rfout pin, 32 x 6 um met5
Rwout rfoutw rfout 0.155
Cwouta rfoutc gc 2.1f
Cwoutb rfout vss 2.1f
Rwvb1 vb1b vb1 50.4                    ; bias feeds, 0.5 um met2, about 200 um each;
* iref's strap (0.72 ohm in a 100 uA feed) is left out
Cwvb1a vb1b gb 8.7f
Cwvb1b vb1 gc 8.7f
Rwvb2 vb2b vb2 41.3
Cwvb2a vb2b gb 7.1f
Cwvb2b vb2 gc 7.1f
.ends blolad
