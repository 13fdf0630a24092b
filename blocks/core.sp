* core: the drawn core as one cell (layout/core.tcl, cell core), its LVS schematic
* Ladders, coils and Lpk sit off core. Here g1 and g1m are one net, as the core's strap at M1's gate
* bus joins them (likewise g1b for M1b); the top (blolad) keeps them apart with RgM1 and RgM1b for
* the noise of the gates.
.include couple.sp
.include stage1.sp
.include stage2.sp
.include bias.sp
.include branch_lb.sp
.include ctl.sp
.subckt core lad rfout pk iref vdd vss lad_lb band vssin vssin_lb
Xcpl lad g1 vf1 d1 g2 vb2 d2 rfout vss couple
Xs1 g1 g1 d1 vdd vss stage1
Xs2 g2 d2 pk vdd vss stage2
Xbias iref vb1 vb2 vdd vss bias
Xlb lad_lb g1b g1b vf1b d1 vss branch_lb
Xctl band vb1 vf1 vf1b g1 g1b d1 vdd vss vssin vssin_lb ctl
.ends core
