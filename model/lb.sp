* model lb: S21 of the amplifier with blolad_amp at the low band (band = 1): the band's fit
* (top_model.sp with the model on M1b's gates, passives.spice, params.inc, from its run folder),
* rfin_lb driven through 50 ohm, rfin ended in 50 ohm, S21 = 2 V2/E1 at the band's centre and
* edges as the transistors' in model/amp.sp at the same band.
.include @HEADER@
.include passives.spice
.include top_model.sp
.include params.inc
Vdd vdd 0 0
V1 e1 0 dc 0 ac 1
R1 e1 p1 50
Xd p3 p1 p2 iref band vdd 0 0 0 blolad
R3 p3 0 50
R2 p2 0 50
Rband band 0 1k
.control
pre_osdi blolad.osdi
set num_threads=1
set numdgt=12
@S21@
.endc
.end
