* sparams: three-port S-parameters of blolad with 50-ohm ports, 10 MHz to 20 GHz
* Ports: 1 rfin, 2 rfout, 3 rfin_lb. Port k: an EMF ek behind 50 ohm into pk; run k drives port k
* (alter). Each run: a log sweep (100 a decade) and 5 and 10 MHz linear sweeps over the low and
* main bands, which hold 0.4, 0.6, 0.8, 1.6 and 2.5 GHz.
* tools/sparams.py: S_kk = 2 Vk/Ek - 1, S_jk = 2 Vj/Ek; the selected band's two-port and mu, the
* gain from the deselected input, and the deselected input open or shorted (band.sp).
.include $ROOT/blocks/blolad.sp
.include $ROOT/benches/band.sp
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
* Ground bonds: 0 by default, 0.1 nH and 50 mohm for the rows mu_ground, mu_margin, mu_lb
.include $ROOT/benches/bonds.sp
.param lgnd=0 rgnd=0
Xd p1 p3 p2 iref band vdd gip gin ginb blolad
Xb gip gin ginb bonds
V1 e1 0 dc 0 ac 1
R1 e1 p1 50
V2 e2 0 dc 0 ac 0
R2 e2 p2 50
V3 e3 0 dc 0 ac 0
R3 e3 p3 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
echo "$&band_sel" > band.txt
ac dec 100 10meg 20g
wrdata port1_wide.txt v(e1) v(e2) v(e3) v(p1) v(p2) v(p3)
ac lin 81 400meg 800meg
wrdata port1_low.txt v(e1) v(e2) v(e3) v(p1) v(p2) v(p3)
ac lin 171 800meg 2.5g
wrdata port1_band.txt v(e1) v(e2) v(e3) v(p1) v(p2) v(p3)
alter V1 ac=0
alter V2 ac=1
ac dec 100 10meg 20g
wrdata port2_wide.txt v(e1) v(e2) v(e3) v(p1) v(p2) v(p3)
ac lin 81 400meg 800meg
wrdata port2_low.txt v(e1) v(e2) v(e3) v(p1) v(p2) v(p3)
ac lin 171 800meg 2.5g
wrdata port2_band.txt v(e1) v(e2) v(e3) v(p1) v(p2) v(p3)
alter V2 ac=0
alter V3 ac=1
ac dec 100 10meg 20g
wrdata port3_wide.txt v(e1) v(e2) v(e3) v(p1) v(p2) v(p3)
ac lin 81 400meg 800meg
wrdata port3_low.txt v(e1) v(e2) v(e3) v(p1) v(p2) v(p3)
ac lin 171 800meg 2.5g
wrdata port3_band.txt v(e1) v(e2) v(e3) v(p1) v(p2) v(p3)
.endc
.end
