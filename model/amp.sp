* model amp: the whole amplifier at this corner and band, transistors (extracted core): its
* operating point, which biases the block simulations of model/stages.sp, and S21 with 50-ohm
* ports as in benches/sparams.sp (S21 = 2 V2/E1) at the band's centre and edges. The selected
* input is on p1, driven; the other input is ended in 50 ohm (p3); band from benches/band.sp.
* bench.py fills the @...@ names: the corner's header and netlist from signoff, the project root,
* the band, the order of the two inputs, the top's nets (the selected gate, its device's source,
* the other gate bus, stage 1's drain and supply, vb1, ctl's band pin and vss) and the S21 lines.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/blolad.sp
.include @ROOT@/benches/band.sp
.param band=@BAND@
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Xd @INPUTS@ p2 iref band vdd 0 0 0 blolad
V1 e1 0 dc 0 ac 1
R1 e1 p1 50
R3 p3 0 50
R2 p2 0 50
.control
set num_threads=1
set numdgt=12
op
* each stage's terminals against its own ground (the top's straps drop a little): stage 1's
* against the selected device's source net, ctl's band pin against ctl's vss
let vg1 = v(xd.@GSEL@) - v(xd.@SRC@)
let vd1 = v(xd.@DONE@) - v(xd.@SRC@)
let vdd1 = v(xd.@VDDONE@) - v(xd.@SRC@)
let vgx = v(xd.@GX@) - v(xd.@SRC@)
let vb1 = v(xd.@VBONE@) - v(xd.@SRC@)
let vband = v(xd.@BANDNET@) - v(xd.@CTLVSS@)
let vg2 = v(xd.g2) - v(xd.gs2)
let vd2 = v(xd.d2) - v(xd.gs2)
let vpk = v(xd.pk) - v(xd.gs2)
let vdd2 = v(xd.vd2) - v(xd.gs2)
echo ".param vg1 = $&vg1" > bias.inc
echo ".param vd1 = $&vd1" >> bias.inc
echo ".param vdd1 = $&vdd1" >> bias.inc
echo ".param vgx = $&vgx" >> bias.inc
echo ".param vb1 = $&vb1" >> bias.inc
echo ".param vband = $&vband" >> bias.inc
echo ".param vg2 = $&vg2" >> bias.inc
echo ".param vd2 = $&vd2" >> bias.inc
echo ".param vpk = $&vpk" >> bias.inc
echo ".param vdd2 = $&vdd2" >> bias.inc
@S21@
.endc
.end
