* Lumped coil model
.subckt coil a b l=60n rdc=0
* split the loss in two halves of 1/Q, so Q = 8 at 1 GHz and about 4.4 at 0.3 GHz
* A given rdc takes the series part instead, and the parallel resistor is chosen
* so that Q stays 8 at 1 GHz (1/Q = Rs/(w0*L) + w0*L/Rp).
.param w0 = {2*3.14159265*1e9}
Ls a m {l}
Rs m b {rdc > 0 ? rdc : w0*l/16}
Rp a b {rdc > 0 ? w0*l/(1/8 - rdc/(w0*l)) : 16*w0*l}
.ends coil
