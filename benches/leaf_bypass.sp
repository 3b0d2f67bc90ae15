Bypass leaf alone: the path's gain in bypass and its isolation in high gain, 50 ohm ends
.include ../spice/lna_bypass.spice

Vdd vdd 0 {vdd}
* The control rail comes from the bias leaf, 1.45 V (ff_hot) to 1.75 V (ff_cold); the
* bench holds it near the low end, which leaves the switches their least drive.
Vrail rail 0 1.5

* Mode pins from a CMOS driver's 1 kohm, en high and bypass switched by a parameter
.param through=1
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbypass bypass_drive 0 {vdd * through}
Rbypass bypass_drive bypass 1k

* 50 ohm source and load
Vsrc emf 0 dc 0 ac 2
Rsrc emf rf_in 50
Rload rf_out 0 50
Xdut rf_in rf_out en bypass rail vdd 0 lna_bypass

.control
* With an open-circuit EMF of 2 V, v(rf_out) is S21 between the 50 ohm ends.
ac lin 1 2.44e9 2.44e9
let gain_db = db(v(rf_out))
print gain_db
alterparam through = 0
reset
ac lin 1 2.44e9 2.44e9
let isolation_db = -db(v(rf_out))
print isolation_db
.endc
.end
