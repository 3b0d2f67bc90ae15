LNA model: stage 1 in the whole amplifier, gain to d1 and rf_out and noise at d1
.include $header
.include $netlist
.include $top

Vdd vdd 0 {vdd}
Iref vdd iref 100u
Xamp rf_in rf_out vdd 0 0 iref en bypass d1 d1 vdd_core lna_open

* Mode pins in high gain, each from a CMOS driver's 1 kohm
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbypass bypass_drive 0 0
Rbypass bypass_drive bypass 1k

* Source and load
Vemf emf 0 dc 0 ac 1
Rsrc emf rf_in 50
Rload rf_out 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

* Hold the source resistor at 290 K whatever the corner's temperature
op
let circuit_temp = @rload[temp]
alter rsrc dtemp = 16.85 - circuit_temp

ac lin 3 2.43e9 2.45e9
let d1 = v(d1)
let out = v(rf_out)
let emf = v(emf)
wrdata amplifier_ac.txt d1 out emf

noise v(d1) vemf lin 1 2.44e9 2.44e9 1
setplot noise1
print all > amplifier_noise.txt
.endc
.end
