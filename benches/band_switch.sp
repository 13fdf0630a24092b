* band_switch: S21 after an edge on the band pin, in either direction, from a supply ramp
* band is the band switched to: the pin sits at the other band from the ramp on and switches at
* 12 us with a 1 ns edge through 1 kohm. The newly selected gate charges through Rb1, its feed
* switch and Rf into its coupling capacitor (design review E3).
* -60 dBm bursts of 30 ns at the selected input, 1.6 GHz at rfin or 0.6 GHz at rfin_lb, 5, 10
* and 30 us after the edge; each SIN pair cancels after whole periods. Three runs, each with the
* earlier bursts taken out and read over the last 20 ns of its own (tools/spectrum.py switch);
* reltol as in function.sp.
.include $ROOT/blocks/blolad.sp
.option reltol=1e-5 trtol=1
.param band=1
.csparam band_sel={band}
.param a0={0.632m*(1-band)} a1={0.632m*band}
Vdd vdd 0 pwl(0 0 100n {vdd})
Iref vdd iref 100u
Rref vdd iref 1meg
Vband eband 0 pwl(0 0 100n {(1-band)*vdd} 12u {(1-band)*vdd} 12.001u {band*vdd})
Rband eband band 1k
* main band bursts at rfin
V0a e0a 0 sin(0 {a0} 1.6g 17u)
V0b e0b e0a sin(0 {-a0} 1.6g 17.03u)
V0c e0c e0b sin(0 {a0} 1.6g 22u)
V0d e0d e0c sin(0 {-a0} 1.6g 22.03u)
V0e e0e e0d sin(0 {a0} 1.6g 42u)
V0f e1 e0e sin(0 {-a0} 1.6g 42.03u)
R1 e1 p1 50
* low band bursts at rfin_lb
V1a e1a 0 sin(0 {a1} 0.6g 17u)
V1b e1b e1a sin(0 {-a1} 0.6g 17.03u)
V1c e1c e1b sin(0 {a1} 0.6g 22u)
V1d e1d e1c sin(0 {-a1} 0.6g 22.03u)
V1e e1e e1d sin(0 {a1} 0.6g 42u)
V1f e3 e1e sin(0 {-a1} 0.6g 42.03u)
R3 e3 p3 50
Xd p1 p3 p2 iref band vdd 0 0 0 blolad
R2 p2 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
echo "$&band_sel" > band.txt
save v(e1) v(e3) v(p2)
tran 2.5p 17.03u 17.01u 10n
linearize v(e1) v(e3) v(p2)
wrdata switch_5us.txt v(e1) v(e3) v(p2)
alter @v0a[sin] = [ 0 0 1.6g 17u ]
alter @v0b[sin] = [ 0 0 1.6g 17.03u ]
alter @v1a[sin] = [ 0 0 0.6g 17u ]
alter @v1b[sin] = [ 0 0 0.6g 17.03u ]
tran 2.5p 22.03u 22.01u 10n
linearize v(e1) v(e3) v(p2)
wrdata switch_10us.txt v(e1) v(e3) v(p2)
alter @v0c[sin] = [ 0 0 1.6g 22u ]
alter @v0d[sin] = [ 0 0 1.6g 22.03u ]
alter @v1c[sin] = [ 0 0 0.6g 22u ]
alter @v1d[sin] = [ 0 0 0.6g 22.03u ]
tran 2.5p 42.03u 42.01u 10n
linearize v(e1) v(e3) v(p2)
wrdata switch_30us.txt v(e1) v(e3) v(p2)
.endc
.end
