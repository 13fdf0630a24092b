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
Xlb ladbc g1b g1bm vf1bc d1b glb branch_lb
Xctl bandc vb1 vf1s vf1b g1t g1bt d1t vdc gs1 vssinc vssinbc ctl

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
Lvdd vdd vddw 190p                     ; 190.1 x 3 um met5
Rvdd vddw vd1 1.84
Cvdda vdd vss 9.3f
Cvddb vd1 gs1 9.3f
Lvd2 vd1 vd2w 27p                      ; 38.9 x 3 um met4
Rvd2 vd2w vd2 0.609
Cvd2 vd2 gs2 4.1f
Lwpk pks pkw 56p                       ; to the pk pin, 74.1 x 4.4 um met5
Rwpk pkw pk 0.489
Cwpka pks gs2 4.1f
Cwpkb pk vss 4.1f

* Inter-block wires
Lwlad lad ladw 2p                      ; lad pin to Cc1, 7.2 x 4 um met3
Rwlad ladw ladc 0.084
Cwlad ladc gc 1.3f
Lwg1 g1c g1w 31p                       ; Cc1 spine to CF's landing, 46.4 x 4 um met5
Rwg1 g1w g1 0.336
Cwg1a g1c gc 2.55f
Cwg1b g1 gs1 2.55f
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
Rwvb1 vb1b vb1 34.6                    ; bias feeds, 0.5 um met2, about 150 to 200 um each;
* iref's strap (0.76 ohm in a 100 uA feed) is left out. vb1 now ends at ctl.
Cwvb1a vb1b gb 5.7f
Cwvb1b vb1 gs1 5.7f
Rwvb2 vb2b vb2 39.6
Cwvb2a vb2b gb 6.8f
Cwvb2b vb2 gc 6.8f

* Low band: wires and straps to branch_lb and ctl
Lwladb ladb ladbw 1p                   ; lad_lb pin to Cc1b, 4.5 x 4 um met3
Rwladb ladbw ladbc 0.053
Cwladb ladbc glb 0.9f
Lwd1b d1 d1bw 45p                      ; CF's d1 strap to M1b's drain bus, 49.5 x 2.1 + 14.4 x 3 um met4
Rwd1b d1bw d1b 1.33
Cwd1ba d1 gs1 3.25f
Cwd1bb d1b glb 3.25f
Lwd1t d1 d1tw 2p                       ; CF's bottom-plate strip to ctl's trim, 2.6 x 2 um met4 + 4.1 x 2 um met5
Rwd1t d1tw d1t 0.120
Cwd1ta d1 gs1 0.45f
Cwd1tb d1t gs1 0.45f
Lwg1t g1 g1tw 10p                      ; CF's landing to Ta, 18 x 2.4 um met5
Rwg1t g1tw g1t 0.218
Cwg1ta g1 gs1 0.95f
Cwg1tb g1t gs1 0.95f
Lwg1b g1bt g1bw 63p                    ; Tb to Cc1b's spine side, 19.8 x 1 um met3 + 56.4 x 2 + 6.5 x 1.8 um met5
Rwg1b g1bw g1b 1.86
Cwg1ba g1bt gs1 3.95f
Cwg1bb g1b glb 3.95f
Lvsslb glb glbw 67p                    ; M1b's vss, 29.4 x 5 um met5 + 75.8 x 8 um met4, onto
Rvsslb glbw gs2 0.616                  ; stage1's strap 13 um short of the star
Cvsslba glb gs2 7.45f
Rwvf1 vf1s vf1 22.4                    ; ctl's feeds and control, 0.5 um met1 to met4
Cwvf1a vf1s gs1 4.0f
Cwvf1b vf1 gc 4.0f
Rwvf1b vf1b vf1bc 15.1
Cwvf1ba vf1b gs1 3.35f
Cwvf1bb vf1bc glb 3.35f
Rwband band bandc 18.0
Cwbanda band vss 7.45f
Cwbandb bandc gs1 7.45f
Rwvddc vd1 vdc 1.40
Cwvddc vdc gs1 1.3f

* The shunts' returns, each on its own strap from ctl to its pin beside its ladder's (note 38)
Lvssin vssinc vssinw 289p              ; Ta to the vssin pin: 28.1 x 2 + 140.4 x 2.3 um met4, 137.7 x 3 um met5
Rvssin vssinw vssin 4.87
Cvssina vssinc gs1 14.7f
Cvssinb vssin gc 14.7f
Lvssinb vssinbc vssinbw 147p           ; Tb to the vssin_lb pin: met3 and met4, 96.7 x 3 um met5
Rvssinb vssinbw vssin_lb 2.61
Cvssinba vssinbc gs1 10.2f
Cvssinbb vssin_lb glb 10.2f
.ends blolad
