* coil: lumped coil model, off the drawn core
* A fixed series loss gives Q = 10 at 1.6 GHz, so Q = 5 at 0.8 GHz and 15.6 at 2.5 GHz.
.subckt coil p n l=1n
Lc p m {l}                             ; the coil's inductance
Rc m n {2*3.14159265*1.6e9*l/10}       ; fixed series loss, Q = 10 at 1.6 GHz
.ends coil
