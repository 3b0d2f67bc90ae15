LNA mode changes with a -40 dBm tone: off current, turn-on, bypass in and out, and the reference left on
.include ../spice/lna.spice

* Off from power-up, en rising at 0.6 us, bypass from 3.7 to 5.8 us, en falling at 7.9 us.
* Each segment outlasts its row's limit by the 100 ns of its final gain. The receiver runs
* the reference only in high gain, except after 7.9 us, where it is left on in off mode
* to show that the pin is held.
Vdd vdd 0 pwl(0 0 20n {vdd})
Iref vdd iref pwl(0 0 0.6u 0 0.61u 100u 3.7u 100u 3.71u 0 5.8u 0 5.81u 100u)
Xlna rf_in rf_out vdd 0 0 iref en bypass lna

* Mode pins, each from a CMOS driver's 1 kohm with 2 ns edges
Ven en_drive 0 pwl(0 0 0.6u 0 0.602u {vdd} 7.9u {vdd} 7.902u 0)
Ren en_drive en 1k
Vbypass bypass_drive 0 pwl(0 0 3.7u 0 3.702u {vdd} 5.8u {vdd} 5.802u 0)
Rbypass bypass_drive bypass 1k

* -40 dBm available at 2.44 GHz throughout
.func emf(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
Vsrc emf 0 dc 0 sin(0 {emf(-40)} 2.44e9)
Rsrc emf rf_in 50
Rload rf_out 0 50

.control
tran 4p 8.2u 0 25p
let out = v(rf_out)
let idd = -i(vdd)
let vdd = v(vdd)
let ref = v(iref)
let en = v(en)
let bypass = v(bypass)
set wr_singlescale
set wr_vecnames
wrdata modes.txt emf out idd vdd ref en bypass

* Each segment runs from one pin edge to the next, and its last 100 ns give the final gain.
let off_start = 0.3e-6
let en_rise = 0.6e-6
let bypass_rise = 3.7e-6
let bypass_fall = 5.8e-6
let en_fall = 7.9e-6
let held_start = 8.0e-6
let held_stop = 8.2e-6
let final_span = 100e-9
let tone_freq = 2.44e9
print off_start en_rise bypass_rise bypass_fall en_fall held_start held_stop final_span tone_freq > modes_windows.txt
.endc
.end
