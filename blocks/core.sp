* core: the drawn core as one cell (layout/core.tcl, cell core), its LVS schematic
* Ladder, coils and Lpk sit off core. Here g1 and g1m are one net, as the core's strap at M1's gate
* bus joins them; the top (blolad) keeps them apart with RgM1 for the noise of M1's gate.
.include couple.sp
.include stage1.sp
.include stage2.sp
.include bias.sp
.subckt core lad rfout pk iref vdd vss
Xcpl lad g1 vb1 d1 g2 vb2 d2 rfout vss couple
Xs1 g1 g1 d1 vdd vss stage1
Xs2 g2 d2 pk vdd vss stage2
Xbias iref vb1 vb2 vdd vss bias
.ends core
