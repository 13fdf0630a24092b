* blolad: the whole LNA (architecture, section 1). Decks .include this file; signoff supplies the
* five leaf blocks (ladder, couple, stage1, stage2, bias) and this file joins them.
* Ports: rfin  rfout  iref (sinks the 100 uA bench reference)  vdd  vss.
.subckt blolad rfin rfout iref vdd vss
Xlad rfin lad vss ladder
Xcpl lad g1 vb1 d1 g2 vb2 d2 rfout vss couple
Xs1 g1 d1 vdd vss stage1
Xs2 g2 d2 pk vdd vss stage2
Xbias iref vb1 vb2 vdd vss bias
* Lpk: peaking coil vdd -> pk, off core, 6.8 nH: lifts stage 2's load toward the top edge (review R2).
XLpk vdd pk coil l=6.8n
.ends blolad
