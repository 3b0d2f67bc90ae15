Series-resonant shunt branch at the input, noise from a 290 K source
Vsrc emf 0 dc 0 ac 1
Rsrc emf in 50
Rsh in a 25
Lsh a b 100n
Csh b 0 44f
Rload in 0 50 noisy=0
.control
set num_threads=1
op
let circuit_temp = @rload[temp]
alter rsrc dtemp = 16.85 - circuit_temp
noise v(in) Vsrc lin 91 2.0e9 2.9e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt all
.endc
.end
