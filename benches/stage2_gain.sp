* stage2_gain: voltage gain of stage2 from g2 to the 50-ohm port at 2.5 GHz, neighbours as schematics
.include $ROOT/blocks/couple.sp
.include $ROOT/blocks/bias.sp
.include $ROOT/blocks/coil.sp
* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Xbias iref vb1 vb2 vdd 0 bias
* neighbours: Cc2 and Rf2 at g2, Cout, Lpk, port
Xcpl lad g1 vb1 d1 g2 vb2 d2 rfout 0 couple
Rlad lad 0 50
Xdut g2 d2 pk vdd 0 stage2
XLpk vdd pk coil l=6.8n
Rport rfout 0 50
* drive into Cc2
Vd1 d1 0 dc 0 ac 1
.control
ac lin 1 2.5g 2.5g
let av = db(v(rfout) / v(g2))
echo av_db = $&av
.endc
.end
