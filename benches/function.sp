* function: the whole LNA from a supply ramp, bias settled, then small tones across the band
* vdd rises from 0 over 100 ns (a real edge); the 100 uA reference follows it. The slowest pole
* of the bias is not the ~ 3 MHz RC filter but Cc1 (30 pF) charging through Rf1 + Rb1 (~ 48 kohm):
* in ramp runs the supply current settled with ~ 1.8 us at tt and ~ 2.3 us at ff_cold, and at
* 10 us it was within 0.15 % of its final value at every corner (d1 within 1.3 mV). So the
* tones start at 10 us.
* Tones: 0.8, 1.6 and 2.5 GHz at once, each an EMF of 0.632 mV behind 50 ohm (-60 dBm
* available), SIN with a 10 us delay, so they start from zero at 10 us and the delay is a
* breakpoint. -60 dBm, not -40: 1.6 GHz is the second harmonic of 0.8 GHz and 0.8 GHz is
* 1.6 - 0.8, so second-order products land on the tones, and their rectified part shifts the
* bias. At -40 dBm the gains read up to 0.05 dB off an AC run at the operating point and moved
* 0.01 dB between the two windows; at -60 dBm they agree with AC within 0.01 dB at tt.
* Steps: tmax = 10 ns, so ngspice takes long steps over the ramp; reltol = 1e-5 with trtol = 1
* make the local error control take ~ 5 ps steps once the tones run (the default tolerances
* took ~ 50 ps and read 0.6 dB low at 2.5 GHz; these agree within 0.003 dB at tt with fixed
* 2.5 ps steps from the operating point). Output is kept from 10 us (tstart) and linearize puts
* it on a uniform 2.5 ps grid by linear interpolation.
* tools/spectrum.py gain reads the gains over two 20 ns windows, 10.02-10.04 us and
* 10.18-10.20 us (each a whole number of periods of all three tones: 16, 32 and 50 in 20 ns:
* coherent 50 MHz bins, rectangular window), fails unless they agree within 0.005 dB (the bias
* has settled), and gives gain_db, the least transducer gain 20 log10(|Vout| / (|E| / 2)),
* from the later window. The EMF node e is written with the output.
.include $ROOT/blocks/blolad.sp
.option reltol=1e-5 trtol=1
Vdd vdd 0 pwl(0 0 100n {vdd})
Iref vdd iref 100u
Rref vdd iref 1meg
Vt1 e1 0 sin(0 0.632m 0.8g 10u)
Vt2 e2 e1 sin(0 0.632m 1.6g 10u)
Vt3 e e2 sin(0 0.632m 2.5g 10u)
Rs e p1 50
Xd p1 p2 iref vdd 0 0 blolad
R2 p2 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(e) v(p2)
tran 2.5p 10.2u 10u 10n
linearize v(e) v(p2)
wrdata function.txt v(e) v(p2)
.endc
.end
