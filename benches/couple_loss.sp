* couple_loss: coupling loss of couple across 0.8 to 2.5 GHz, loaded by its neighbours
* lad is driven from a 50-ohm source through the ladder; g1 loads on stage1, g2 on stage2 with Lpk,
* rfout on 50 ohm; vb1 and vb2 come from the bias block and its 100 uA reference.
* cc1_db, cc2_db, cout_db: least |v(g1)/v(lad)|, |v(g2)/v(d1)|, |v(rfout)/v(d2)| in the band;
* loss_min_db: the least of the three. rf1_drop_uv: DC drop across Rf1 (M1's gate leakage).
* The kit's nfet_01v8 has igcmod = igbmod = 0, so rf1_drop_uv reads zero within rounding.
.include $ROOT/blocks/ladder.sp
.include $ROOT/blocks/stage1.sp
.include $ROOT/blocks/stage2.sp
.include $ROOT/blocks/bias.sp
* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Xbias iref vb1 vb2 vdd 0 bias
* source and ladder
Vs es 0 dc 0 ac 1
Rs es rfin 50
Xlad rfin lad 0 ladder
* block under test
Xcpl lad g1 vb1 d1 g2 vb2 d2 rfout 0 couple
* loads
Xs1 g1 g1m d1 vdd 0 stage1
* g1 to M1's gate bus through its drawn gate resistance, as printed by make layout
RgM1 g1 g1m 1.02
Xs2 g2 d2 pk vdd 0 stage2
XLpk vdd pk coil l=6.8n
Rout rfout 0 50
.control
op
let drop = (v(vb1) - v(g1))*1e6
echo "rf1_drop_uv = $&drop"
ac lin 171 800meg 2.5g
let a = vecmin(db(v(g1)/v(lad)))
let b = vecmin(db(v(g2)/v(d1)))
let c = vecmin(db(v(rfout)/v(d2)))
let ab = (a + b - abs(a - b))/2
let m = (ab + c - abs(ab - c))/2
echo "cc1_db = $&a"
echo "cc2_db = $&b"
echo "cout_db = $&c"
echo "loss_min_db = $&m"
.endc
.end
