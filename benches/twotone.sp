* twotone: IIP3 of the whole LNA from a two-tone transient started from the operating point
* Two tones at 1.6 and 1.8 GHz, each an EMF of 11.25 mV behind the 50-ohm port-1 resistance
* (available power A^2/(8*50) = -35 dBm a tone: 20 dB below the -15 dBm row, so the post's
* 15 dB back-off holds for any IIP3 down to -20 dBm); port 2 ends in 50 ohm. At tt the figure
* moved 0.06 dB from -30 to -40 dBm tones and 0.02 dB from -35 to -40. A second run 6 dB lower
* (5.623 mV, -41 dBm) gives the slopes: tools/spectrum.py iip3 fails unless IM3 grows
* 3 +- 0.5 dB/dB and the fundamentals 1 +- 0.2. IM3 is read at 2*f1-f2 = 1.4 GHz and
* 2*f2-f1 = 2.0 GHz over 10-30 ns; at tt the empty bins beside them (1.35, 1.45, 1.95, 2.05 GHz)
* read at least 35 dB below IM3 at both levels.
* Sampling: tmax = tstep = 2.5 ps, so ngspice never steps further than the output grid, and
* linearize puts the run on t = n * 2.5 ps by linear interpolation between points at most
* 2.5 ps apart (error < (2 pi 2 GHz 2.5 ps)^2/8 = 1.2e-4 of a tone, the same at every level; the
* steps are all but uniform, so it makes no new frequencies; 1 ps steps moved IIP3 by 0.0004 dB
* at tt). 10-30 ns is then 8000 uniform samples, and 20 ns holds 28, 32, 36 and 40
* periods of 1.4, 1.6, 1.8 and 2.0 GHz: each tone sits on a 50 MHz bin of a rectangular window,
* coherent, with no leakage between them. The EMF node e is written with the output, so the
* post measures the available power that it divides by.
* The sources are in series: each tone is a plain SIN from zero phase at t = 0 (no step).
.include $ROOT/blocks/blolad.sp
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Vt1 e1 0 sin(0 11.25m 1.6g)
Vt2 e e1 sin(0 11.25m 1.8g)
Rs e p1 50
Xd p1 p2 iref vdd 0 0 blolad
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
