Single loop of known gain, broken by double injection
* Forward side: input resistance and capacitance of the amplifier
Rin forward 0 1k
Cin forward 0 100p
* Amplifier: 10 mS drawn from the return node, so the loop is negative feedback
Gamp return 0 forward 0 10m
Rout return 0 1k
* Break
Vinj forward return dc 0 ac 1
Iinj 0 forward dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 5 1e6 5e6
let return = v(return)
let forward = v(forward)
wrdata loop_voltage.txt forward return
alter vinj ac = 0
alter iinj ac = 1
ac lin 5 1e6 5e6
let probe = -i(vinj)
wrdata loop_current.txt probe
.endc
.end
