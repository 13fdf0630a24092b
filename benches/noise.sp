* noise: noise figure of blolad from a 50-ohm source at 290 K, 0.8 to 2.5 GHz in 10 MHz steps
* Rs at 290 K while the circuit sits at the corner: ngspice takes an instance temp plus the model's
* tnom in Celsius, so rs290 has tnom=0. RL is noiseless (noisy=0).
* NF = 10 log10(inoise^2 / (4 k 290 50)), inoise referred to the source EMF (tools/noisefig.py).
* Default sparse solver: KLU does not support .noise.
.include $ROOT/blocks/blolad.sp
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Xd p1 p2 iref vdd 0 0 blolad
Vs es 0 dc 0 ac 1
Rs es p1 rs290 r=50 temp=16.85
.model rs290 r tnom=0
RL p2 0 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option sparse
noise v(p2) Vs lin 171 800meg 2.5g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
