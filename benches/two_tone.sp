LNA two-tone intermodulation at 2.439 and 2.441 GHz
.include ../spice/lna.spice

Vdd vdd 0 {vdd}
Iref vdd iref 100u
Xlna rf_in rf_out vdd 0 0 iref en bypass lna

* Mode pins in high gain, each from a CMOS driver's 1 kohm
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbypass bypass_drive 0 0
Rbypass bypass_drive bypass 1k

* Two equal tones of pdbm each, available from the 50 ohm source, then 1 dB more
.param pdbm=-35 step_db=0
.func emf(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
Bsrc emf 0 V = {emf(pdbm + step_db)} * (sin(2 * 3.14159265358979 * 2.439e9 * time) + sin(2 * 3.14159265358979 * 2.441e9 * time))
Rsrc emf rf_in 50
Rload rf_out 0 50

* IM3 sits about 50 dB under the tones, so the time step is held at 2 ps and the
* tolerance tightened. The last 1 us holds whole cycles of both tones.
.options reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
tran 2p 1.05u 0 2p
linearize v(rf_out) v(emf)
let out = v(rf_out)
let source = v(emf)
wrdata two_tone_low.txt out source

* the same 1 dB higher, for the slope of IM3
alterparam step_db = 1
reset
tran 2p 1.05u 0 2p
linearize v(rf_out) v(emf)
let out = v(rf_out)
let source = v(emf)
wrdata two_tone_high.txt out source
.endc
.end
