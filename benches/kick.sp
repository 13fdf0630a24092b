* kick: ringing after real-edge kicks, from the operating point: every feedback loop decays
* Three kicks, one after another so that no mode is cancelled by another kick:
*   1 ns  port 1: a 20 mV EMF pulse (50 ps edges, 200 ps wide) behind the 50-ohm port
*         resistance; it excites the ladder and the CF shunt-feedback loop of stage 1;
*   3 ns  g1: a 1 V pulse (same edges) through 10 fF into the gate of M1 (xd.g1);
*   5 ns  g2: the same through 10 fF into the gate of M2 (xd.g2): the d2 resonance, Cgd2.
* The inner nets are reached by their hierarchical names (xd.g1, xd.g2), which ngspice accepts
* as nodes of top-level elements. Each pulse returns to zero, so no charge is left behind.
* ring_db = 20 log10(max |v(p2) - v0| over 15-20 ns / max |v(p2) - v0| from the first kick to
* 15 ns), v0 being the operating point before 1 ns (tools/spectrum.py ring).
* Nothing slow is removed: over 15-20 ns v(p2) holds only a smooth, non-oscillating tail of the
* gate-feed recovery (a few uV, differentiated by Cout into 50 ohm), far below the ringing
* limit, so the raw maximum bounds the ringing. The post also prints ring_detrended_db, the
* level with a straight line over the window taken out, to show what of it oscillates.
* No port-2 kick: Cout (21 pF) into the two 50-ohm ends is a first-order 2 ns tail, not a loop,
* that would fill the window; the output stage's loops are kicked through g2.
* Steps: tmax = 2.5 ps throughout (the response holds GHz ringing), raw samples written.
.include $ROOT/blocks/blolad.sp
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Vkp e 0 pulse(0 20m 1n 50p 50p 200p 1)
Rs e p1 50
Vk1 k1 0 pulse(0 1 3n 50p 50p 200p 1)
Ck1 k1 xd.g1 10f
Vk2 k2 0 pulse(0 1 5n 50p 50p 200p 1)
Ck2 k2 xd.g2 10f
* Ground bonds: 0 by default, 0.1 nH and 50 mohm for the row stability_ground
.include $ROOT/benches/bonds.sp
.param lgnd=0 rgnd=0
Xd p1 p2 iref vdd gip gin blolad
Xb gip gin bonds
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
