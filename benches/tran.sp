LNA power-up, idle supply power and output, then a -40 dBm tone
.include ../spice/lna.spice

* Supply and reference ramp up together in 20 ns
Vdd vdd 0 pwl(0 0 20n {vdd})
Iref vdd iref pwl(0 0 20n 100u)
Xlna rf_in rf_out vdd 0 0 iref lna

* -40 dBm available at 2.44 GHz from 2.52 us on
Vsrc emf 0 dc 0 sin(0 6.32456e-3 2.44e9 2.52u)
Rsrc emf rf_in 50
Rload rf_out 0 50

.control
tran 4p 2.56u 0 20p
let out = v(rf_out)
let idd = -i(vdd)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata tran.txt out idd vdd emf
* The reference slews the cascode-gate decoupling for about 0.3 us after the ramp,
* and the currents then settle with a time constant near 0.1 us, so the idle
* window opens at 1.5 us.
let idle_start = 1.5e-6
let idle_stop = 2.5e-6
let tone_start = 2.54e-6
let tone_stop = 2.56e-6
let tone_freq = 2.44e9
print idle_start idle_stop tone_start tone_stop tone_freq > tran_windows.txt
.endc
.end
