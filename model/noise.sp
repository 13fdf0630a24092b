* model noise: noise figure of the amplifier with blolad_amp in place of stage1, stage2, bias, ctl
* and branch_lb's stage part, as model/model.sp builds it (top_model.sp, passives.spice,
* params.inc, blolad.osdi: the band's fit, from its run folder), from the source, load and grid of
* benches/noise.sp (bench.py fails unless those lines match that deck's), either band.
* The model's noise: both channels, RL1, RL2, Rd and the other branch's shunt; the gate feeds
* Rf1, Rf1b and Rf2 (extracted couple), RgM1, RgM2, the coils' loss and the top's wires make
* theirs as netlist elements. The deselected input is ended in 50 ohm at 290 K, as there.
* Rs at 290 K while the circuit sits at the corner: rs290 has tnom=0 (benches/noise.sp).
* Default sparse solver: KLU does not support .noise.
.include @HEADER@
.include passives.spice
.include top_model.sp
.include params.inc
.include @ROOT@/benches/band.sp
.param band=@BAND@
Vdd vdd 0 0
Xd p1 p3 p2 iref band vdd 0 0 0 blolad
Vs es 0 dc 0 ac 1
Rs es p1 rs290 r=50 temp=16.85
Vs3 es3 0 dc 0 ac 1
Rs3 es3 p3 rs290 r=50 temp=16.85
.model rs290 r tnom=0
RL p2 0 50 noisy=0
.control
pre_osdi blolad.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option sparse
echo "$&band_sel" > band.txt
if band_sel > 0.5
  noise v(p2) Vs3 lin 81 400meg 800meg
else
  noise v(p2) Vs lin 171 800meg 2.5g
end
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
