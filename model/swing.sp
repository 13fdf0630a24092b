* model swing: stage1 and stage2 alone at the amplifier's bias (bias.inc, from model/amp.sp), as
* in model/stages.sp, each stage's drain current over a DC grid of gate and drain voltage that
* spans its swing up to past the input P1dB (model/fit.py WIDE): the model's terms past the bias.
.include @HEADER@
.include @NETLIST@
.include branch_lb_stage.spice
.include bias.inc
* stage 1 as in model/stages.sp: the selected device, the other branch, ctl's load, gx at its bias
@STAGEONE@
Vgx gx 0 dc {vgx}
Vband vband 0 dc @BANDLEVEL@
Vbandx vbandx 0 dc @BANDXLEVEL@
Vg1 g1 g1o dc {vg1}
Vg1s g1o 0 dc 0
Vd1 d1 d1o dc {vd1}
Vd1s d1o 0 dc 0
Vdd1 vs1 0 dc {vdd1}
* stage 2 with pk held: M2's current is the sum at d2 and pk
Xs2 g2 d2 pk vs2 0 stage2
Vg2 g2 g2o dc {vg2}
Vg2s g2o 0 dc 0
Vd2 d2 d2o dc {vd2}
Vd2s d2o 0 dc 0
Vpk pk 0 dc {vpk}
Vdd2 vs2 0 dc {vdd2}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
dc @GRIDONE@
wrdata wide1.txt v(g1) v(d1) i(Vd1)
dc @GRIDTWO@
wrdata wide2.txt v(g2) v(d2) i(Vd2) i(Vpk)
.endc
.end
