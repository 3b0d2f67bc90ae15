LNA model: stage 2 driven from stage 1's output impedance, single tone stepped in level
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
Rterm rf_in 0 50
Rload rf_out 0 50

* Tone at 2.44 GHz through stage 1's output impedance, one amplitude a step
Venv env 0 pwl(
$envelope
+ )
Bsrc2 emf2 0 V = v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time)
Rsrc2 emf2 zmid $resistance
$reactance
Rhold in2 0 1g

.control
set wr_singlescale
set wr_vecnames
tran 2p $stop 0 16p
let emf = v(emf2)
let in2 = v(in2)
let out = v(rf_out)
wrdata stage2_tone.txt env emf in2 out
.endc
.end
