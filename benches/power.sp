* power: supply power at the settled bias, reference included
* vdd rises from 0 over 100 ns (a real edge); the 100 uA reference is a current source from vdd
* with 1 Mohm beside it, so its draw comes from the same supply and is counted. The slowest pole
* of the bias is Cc1 (~ 30 pF) charging through Rf1 + Rb1 (~ 50 kohm), ~ 1.5 to 2.2 us over the
* corners: the average is taken over 14 to 15 us, more than 6 time constants after the ramp.
* p_mw = vdd * mean supply current, in mW. Also printed (informative): the gate bias vb_v and
* the drains of M1 and M2 (vd1_v, vd2_v), whose VDS less VDsat is the stages' headroom.
.include $ROOT/blocks/blolad.sp
Vdd vdd 0 pwl(0 0 100n {vdd})
Iref vdd iref 100u
Rref vdd iref 1meg
Xd p1 p2 iref vdd 0 0 blolad
R1 p1 0 50
R2 p2 0 50
.tran 1n 15u 0 10n
.meas tran iavg avg i(Vdd) from=14u to=15u
.meas tran p_mw param='-iavg*vdd*1000'
.meas tran vb_v avg v(xd.vb1) from=14u to=15u
.meas tran vd1_v avg v(xd.d1) from=14u to=15u
.meas tran vd2_v avg v(xd.d2) from=14u to=15u
.end
