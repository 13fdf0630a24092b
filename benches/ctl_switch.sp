* ctl_switch: the band switch with band = 1 (low band), neighbours as schematics. The selected
* feed Sb passes vb1 to Rf1b; the deselected shunt Ta holds the main gate g1 at vss.
.include $ROOT/blocks/couple.sp
.include $ROOT/blocks/stage1.sp
.include $ROOT/blocks/stage2.sp
.include $ROOT/blocks/bias.sp
.include $ROOT/blocks/branch_lb.sp
.include $ROOT/blocks/coil.sp
* supply, bias, band = 1
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Vband band 0 {vdd}
Xbias iref vb1 vb2 vdd 0 bias
* the shunts' returns vssin, vssin_lb on ground, as the ladders' grounds
Xdut band vb1 vf1 vf1b g1 g1b d1 vdd 0 0 0 ctl
* neighbours: both branches on d1, stage 2, Lpk, port; both ladders' ends at 50 ohm
Xcpl lad g1 vf1 d1 g2 vb2 d2 rfout 0 couple
Rlad lad 0 50
Xs1 g1 g1m d1 vdd 0 stage1
RgM1 g1 g1m 1.02
Xlb ladb g1b g1bm vf1b d1 0 branch_lb
Rladb ladb 0 50
RgM1b g1b g1bm 1.02
Xs2 g2 d2 pk vdd 0 stage2
XLpk vdd pk coil l=6.8n
Rport rfout 0 50
* 1 A into g1: v(g1) is the shunted gate's impedance
Iin 0 g1 dc 0 ac 1
.control
op
let drop = 1000 * abs(v(vf1b) - v(vb1))
echo feed_drop_mv = $&drop
ac lin 1 1meg 1meg
let rs = real(v(g1))
echo shunt_on_ohm = $&rs
.endc
.end
