LNA model: stage 2 driven from stage 1's output impedance, gain and noise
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

* rf_in terminated and quiet, since stage 1's noise is counted at d1
Rterm rf_in 0 50 noisy=0
Rload rf_out 0 50 noisy=0

* Source of stage 1's output impedance at 2.44 GHz
Vsrc2 emf2 0 dc 0 ac 1
Rsrc2 emf2 zmid $resistance
$reactance
Rhold in2 0 1g noisy=0

.control
set wr_singlescale
set wr_vecnames

* Hold the source resistor at 290 K whatever the corner's temperature
op
let circuit_temp = @rload[temp]
alter rsrc2 dtemp = 16.85 - circuit_temp

ac lin 3 2.43e9 2.45e9
let in2 = v(in2)
let out = v(rf_out)
let emf = v(emf2)
wrdata stage2_ac.txt in2 out emf

noise v(rf_out) vsrc2 lin 1 2.44e9 2.44e9 1
setplot noise1
print all > stage2_noise.txt
.endc
.end
