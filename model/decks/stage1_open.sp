LNA model: stage 1 output impedance and open-circuit voltage at d1
.include $header
.include $netlist
.include $top

Vdd vdd 0 {vdd}
Iref vdd iref 100u
Xamp rf_in rf_out vdd 0 0 iref en bypass d1 in2 vdd_core lna_open

* Mode pins in high gain, each from a CMOS driver's 1 kohm
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbypass bypass_drive 0 0
Rbypass bypass_drive bypass 1k

* Source and load, with in2 left off d1
Vemf emf 0 dc 0 ac 1
Rsrc emf rf_in 50
Rload rf_out 0 50
Rhold in2 0 1g

* Test current into d1
Itest 0 d1 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac lin 3 2.43e9 2.45e9
let d1 = v(d1)
let emf = v(emf)
wrdata stage1_open_emf.txt d1 emf

* Superposition: the EMF off, one ampere into d1
alter @vemf[acmag] = 0
alter @itest[acmag] = 1
ac lin 3 2.43e9 2.45e9
let d1 = v(d1)
wrdata stage1_open_current.txt d1
.endc
.end
