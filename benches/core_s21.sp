* core_s21: S21 at 2.5 GHz of the whole drawn core, with the ladder, coils and Lpk around it
* 50-ohm ports; port 1 drives the ladder, port 2 is rfout. Bias from 100 uA into iref, grounds
* ideal. The core's extraction has g1 joined to M1's gate bus (no RgM1) and no wire inductance.
.include $ROOT/blocks/ladder.sp
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Xlad p1 lad 0 ladder
* main band (band low); the low band's ladder end at 50 ohm; the shunts' returns (vssin,
* vssin_lb) on the ladders' grounds, as the top ties them
Xdut lad p2 pk iref vdd 0 ladb 0 0 0 core
Rladb ladb 0 50
XLpk vdd pk coil l=6.8n
V1 e1 0 dc 0 ac 1
R1 e1 p1 50
R2 p2 0 50
.control
set num_threads=1
ac lin 1 2.5g 2.5g
let s21 = db(2*v(p2)/v(e1))
echo s21_2g5_db = $&s21
.endc
.end
