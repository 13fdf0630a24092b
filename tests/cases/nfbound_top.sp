* Top for the linear stand-ins of tests/cases/nfbound_cells.sp: Blolad's ports and blocks, with
* the gate resistance RgM1 from the gate bus g1 (CF's plate) to M1's gate g1m, and no straps or
* wires, so that the input network has a closed form.
.subckt blolad rfin rfout iref vdd vss vssin
Xlad rfin lad vssin ladder
Xcpl lad g1 vb1 d1 g2 vb2 d2 rfout vss couple
Xs1 g1 g1m d1 vdd vss stage1
Xs2 g2 d2 pk vdd vss stage2
Xbias iref vb1 vb2 vdd vss bias
Lpk vdd pk 3n
RgM1 g1 g1m 2
.ends blolad
