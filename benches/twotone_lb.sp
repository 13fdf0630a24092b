* twotone_lb: IIP3 of the low band from a two-tone transient started from the operating point
* band = 1. Tones 0.6 and 0.65 GHz at rfin_lb, 11.25 mV EMF each behind 50 ohm (-35 dBm a tone),
* then 6 dB lower for the slopes; rfin ended in 50 ohm. IM3 at 0.55 and 0.7 GHz over 10-30 ns:
* whole periods of every tone on 50 MHz bins, as twotone.sp (tools/spectrum.py iip3_lb).
.include $ROOT/blocks/blolad.sp
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
.include $ROOT/benches/band.sp
.param band=1
Vt1 e1 0 sin(0 11.25m 0.6g)
Vt2 e e1 sin(0 11.25m 0.65g)
Rs e p3 50
Xd p1 p3 p2 iref band vdd 0 0 0 blolad
R1 p1 0 50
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
alter @vt1[sin] = [ 0 5.623m 0.6g ]
alter @vt2[sin] = [ 0 5.623m 0.65g ]
tran 2.5p 30n 0 2.5p
linearize v(e) v(p2)
wrdata twotone_2.txt v(e) v(p2)
.endc
.end
