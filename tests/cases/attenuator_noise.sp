Matched 6 dB pi attenuator at 85 C, noise from a 290 K source
Vsrc emf 0 dc 0 ac 1
Rsrc emf in 50
R1 in 0 150.48
R2 in out 37.35
R3 out 0 150.48
Rload out 0 50 noisy=0
.temp 85
.control
set num_threads=1
op
let circuit_temp = @rload[temp]
alter rsrc dtemp = 16.85 - circuit_temp
noise v(out) Vsrc lin 91 2.0e9 2.9e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt all
.endc
.end
