* kick: ringing after real-edge kicks, from the operating point: every feedback loop decays
* Kicks one after another (50 ps edges, 200 ps wide): 1 ns at port 1 and 2 ns at port 3, rfin_lb
* (20 mV EMF: ladders and CF loops), 3 ns into g1, 4 ns into g1b and 5 ns into g2 (1 V through
* 10 fF: the d2 resonance, Cgd2), in either band.
* ring_db: largest |v(p2) - v0| over 15-20 ns against that from the first kick to 15 ns
* (tools/spectrum.py ring). The gate-feed recovery leaves a smooth tail of a few uV there, so the
* raw maximum bounds the ringing; ring_detrended_db shows what of it oscillates.
* No port-2 kick: Cout into the two 50-ohm ends is a 2 ns first-order tail, not a loop.
.include $ROOT/blocks/blolad.sp
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Vkp e 0 pulse(0 20m 1n 50p 50p 200p 1)
Rs e p1 50
Vkp3 e3 0 pulse(0 20m 2n 50p 50p 200p 1)
Rs3 e3 p3 50
Vk1 k1 0 pulse(0 1 3n 50p 50p 200p 1)
Ck1 k1 xd.g1 10f
Vk1b k1b 0 pulse(0 1 4n 50p 50p 200p 1)
Ck1b k1b xd.g1b 10f
Vk2 k2 0 pulse(0 1 5n 50p 50p 200p 1)
Ck2 k2 xd.g2 10f
* Ground bonds: 0 by default, 0.1 nH and 50 mohm for the row stability_ground
.include $ROOT/benches/bonds.sp
.param lgnd=0 rgnd=0
.include $ROOT/benches/band.sp
Xd p1 p3 p2 iref band vdd gip gin ginb blolad
Xb gip gin ginb bonds
R2 p2 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(p2)
tran 2.5p 20n 0 2.5p
wrdata kick.txt v(p2)
.endc
.end
