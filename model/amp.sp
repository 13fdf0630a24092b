* model amp: the whole amplifier at this corner, transistors (extracted core): its operating
* point, which biases the block simulations of model/stages.sp, and S21 at 1.6 GHz with 50-ohm
* ports as in benches/sparams.sp (S21 = 2 V2/E1).
* bench.py fills the @...@ names: the corner's header and netlist from signoff, the project root.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/blolad.sp
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Xd p1 p2 iref vdd 0 0 blolad
V1 e1 0 dc 0 ac 1
R1 e1 p1 50
R2 p2 0 50
.control
set num_threads=1
set numdgt=12
op
* each stage's terminals against its own ground pin (the top's straps drop a little)
let vg1 = v(xd.g1m) - v(xd.gs1)
let vd1 = v(xd.d1) - v(xd.gs1)
let vdd1 = v(xd.vd1) - v(xd.gs1)
let vg2 = v(xd.g2) - v(xd.gs2)
let vd2 = v(xd.d2) - v(xd.gs2)
let vpk = v(xd.pk) - v(xd.gs2)
let vdd2 = v(xd.vd2) - v(xd.gs2)
echo ".param vg1 = $&vg1" > bias.inc
echo ".param vd1 = $&vd1" >> bias.inc
echo ".param vdd1 = $&vdd1" >> bias.inc
echo ".param vg2 = $&vg2" >> bias.inc
echo ".param vd2 = $&vd2" >> bias.inc
echo ".param vpk = $&vpk" >> bias.inc
echo ".param vdd2 = $&vdd2" >> bias.inc
ac lin 1 1.6g 1.6g
let s21 = db(2*v(p2)/v(e1))
echo "s21_transistor_db = $&s21" > amp_s21.txt
* the band edges, for the model's S21 over the band
ac lin 1 0.8g 0.8g
let s21 = db(2*v(p2)/v(e1))
echo "s21_transistor_0g8_db = $&s21" >> amp_s21.txt
ac lin 1 2.5g 2.5g
let s21 = db(2*v(p2)/v(e1))
echo "s21_transistor_2g5_db = $&s21" >> amp_s21.txt
.endc
.end
