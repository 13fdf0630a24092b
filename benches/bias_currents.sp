* bias_currents: stage currents set by the bias block, neighbours as schematics
* The slowest pole is Cc1 charging through Rf1 + Rb1 (1.5 to 2.2 us), so figures are read at 14 to 15 us.
.include $ROOT/blocks/couple.sp
.include $ROOT/blocks/stage1.sp
.include $ROOT/blocks/stage2.sp
.include $ROOT/blocks/coil.sp
* supply ramp, 100 uA reference with 1 Mohm
Vdd vdd 0 pwl(0 0 100n {vdd})
Iref vdd iref 100u
Rref vdd iref 1meg
* block under test
Xbias iref vb1 vb2 vdd 0 bias
* neighbours, 50-ohm ports
Xcpl lad g1 vb1 d1 g2 vb2 d2 rfout 0 couple
Xs1 g1 g1m d1 vdd1 0 stage1
* g1 to M1's gate bus through its drawn gate resistance, as printed by make layout
RgM1 g1 g1m 1.02
Xs2 g2 d2 pk vdd2 0 stage2
XLpk vdd2 pk coil l=6.8n
Rlad lad 0 50
Rout rfout 0 50
* stage supply ammeters
Vi1 vdd vdd1 0
Vi2 vdd vdd2 0
.tran 1n 15u 0 10n
* stage currents, gate bias
.meas tran i1_ma avg par('i(Vi1)*1000') from=14u to=15u
.meas tran i2_ma avg par('i(Vi2)*1000') from=14u to=15u
.meas tran vb1_v avg v(vb1) from=14u to=15u
.meas tran vb2_v avg v(vb2) from=14u to=15u
.end
