LNA mode changes with a -40 dBm tone: off current, turn-on, bypass in and out, and the reference left on
.include ../spice/lna.spice

* Off from power-up, en rising at 1.0 us, bypass from 4.1 to 6.2 us, en falling at 8.3 us.
* Each segment outlasts its row's limit by the 100 ns of its final gain. The receiver runs
* the reference only in high gain, except after 8.3 us, where it is left on in off mode
* to show that the pin is held.
* The off current is read from 0.7 us, because the followers that lift the cascode gates
* are still charging their decaps after power-up. At ss_cold the supply current fell from
* 12.1 to 7.3 uA between 0.3 and 0.6 us.
Vdd vdd 0 pwl(0 0 20n {vdd})
Iref vdd iref pwl(0 0 1.0u 0 1.01u 100u 4.1u 100u 4.11u 0 6.2u 0 6.21u 100u)
Xlna rf_in rf_out vdd 0 0 iref en bypass lna

* Mode pins, each from a CMOS driver's 1 kohm with 2 ns edges
Ven en_drive 0 pwl(0 0 1.0u 0 1.002u {vdd} 8.3u {vdd} 8.302u 0)
Ren en_drive en 1k
Vbypass bypass_drive 0 pwl(0 0 4.1u 0 4.102u {vdd} 6.2u {vdd} 6.202u 0)
Rbypass bypass_drive bypass 1k

* -40 dBm available at 2.44 GHz throughout
.func emf(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
Vsrc emf 0 dc 0 sin(0 {emf(-40)} 2.44e9)
Rsrc emf rf_in 50
Rload rf_out 0 50

.control
tran 4p 8.6u 0 25p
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
let off_start = 0.7e-6
let en_rise = 1.0e-6
let bypass_rise = 4.1e-6
let bypass_fall = 6.2e-6
let en_fall = 8.3e-6
let held_start = 8.4e-6
let held_stop = 8.6e-6
let final_span = 100e-9
let tone_freq = 2.44e9
print off_start en_rise bypass_rise bypass_fall en_fall held_start held_stop final_span tone_freq > modes_windows.txt
.endc
.end
