* model: the amplifier with blolad_amp (model/blolad.va, compiled to blolad.osdi) in place of
* stage1, stage2, bias, ctl and branch_lb's stage part, main band (top_model.sp: blocks/blolad.sp
* with those instances replaced, its wires, straps and RgM1 kept); the ladders, couple, coils and
* branch_lb's feed are the corner's netlist elements (passives.spice, from signoff's netlist).
* Parameters: params.inc from model/fit.py.
* The model's voltages are increments about the bias, so the supply is AC ground at 0 V.
*  - AC at 1.6 GHz: S21 = 2 V2/E with 50-ohm ports, as the transistors' in model/amp.sp;
*  - the two-tone transients of benches/twotone.sp, its stimulus and output unchanged (bench.py
*    fails unless the source, port and analysis lines match that deck's), read by
*    tools/spectrum.py's IIP3 with its slope checks.
.include @HEADER@
.include passives.spice
.include top_model.sp
.include params.inc
Vdd vdd 0 0
Vt1 e1 0 sin(0 11.25m 1.6g)
Vt2 e e1 sin(0 11.25m 1.8g)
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
alter Vt1 ac=1
ac lin 1 1.6g 1.6g
let s21 = db(2*v(p2)/v(e))
echo "s21_model_db = $&s21" > model_s21.txt
ac lin 1 0.8g 0.8g
let s21 = db(2*v(p2)/v(e))
echo "s21_model_0g8_db = $&s21" >> model_s21.txt
ac lin 1 2.5g 2.5g
let s21 = db(2*v(p2)/v(e))
echo "s21_model_2g5_db = $&s21" >> model_s21.txt
alter Vt1 ac=0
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
