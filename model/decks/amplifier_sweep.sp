LNA model: stage 1 in the whole amplifier, single tone stepped in level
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

* Tone at 2.44 GHz, one open-circuit amplitude a step
Venv env 0 pwl(
$envelope
+ )
Bsrc emf 0 V = v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time)
Rsrc emf rf_in 50
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
tran 2p $stop 0 16p
let d1 = v(d1)
let out = v(rf_out)
wrdata amplifier_tone.txt env emf d1 out
.endc
.end
