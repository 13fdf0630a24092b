* noise: noise figure of blolad from a 50-ohm source at 290 K: main band 0.8 to 2.5 GHz in 10 MHz
* steps, low band (band = 1, at rfin_lb) 0.4 to 0.8 GHz in 5 MHz steps. The deselected input is
* ended in 50 ohm at 290 K, a second antenna port, and its noise counts as the amplifier's.
* Rs at 290 K while the circuit sits at the corner: ngspice takes an instance temp plus the model's
* tnom in Celsius, so rs290 has tnom=0. RL is noiseless (noisy=0).
* NF = 10 log10(inoise^2 / (4 k 290 50)), inoise referred to the source EMF (tools/noisefig.py).
* Default sparse solver: KLU does not support .noise.
.include $ROOT/blocks/blolad.sp
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
.include $ROOT/benches/band.sp
Xd p1 p3 p2 iref band vdd 0 0 0 blolad
Vs es 0 dc 0 ac 1
Rs es p1 rs290 r=50 temp=16.85
Vs3 es3 0 dc 0 ac 1
Rs3 es3 p3 rs290 r=50 temp=16.85
.model rs290 r tnom=0
RL p2 0 50 noisy=0
.control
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
