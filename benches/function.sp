* function: the whole LNA from a supply ramp, bias settled, then small tones across the band
* Ramp 100 ns; tones from 20 us: the bias settles through Cc1, Rf1 and Rb1 (~1.5 us), not its RC
* filter (review P5). The feed switch passes vb1 only once the supply is up, so M1's gate starts
* from 0 V, not from the reference's level, and is still 1.3 mV low at 10 us (failure note 56).
* Tones 0.8, 1.6, 2.5 GHz at once, -60 dBm each: 1.6 = 2 x 0.8 and 0.8 = 1.6 - 0.8, so at higher
* levels second-order products land on the tones (failure note 18).
* reltol 1e-5, trtol 1: the default step control reads 0.6 dB low at 2.5 GHz (failure note 18).
* tools/spectrum.py gain: two coherent 20 ns windows (20.02-20.04, 20.18-20.20 us) must agree
* within 0.005 dB; gain_db is the least transducer gain, from the later window.
.include $ROOT/blocks/blolad.sp
.option reltol=1e-5 trtol=1
Vdd vdd 0 pwl(0 0 100n {vdd})
Iref vdd iref 100u
Rref vdd iref 1meg
Vt1 e1 0 sin(0 0.632m 0.8g 20u)
Vt2 e2 e1 sin(0 0.632m 1.6g 20u)
Vt3 e e2 sin(0 0.632m 2.5g 20u)
Rs e p1 50
.include $ROOT/benches/band.sp
.param band_ramp=1
Xd p1 p3 p2 iref band vdd 0 0 0 blolad
R3 p3 0 50
R2 p2 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(e) v(p2)
tran 2.5p 20.2u 20u 10n
linearize v(e) v(p2)
wrdata function.txt v(e) v(p2)
.endc
.end
