LNA in bypass: compression, two-tone intermodulation and device stress
.include ../spice/lna.spice

Vdd vdd 0 {vdd}
* The receiver stops its reference whenever the amplifier is off
Iref vdd iref 0
Xlna rf_in rf_out vdd 0 0 iref en bypass lna

* Mode pins in bypass, each from a CMOS driver's 1 kohm
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbypass bypass_drive 0 {vdd}
Rbypass bypass_drive bypass 1k

* Stepped tone at 2.44 GHz, -10 dBm available for 20 ns, then 1 dB every 10 ns up to
* +24 dBm. The deck starts in bypass, so the first step only has to outlast the tone's
* onset, about 5 ns. The +10 dBm step is held 60 ns for the stress. At the hot corners
* the gain falls 1 dB only near +18 to +20 dBm, hence the top of the sweep.
.func emf(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
Venv env 0 pwl(
+ 0 {emf(-10)}
+ 20n {emf(-10)} 20.1n {emf(-9)}
+ 30n {emf(-9)} 30.1n {emf(-8)}
+ 40n {emf(-8)} 40.1n {emf(-7)}
+ 50n {emf(-7)} 50.1n {emf(-6)}
+ 60n {emf(-6)} 60.1n {emf(-5)}
+ 70n {emf(-5)} 70.1n {emf(-4)}
+ 80n {emf(-4)} 80.1n {emf(-3)}
+ 90n {emf(-3)} 90.1n {emf(-2)}
+ 100n {emf(-2)} 100.1n {emf(-1)}
+ 110n {emf(-1)} 110.1n {emf(0)}
+ 120n {emf(0)} 120.1n {emf(1)}
+ 130n {emf(1)} 130.1n {emf(2)}
+ 140n {emf(2)} 140.1n {emf(3)}
+ 150n {emf(3)} 150.1n {emf(4)}
+ 160n {emf(4)} 160.1n {emf(5)}
+ 170n {emf(5)} 170.1n {emf(6)}
+ 180n {emf(6)} 180.1n {emf(7)}
+ 190n {emf(7)} 190.1n {emf(8)}
+ 200n {emf(8)} 200.1n {emf(9)}
+ 210n {emf(9)} 210.1n {emf(10)}
+ 270n {emf(10)} 270.1n {emf(11)}
+ 280n {emf(11)} 280.1n {emf(12)}
+ 290n {emf(12)} 290.1n {emf(13)}
+ 300n {emf(13)} 300.1n {emf(14)}
+ 310n {emf(14)} 310.1n {emf(15)}
+ 320n {emf(15)} 320.1n {emf(16)}
+ 330n {emf(16)} 330.1n {emf(17)}
+ 340n {emf(17)} 340.1n {emf(18)}
+ 350n {emf(18)} 350.1n {emf(19)}
+ 360n {emf(19)} 360.1n {emf(20)}
+ 370n {emf(20)} 370.1n {emf(21)}
+ 380n {emf(21)} 380.1n {emf(22)}
+ 390n {emf(22)} 390.1n {emf(23)}
+ 400n {emf(23)} 400.1n {emf(24)}
+ 410n {emf(24)}
+ )

* Two equal tones 40 MHz apart, pair_dbm each, so that a 50 ns record holds whole
* cycles of both and of IM3 at 2.38 and 2.50 GHz. IM3 in bypass comes from the tank
* clamp and rises 3 dB per dB only near the clamp's knee, which lies between -2 and
* -1 dBm a tone at tt. Lower down it rises 4 to 8 dB per dB, and below -14 dBm the
* kit's model of the clamp at zero drain-source voltage gives IM3 about 70 dB under the
* tones whatever the level.
.param stepped=1 pair=0 pair_dbm=-2 pair_step=0
Bsrc emf 0 V = {stepped} * v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time) + {pair} * {emf(pair_dbm + pair_step)} *
+ (sin(2 * 3.14159265358979 * 2.42e9 * time) + sin(2 * 3.14159265358979 * 2.46e9 * time))

* 50 ohm ports. In a transient each is a 0 V source behind its 50 ohm, so port 1
* carries the tone from emf and port 2 is the load.
V1 rf_in emf dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
* Small-signal S21 at the tone, which the first step must match
sp lin 3 2.43e9 2.45e9
wrdata bypass_tone_sp.txt S_2_1

* The step is held to 8 ps. At 16 ps the trapezoidal rule moves the tone's effective
* frequency up by about 0.5 %, which read the gain 0.1 dB over S21 at tt.
tran 2p 410n 0 8p
let out = v(rf_out)

* Terminals of M1 to M4, the blocker clamps, the stage-1 gate shunt and the bypass
* switches. M2 and M4 keep a weak channel under their cascode bias, and the gate shunt
* and both series switches are on, so a bulk column is written only for M1, M3, the
* clamps and the isolating shunt, which are off.
let m1_d = v(xlna.xamp.xs1.mid)
let m1_g = v(xlna.xamp.xs1.gate)
let m1_s = v(xlna.xamp.src1)
let m1_b = v(xlna.xamp.gnd_core)
let m2_d = v(xlna.d1)
let m2_g = v(xlna.xamp.gate2)
let m2_s = v(xlna.xamp.xs1.mid)
let m3_d = v(xlna.xamp.xs2.x)
let m3_g = v(xlna.xamp.xs2.gate)
let m3_s = v(xlna.xamp.xs2.src)
let m3_b = v(xlna.xamp.gnd_core)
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
let gateshunt_d = v(xlna.xamp.xs1.gate)
let gateshunt_g = v(xlna.xamp.hold)
let gateshunt_s = v(xlna.xamp.gnd_core)
let series1_d = v(rf_in)
let series1_g = v(xlna.xamp.xbypass.gate1)
let series1_s = v(xlna.xamp.xbypass.mid)
let series2_d = v(rf_out)
let series2_g = v(xlna.xamp.xbypass.gate2)
let series2_s = v(xlna.xamp.xbypass.mid)
let midshunt_d = v(xlna.xamp.xbypass.mid)
let midshunt_g = v(xlna.xamp.xbypass.gate3)
let midshunt_s = v(xlna.xamp.gnd_core)
let midshunt_b = v(xlna.xamp.xbypass.body3)
wrdata bypass_sweep.txt env emf out m1_d m1_g m1_s m1_b m2_d m2_g m2_s m3_d m3_g m3_s m3_b m4_d m4_g m4_s c1_d c1_g c1_s c1_b c2_d c2_g c2_s c2_b gateshunt_d gateshunt_g gateshunt_s series1_d series1_g series1_s series2_d series2_g series2_s midshunt_d midshunt_g midshunt_s midshunt_b

* Two tones at pair_dbm and 1 dB higher. The time step is held at 2 ps and the
* tolerance tightened, because IM3 sits about 25 dB under the tones. The last 50 ns
* of each run is the record. Note that reset restores the deck's options, so the
* tolerance is set after it.
alterparam stepped = 0
alterparam pair = 1
reset
option reltol=1e-5
tran 2p 80n 0 2p
linearize v(rf_out) v(emf)
let out = v(rf_out)
let source = v(emf)
wrdata bypass_two_tone_low.txt out source

alterparam pair_step = 1
reset
option reltol=1e-5
tran 2p 80n 0 2p
linearize v(rf_out) v(emf)
let out = v(rf_out)
let source = v(emf)
wrdata bypass_two_tone_high.txt out source

let tone_freq = 2.44e9
let stress_start = 210.1e-9
let stress_stop = 270e-9
let pair_low = 2.42e9
let pair_high = 2.46e9
let record = 50e-9
print tone_freq stress_start stress_stop pair_low pair_high record > bypass_windows.txt
.endc
.end
