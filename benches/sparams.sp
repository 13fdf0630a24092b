* sparams: two-port S-parameters of blolad with 50-ohm ports, 10 MHz to 20 GHz
* Port k: an EMF ek behind 50 ohm into pk; run 1 drives port 1, run 2 port 2 (alter). Each run: a
* log sweep (100 a decade) and a 10 MHz linear sweep over the band, which holds 0.8, 1.6, 2.5 GHz.
* tools/sparams.py: S11 = 2 V1/E1 - 1, S21 = 2 V2/E1, S22 = 2 V2/E2 - 1, S12 = 2 V1/E2, and mu.
.include $ROOT/blocks/blolad.sp
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
* Ground bonds: 0 by default, 0.1 nH and 50 mohm for the row mu_ground
.include $ROOT/benches/bonds.sp
.param lgnd=0 rgnd=0
Xd p1 p2 iref vdd gip gin blolad
Xb gip gin bonds
V1 e1 0 dc 0 ac 1
R1 e1 p1 50
V2 e2 0 dc 0 ac 0
R2 e2 p2 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 100 10meg 20g
wrdata port1_wide.txt v(e1) v(e2) v(p1) v(p2)
ac lin 171 800meg 2.5g
wrdata port1_band.txt v(e1) v(e2) v(p1) v(p2)
alter V1 ac=0
alter V2 ac=1
ac dec 100 10meg 20g
wrdata port2_wide.txt v(e1) v(e2) v(p1) v(p2)
ac lin 171 800meg 2.5g
wrdata port2_band.txt v(e1) v(e2) v(p1) v(p2)
.endc
.end
