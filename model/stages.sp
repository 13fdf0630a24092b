* model stages: stage1 and stage2 alone, each cell held at the amplifier's bias (bias.inc, from
* model/amp.sp) by sources on every terminal, its supply pin AC grounded; ground is its vss pin.
*  - AC over the band, one run a driven terminal (1 V): the cells' Y-parameters, whose real
*    and imaginary parts give the model's conductances and capacitances;
*  - DC over a grid of gate and drain voltage about the bias: each stage's drain current for the
*    Taylor fit (stage 2 with pk held, so M2's current is the sum at d2 and pk: RL2's cancels);
*  - .noise over the band of each drain current with the gate held (copied by Fn, Fn2 into
*    noiseless 1 ohm), at the bias and with M1, M2 off: the difference is each channel's noise,
*    the rest RL1's at d1 and RL2's at d2; pk's current (Fp) holds RL2's and Rd's.
* Offsets sweep in series with the bias sources (Vg1s ...), so each grid holds the bias point.
* Stage 1 is the selected band's input device with its gate bus and gates joined (the model's
* stage 1 has one gate node), the shared load (stage1's RL1 and CL1), ctl's load on stage 1 (its
* two gate shunts, their gates at the band's rails and their returns on ground, and the d1 trim,
* on at band 1, its MIM over an off switch at band 0), and the other branch's gate bus gx held at
* its bias (its feedback MIM is then a capacitance to gx, the model's cxd, never in CL1). The
* top's wires between these cells (d1 to d1b, g1 to g1t, g1b to g1bt, the returns' straps) stay
* in the model's top, not here. bench.py writes the three instances: stage1, branch_lb_stage
* (branch_lb's elements on d1 and M1b's gates) and ctl_load (ctl's elements on either gate bus
* or d1), both cells in branch_lb_stage.spice.
.include @HEADER@
.include @NETLIST@
.include branch_lb_stage.spice
.include bias.inc
* stage 1, the other branch and the band switch
@STAGEONE@
Vgx gx 0 dc {vgx} ac 0
Vband vband 0 dc @BANDLEVEL@
Vbandx vbandx 0 dc @BANDXLEVEL@
Vg1 g1 g1o dc {vg1} ac 0
Vg1s g1o 0 dc 0
Vd1 d1 d1o dc {vd1} ac 0
Vd1s d1o 0 dc 0
Vdd1 vs1 0 dc {vdd1}
Fn 0 nout Vd1 1
Rn nout 0 1 noisy=0
* stage 2
Xs2 g2 d2 pk vs2 0 stage2
Vg2 g2 g2o dc {vg2} ac 0
Vg2s g2o 0 dc 0
Vd2 d2 d2o dc {vd2} ac 0
Vd2s d2o 0 dc 0
Vpk pk 0 dc {vpk} ac 0
Vdd2 vs2 0 dc {vdd2}
Fn2 0 nout2 Vd2 1
Rn2 nout2 0 1 noisy=0
Fp 0 npk Vpk 1
Rp npk 0 1 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
option sparse
alter Vg1 ac=1
alter Vg2 ac=1
ac @SWEEP@
wrdata y_g.txt i(Vg1) i(Vd1) i(Vgx) i(Vg2) i(Vd2) i(Vpk)
alter Vg1 ac=0
alter Vg2 ac=0
alter Vd1 ac=1
alter Vd2 ac=1
ac @SWEEP@
wrdata y_d.txt i(Vg1) i(Vd1) i(Vgx) i(Vg2) i(Vd2) i(Vpk)
alter Vd1 ac=0
alter Vd2 ac=0
alter Vpk ac=1
ac @SWEEP@
wrdata y_p.txt i(Vg2) i(Vd2) i(Vpk)
alter Vpk ac=0
alter Vgx ac=1
ac @SWEEP@
wrdata y_x.txt i(Vg1) i(Vd1) i(Vgx)
alter Vgx ac=0
dc Vg1s @DVG@ Vd1s @DVD@
wrdata dc1.txt v(g1) v(d1) i(Vd1)
dc Vg2s @DVG@ Vd2s @DVD@
wrdata dc2.txt v(g2) v(d2) i(Vd2) i(Vpk)
* noise: each run leaves its integral as the current plot, the spectrum is the one before
alter Vg1 ac=1
alter Vg2 ac=1
noise v(nout) Vg1 @SWEEP@
setplot previous
wrdata noise_on.txt onoise_spectrum
noise v(nout2) Vg2 @SWEEP@
setplot previous
wrdata noise2_on.txt onoise_spectrum
alter Vg1 dc=0
alter Vg2 dc=0
noise v(nout) Vg1 @SWEEP@
setplot previous
wrdata noise_off.txt onoise_spectrum
noise v(nout2) Vg2 @SWEEP@
setplot previous
wrdata noise2_off.txt onoise_spectrum
noise v(npk) Vg2 @SWEEP@
setplot previous
wrdata noise_pk.txt onoise_spectrum
.endc
.end
