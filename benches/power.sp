* power: supply power at the settled bias, reference included
* Ramp 100 ns; the reference is a current source from vdd, so its draw is counted. Average over
* 14-15 us, more than 6 time constants of the bias settling (Cc1 through Rf1 + Rb1, review P5).
* Also printed: stage currents i1_ma (RL1's strap), i2_ma (Lpk and Rd's strap), the gate bias vb_v,
* the drains vd1_v, vd2_v, and from the devices gm, gm/Id and VDS - VDsat of each stage (opbias.py).
.include $ROOT/blocks/blolad.sp
Vdd vdd 0 pwl(0 0 100n {vdd})
Iref vdd iref 100u
Rref vdd iref 1meg
.include $ROOT/benches/band.sp
.param band_ramp=1
Xd p1 p3 p2 iref band vdd 0 0 0 blolad
R3 p3 0 50
R1 p1 0 50
R2 p2 0 50
.control
set num_threads=1
tran 1n 15u 0 10n
meas tran iavg avg i(Vdd) from=14u to=15u
meas tran vsup avg v(vdd) from=14u to=15u
meas tran ivdd avg i(l.xd.lvdd) from=14u to=15u
meas tran i2rd avg i(l.xd.lvd2) from=14u to=15u
meas tran i2pk avg i(l.xd.xlpk.lc) from=14u to=15u
meas tran vb_v avg v(xd.vb1) from=14u to=15u
meas tran vd1_v avg v(xd.d1) from=14u to=15u
meas tran vd2_v avg v(xd.d2) from=14u to=15u
let p_mw = -iavg*vsup*1000
* stage 1: the vdd strap less stage 2's drop (the bias block draws no supply current)
let i1_ma = (ivdd-i2rd)*1000
let i2_ma = (i2rd+i2pk)*1000
print p_mw i1_ma i2_ma vb_v vd1_v vd2_v
* every MOSFET at the end of the run, for tools/opbias.py
show m : gm id vds vdsat > opbias.txt
.endc
.end
