Single loop of known gain and a supply node of known impedance, swept as the loop bench does
* Forward side: input resistance and capacitance of the amplifier
Rin forward 0 1k
Cin forward 0 1f
* Amplifier: 10 mS drawn from the return node, so the loop is negative feedback
Gamp return 0 forward 0 10m
Rout return 0 1k
* Break
Vinj forward return dc 0 ac 1
Iinj 0 forward dc 0 ac 0
* Supply node: 0.2 ohm in series with 10 pH
Rcore core mid 0.2
Lcore mid 0 10p
Isupply 0 core dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 991 0.1e9 10e9
let forward = v(forward)
let return = v(return)
wrdata loop_voltage.txt forward return
alter vinj ac = 0
alter iinj ac = 1
ac lin 991 0.1e9 10e9
let probe = -i(vinj)
wrdata loop_current.txt probe
alter iinj ac = 0
alter isupply ac = 1
ac lin 991 0.1e9 10e9
let impedance = v(core)
wrdata supply.txt impedance
.endc
.end
