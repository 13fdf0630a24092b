* ladder: the LC-ladder input match (architecture, section 2, "Ladder"; design review R1).
* Ports: rfin (50-ohm input port)  lad (to Cc1 and the Miller input of stage 1)  vss.
* A 2nd-order band-pass ladder whose return-loss point, not its -3 dB point, sits on the band
* edges: shunt L1 || C1 at rfin, series L2, and the series R + C2 that stage 1's Miller impedance
* (Cgd1 + CF, eq. 9 of "Design Trade-offs and Limitations of a LC-Ladder and Capacitive Feedback
* LNA") supplies through Cc1. The coils are the lumped model in coil.sp, kept off the drawn core.
.include coil.sp
.subckt ladder rfin lad vss
.param l1=7.8n l2=4.1n
XL1 rfin vss coil l={l1}               ; shunt coil: resonates with C1 at f0 = 1.41 GHz
* C1: shunt MIM, 1.6 pF from the prototype less the pad and L2-side wiring; bottom plate (c1) to vss
XC1 rfin vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XL2 rfin lad coil l={l2}               ; series coil: with C2 (Miller) resonates at f0
.ends ladder
