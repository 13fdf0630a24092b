* noise: noise figure of blolad from a 50-ohm source at 290 K, 0.8 to 2.5 GHz in 10 MHz steps
* The source resistor Rs is held at 290 K while the circuit sits at the corner temperature.
* ngspice 45 takes the noise temperature of a resistor given an instance temp as that temp plus
* its model's tnom in Celsius (27 by default, so temp=16.85 alone would be 317 K): the model
* rs290 sets tnom=0, so Rs is at exactly 290 K (no tc, so still 50 ohm).
* The load RL is noiseless (noisy=0): the noise figure counts the noise that the amplifier
* delivers to its load, not the load's own.
* inoise_spectrum is the output noise referred to the source EMF Vs; it holds Rs's own noise, so
* tools/noisefig.py takes NF = 10*log10(inoise^2 / (4*k*290*50)).
* .noise needs the default sparse solver (KLU does not support it).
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
