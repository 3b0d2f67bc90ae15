LNA under a 0 dBm in-band blocker: device stress and recovery of a -40 dBm tone
.include ../spice/lna.spice

Vdd vdd 0 {vdd}
Iref vdd iref 100u
Xlna rf_in rf_out vdd 0 0 iref en bypass lna

* Mode pins in high gain, each from a CMOS driver's 1 kohm
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbypass bypass_drive 0 0
Rbypass bypass_drive bypass 1k

* -40 dBm tone at 2.44 GHz, raised to a 0 dBm burst for 60 ns from 100 ns, with 2 ns edges
.func emf(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
Venv env 0 pwl(0 {emf(-40)} 100n {emf(-40)} 102n {emf(0)} 160n {emf(0)} 162n {emf(-40)})
Bsrc emf 0 V = v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time)
Rsrc emf rf_in 50
Rload rf_out 0 50

.control
tran 2p 2.2u 0 16p
let out = v(rf_out)

* Terminals of M1 to M4, of the two clamps and of the stage-1 gate shunt. A bulk column
* is written only for the clamps and the shunt, which are off at bias, so that their
* gate-bulk voltage is judged too.
let m1_d = v(xlna.xamp.xs1.mid)
let m1_g = v(xlna.xamp.xs1.gate)
let m1_s = v(xlna.xamp.src1)
let m2_d = v(xlna.d1)
let m2_g = v(xlna.xamp.gate2)
let m2_s = v(xlna.xamp.xs1.mid)
let m3_d = v(xlna.xamp.xs2.x)
let m3_g = v(xlna.xamp.xs2.gate)
let m3_s = v(xlna.xamp.xs2.src)
let m4_d = v(xlna.xamp.tank)
let m4_g = v(xlna.xamp.gate4)
let m4_s = v(xlna.xamp.xs2.x)
let c1_d = v(xlna.d1)
let c1_g = v(xlna.d1)
let c1_s = v(xlna.xamp.clamp1)
let c1_b = v(xlna.xamp.clamp1)
let c2_d = v(xlna.xamp.tank)
let c2_g = v(xlna.xamp.tank)
let c2_s = v(xlna.xamp.clamp2)
let c2_b = v(xlna.xamp.clamp2)
let shunt_d = v(xlna.xamp.xs1.gate)
let shunt_g = v(xlna.xamp.hold)
let shunt_s = v(xlna.xamp.gnd_core)
let shunt_b = v(xlna.xamp.gnd_core)

set wr_singlescale
set wr_vecnames
wrdata blocker.txt emf out m1_d m1_g m1_s m2_d m2_g m2_s m3_d m3_g m3_s m4_d m4_g m4_s c1_d c1_g c1_s c1_b c2_d c2_g c2_s c2_b shunt_d shunt_g shunt_s shunt_b

* Stress is judged from the start of the burst to the end of the run. The tone's gain
* is taken just before the burst and 2 us after it ends.
let burst_start = 100e-9
let burst_stop = 162e-9
let before_start = 70e-9
let before_stop = 100e-9
let after_start = 2.162e-6
let after_stop = 2.192e-6
let tone_freq = 2.44e9
print burst_start burst_stop before_start before_stop after_start after_stop tone_freq > blocker_windows.txt
.endc
.end
