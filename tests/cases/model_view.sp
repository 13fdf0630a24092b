* model view at work: S21 at 1.6 GHz of blolad_model_tt (written by model/view.py into the
* test's folder beside blolad.osdi), 50-ohm ports, and one large tone, as a user's deck would
.include blolad_model_tt.sp
Vdd vdd 0 0
V1 e 0 dc 0 ac 1 sin(0 63.25m 1.6g)
Rs e p1 50
Xm p1 p2 vdd 0 0 blolad_model_tt
R2 p2 0 50
.control
pre_osdi blolad.osdi
set num_threads=1
set numdgt=12
ac lin 1 1.6g 1.6g
let s21 = db(2*v(p2)/v(e))
echo "s21_view_db = $&s21"
tran 2.5p 10n 0 2.5p
meas tran p2max max v(p2) from=5n to=10n
echo "p2_max = $&p2max"
.endc
.end
