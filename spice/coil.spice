* Lumped off-core coil, Q = 10 at 2.44 GHz

.subckt coil a b ind=1n
L1 a mid {ind}
R1 mid b {2*3.14159265*2.44e9*ind/10}
.ends coil
