* Top for the linear stand-ins of tests/cases/nfbound_cells.sp: Blolad's ports and blocks, with
* the gate resistance RgM1 from the gate bus g1 (CF's plate) to M1's gate g1m (RgM1b likewise in
* the low band), and no straps or wires, so that the input network has a closed form.
.subckt blolad rfin rfin_lb rfout iref band vdd vss vssin vssin_lb
Xlad rfin lad vssin ladder
Xcpl lad g1 vf1 d1 g2 vb2 d2 rfout vss couple
Xs1 g1 g1m d1 vdd vss stage1
Xs2 g2 d2 pk vdd vss stage2
Xbias iref vb1 vb2 vdd vss bias
Xladb rfin_lb ladb vssin_lb ladder_lb
Xlb ladb g1b g1bm vf1b d1 vss branch_lb
Xctl band vb1 vf1 vf1b g1 g1b vdd vss ctl
Lpk vdd pk 3n
RgM1 g1 g1m 2
RgM1b g1b g1bm 2
.ends blolad
