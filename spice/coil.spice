* Lumped coil model
.subckt coil a b l=60n
* split the loss in two halves of 1/Q, so Q = 8 at 1 GHz and about 4.4 at 0.3 GHz
.param w0 = {2*3.14159265*1e9}
Ls a m {l}
Rs m b {w0*l/16}
Rp a b {16*w0*l}
.ends coil
