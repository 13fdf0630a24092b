* model compress: the input 1 dB compression of the model at 1.6 GHz, beside the transistors'
* (benches/compress.sp, run in the same folder): the amplifier with blolad_amp in place of stage1,
* stage2, bias, ctl and branch_lb's stage part (top_model.sp, passives.spice, params.inc, as in
* model/model.sp), main band, the supply at 0 V (increments about the bias). Its tone, levels and analyses are benches/compress.sp's
* unchanged (bench.py fails unless those lines match), read by tools/compress.py.
.include @HEADER@
.include passives.spice
.include top_model.sp
.include params.inc
Vdd vdd 0 0
Vt e 0 sin(0 11.25m 1.6g)
Rs e p1 50
.include @ROOT@/benches/band.sp
Xd p1 p3 p2 iref band vdd 0 0 0 blolad
R3 p3 0 50
R2 p2 0 50
.control
pre_osdi blolad.osdi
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
