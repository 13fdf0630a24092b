* stage1_zin: Miller input resistance of stage1 at g1 at 1.6 GHz, neighbours as schematics
* lad is tied to g1, so Cc1 is shorted and Zin is the stage's own with Rf1 at its gate. The low
* band's branch stands off at d1 (band low: ctl passes vb1 to Rf1 and holds g1b at vssin_lb), so
* that d1 carries its CFb, Cgd and drain junction in place of most of CL1.
.include $ROOT/blocks/couple.sp
.include $ROOT/blocks/stage2.sp
.include $ROOT/blocks/bias.sp
.include $ROOT/blocks/coil.sp
.include $ROOT/blocks/ladder_lb.sp
.include $ROOT/blocks/branch_lb.sp
.include $ROOT/blocks/ctl.sp
* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Xbias iref vb1 vb2 vdd 0 bias
* neighbours: Cc2, stage 2, Lpk, port
Xcpl g1 g1 vf1 d1 g2 vb2 d2 rfout 0 couple
* the low band's branch, deselected, and its ladder ended in 50 ohm
Xctl 0 vb1 vf1 vf1b g1 g1b d1 vdd 0 0 0 ctl
Xlb ladb g1b g1b vf1b d1 0 branch_lb
Xladb rfinb ladb 0 ladder_lb
Rlb rfinb 0 50
Xdut g1 g1m d1 vdd 0 stage1
* g1 to M1's gate bus through its drawn gate resistance, as printed by make layout
RgM1 g1 g1m 1.02
Xs2 g2 d2 pk vdd 0 stage2
XLpk vdd pk coil l=6.8n
Rport rfout 0 50
* 1 A into g1: v(g1) is Zin
Iin 0 g1 dc 0 ac 1
.control
ac lin 1 1.6g 1.6g
let zr = real(v(g1))
let zi = imag(v(g1))
echo zin_re_ohm = $&zr
echo zin_im_ohm = $&zi
.endc
.end
