* twotone: IIP3 of the whole LNA from a two-tone transient started from the operating point
* Tones 1.6 and 1.8 GHz, 11.25 mV EMF each behind 50 ohm (-35 dBm a tone), then 6 dB lower for the
* slopes (IM3 3 +- 0.5 dB/dB, fundamentals 1 +- 0.2, tools/spectrum.py iip3).
* IM3 at 1.4 and 2.0 GHz over 10-30 ns: 2.5 ps grid (linearize), whole periods of every tone, so
* each sits on a 50 MHz bin of a rectangular window. Evidence for level and step: failure note 18.
.include $ROOT/blocks/blolad.sp
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Vt1 e1 0 sin(0 11.25m 1.6g)
Vt2 e e1 sin(0 11.25m 1.8g)
Rs e p1 50
.include $ROOT/benches/band.sp
Xd p1 p3 p2 iref band vdd 0 0 0 blolad
R3 p3 0 50
R2 p2 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(e) v(p2)
tran 2.5p 30n 0 2.5p
linearize v(e) v(p2)
wrdata twotone_1.txt v(e) v(p2)
alter @vt1[sin] = [ 0 5.623m 1.6g ]
alter @vt2[sin] = [ 0 5.623m 1.8g ]
tran 2.5p 30n 0 2.5p
linearize v(e) v(p2)
wrdata twotone_2.txt v(e) v(p2)
.endc
.end
