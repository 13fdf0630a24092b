* spectrum_cubic: a memoryless cubic two-port with a known IIP3, for tools/spectrum.py iip3
* Port 1: two tones of EMF 20 mV (-30 dBm available each) behind 50 ohm into a 50-ohm input,
* so v(p1) = e/2. The output is v(p2) = a*v(p1) + c*v(p1)^3 into 50 ohm, a = 4, c = -168.65:
* IIP3 = sqrt(4a/(3|c|)) = 0.17783 V at the input, an available power of
* 0.17783^2/(2*50) = 0.316 mW = -5.00 dBm (closed form). The second run is 6 dB lower.
* Written like benches/twotone.sp: tmax = tstep = 2.5 ps, linearize, wrdata of v(e) and v(p2).
Vt1 e1 0 sin(0 20m 1.6g)
Vt2 e e1 sin(0 20m 1.8g)
Rs e p1 50
Rin p1 0 50
Bout p2 0 v = 4*v(p1) - 168.65*v(p1)*v(p1)*v(p1)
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
alter @vt1[sin] = [ 0 10m 1.6g ]
alter @vt2[sin] = [ 0 10m 1.8g ]
tran 2.5p 30n 0 2.5p
linearize v(e) v(p2)
wrdata twotone_2.txt v(e) v(p2)
.endc
.end
