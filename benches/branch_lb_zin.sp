* branch_lb_zin: Miller input resistance of branch_lb at g1b at 0.6 GHz, low band selected,
* neighbours as schematics. lad is tied to g1b, so Cc1b is shorted and Zin is the branch's own
* with Rf1b at its gate; ctl holds the main gate g1 at vss and feeds vb1 to Rf1b.
.include $ROOT/blocks/couple.sp
.include $ROOT/blocks/stage1.sp
.include $ROOT/blocks/stage2.sp
.include $ROOT/blocks/bias.sp
.include $ROOT/blocks/ctl.sp
.include $ROOT/blocks/coil.sp
* supply, bias, band = 1
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Vband band 0 {vdd}
Xbias iref vb1 vb2 vdd 0 bias
* the shunts' returns vssin, vssin_lb on ground, as the ladders' grounds
Xctl band vb1 vf1 vf1b g1 g1b d1 vdd 0 0 0 ctl
* neighbours: stage 1 deselected, Cc2, stage 2, Lpk, port; the main ladder's end at 50 ohm
Xcpl lad g1 vf1 d1 g2 vb2 d2 rfout 0 couple
Rlad lad 0 50
Xs1 g1 g1m d1 vdd 0 stage1
RgM1 g1 g1m 1.02
Xdut g1b g1b g1bm vf1b d1 0 branch_lb
* g1b to M1b's gate bus through its drawn gate resistance, as printed by make layout
RgM1b g1b g1bm 1.02
Xs2 g2 d2 pk vdd 0 stage2
XLpk vdd pk coil l=6.8n
Rport rfout 0 50
* 1 A into g1b: v(g1b) is Zin
Iin 0 g1b dc 0 ac 1
.control
ac lin 1 0.6g 0.6g
let zr = real(v(g1b))
let zi = imag(v(g1b))
echo zin_re_ohm = $&zr
echo zin_im_ohm = $&zi
.endc
.end
