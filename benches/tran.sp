LNA power-up, idle supply power and output, then a -40 dBm tone
.include ../spice/lna.spice

* Supply and reference ramp up together in 20 ns
Vdd vdd 0 pwl(0 0 20n {vdd})
Iref vdd iref pwl(0 0 20n 100u)
Xlna rf_in rf_out vdd 0 0 iref en bypass lna

* Mode pins in high gain, each from a CMOS driver's 1 kohm, en rising with the supply
Ven en_drive 0 pwl(0 0 20n {vdd})
Ren en_drive en 1k
Vbypass bypass_drive 0 0
Rbypass bypass_drive bypass 1k

* -40 dBm available at 2.44 GHz from 3.52 us on
.func emf(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
Vsrc emf 0 dc 0 sin(0 {emf(-40)} 2.44e9 3.52u)
Rsrc emf rf_in 50
Rload rf_out 0 50

.control
tran 4p 3.56u 0 20p
let out = v(rf_out)
let idd = -i(vdd)
let vdd = v(vdd)
let ref = v(iref)
set wr_singlescale
set wr_vecnames
wrdata tran.txt out idd vdd ref emf
* vcas settles last, through its 20 kohm filter, with a time constant of at most
* 0.5 us, so the idle window opens five time constants after the ramp.
let idle_start = 2.5e-6
let idle_stop = 3.5e-6
let tone_start = 3.54e-6
let tone_stop = 3.56e-6
let tone_freq = 2.44e9
print idle_start idle_stop tone_start tone_stop tone_freq > tran_windows.txt
.endc
.end
