* compress: input 1 dB compression of the whole LNA at 1.6 GHz, from the operating point
* Eleven runs of one tone, -41 to -14 dBm available in 3 dB steps, then -10 dBm; each 10 ns, read
* over 5-10 ns (8 periods, coherent). A burst from the operating point: the gate feeds' ~2 us
* settling (review P5) is not in it, so this is the compression of a blocker that has just come.
* tools/compress.py: gain at each level against the first, P1dB where it has fallen 1 dB.
.include $ROOT/blocks/blolad.sp
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Vt e 0 sin(0 11.25m 1.6g)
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
let level = 0
foreach amp 5.63m 7.96m 11.25m 15.89m 22.44m 31.7m 44.77m 63.25m 89.34m 126.2m 200m
  alter @vt[sin] = [ 0 $amp 1.6g ]
  tran 2.5p 10n 0 2.5p
  linearize v(e) v(p2)
  wrdata compress_{$&level}.txt v(e) v(p2)
  let level = level + 1
end
.endc
.end
