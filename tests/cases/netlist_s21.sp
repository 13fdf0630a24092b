* netlist_s21: build/blolad_extracted.spice (make netlist) in a user's deck with the kit's tt
* models: S21 at 1.6 GHz with 50-ohm ports and iref's voltage at the operating point. The
* ports, supply and reference are those of benches/sparams.sp (main band, rfin_lb ended in
* 50 ohm), so make netlist-check holds
* S21 to that bench's s21_1g6_db at tt. Run from the project's root.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/blolad_extracted.spice
.temp 27
Vdd vdd 0 1.8
Iref vdd iref 100u
Rref vdd iref 1meg
Vband band 0 0
Xd p1 p3 p2 iref band vdd 0 0 0 blolad
V1 e1 0 dc 0 ac 1
R1 e1 p1 50
R2 p2 0 50
R3 p3 0 50
.control
set num_threads=1
op
let viref = v(iref)
echo "iref_v = $&viref"
ac lin 1 1.6g 1.6g
let s21 = db(2*v(p2)/v(e1))
echo "s21_1g6_db = $&s21"
.endc
.end
