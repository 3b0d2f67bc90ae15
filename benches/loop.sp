LNA stage-2 loop gain, broken at the stage-2 input by double injection, and the supply impedance
.include ../spice/lna.spice

Vdd vdd 0 {vdd}
Iref vdd iref 100u
Xlna rf_in rf_out vdd pins pins iref en bypass d1 in2 core lna_open

* Mode pins in high gain, each from a CMOS driver's 1 kohm
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbypass bypass_drive 0 0
Rbypass bypass_drive bypass 1k

* Board ground. shared_return = 1 bonds gnd_in to gnd ahead of one downbond, with the
* returns inside at scale 0, to show what the split returns are worth.
.param shared_return=0
Xboard pins 0 ground_return scale={shared_return}

Rsrc rf_in 0 50
Rload rf_out 0 50

* Break between stage 1's output (return side) and stage 2's input (forward side)
Vinj in2 d1 dc 0 ac 1
Iinj 0 in2 dc 0 ac 0

* Test current into vdd_core, which the coils' supply ends share
Isupply 0 core dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac lin 991 0.1e9 10e9
let forward = v(in2)
let return = v(d1)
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
