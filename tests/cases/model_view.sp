* model view at work: S21 of blolad_model_tt at 1.6 GHz and of blolad_model_lb_tt at 0.6 GHz
* (written by model/view.py into the test's folder beside blolad.osdi), 50-ohm ports, and one
* large tone at the main band, as a user's deck would
.include blolad_model_tt.sp
Vdd vdd 0 0
V1 e 0 dc 0 ac 1 sin(0 63.25m 1.6g)
Rs e p1 50
Xm p1 p3 p2 vdd 0 0 0 blolad_model_tt
R3 p3 0 50
R2 p2 0 50
V4 e4 0 dc 0 ac 1
Rs4 e4 p4 50
Xl p5 p4 p6 vdd 0 0 0 blolad_model_lb_tt
R5 p5 0 50
R6 p6 0 50
.control
pre_osdi blolad.osdi
set num_threads=1
set numdgt=12
ac lin 1 1.6g 1.6g
let s21 = db(2*v(p2)/v(e))
echo "s21_view_db = $&s21"
ac lin 1 0.6g 0.6g
let s21 = db(2*v(p6)/v(e4))
echo "s21_view_lb_db = $&s21"
tran 2.5p 10n 0 2.5p
meas tran p2max max v(p2) from=5n to=10n
echo "p2_max = $&p2max"
.endc
.end
