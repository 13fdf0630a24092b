* power: supply power at the settled bias, reference included
* the coil subcircuit arrives with the ladder cell
.include $ROOT/blocks/blolad.sp
Vdd vdd 0 pwl(0 0 100n {vdd})
Iref vdd iref 100u
Rref vdd iref 1meg
Xd p1 p2 iref vdd 0 blolad
R1 p1 0 50
R2 p2 0 50
.tran 1n 1u
.meas tran iavg avg i(Vdd) from=0.8u to=1u
.meas tran p_mw param='-iavg*vdd*1000'
.end
