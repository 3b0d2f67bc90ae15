LNA in bypass: compression, two-tone intermodulation and device stress
.include ../spice/lna.spice

Vdd vdd 0 {vdd}
* The receiver stops its reference whenever the amplifier is off
Iref vdd iref 0
Xlna rf_in rf_out vdd 0 0 iref en bypass lna

* Mode pins, each from a CMOS driver's 1 kohm. The stepped sweep starts in off mode and enters bypass at 1 ns with 0.2 ns edges, and the
* two-tone runs start in bypass, because the gates' settling would leak into the spectrum.
.param start_high=0
Ven en_drive 0 dc {vdd} pwl(0 {start_high * vdd} 1n {start_high * vdd} 1.2n {vdd})
Ren en_drive en 1k
Vbypass bypass_drive 0 dc {vdd} pwl(0 {start_high * vdd} 1n {start_high * vdd} 1.2n {vdd})
Rbypass bypass_drive bypass 1k

* Stepped tone at 2.44 GHz, -10 dBm available for 150 ns, then 1 dB every 10 ns up to
* +24 dBm. The switch gates settle through their dividers after the mode change, so the
* first step is long. The +10 dBm step is held 60 ns for the stress. The steps above it
* are there because the gain holds to about +20 dBm.
.func emf(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
Venv env 0 pwl(
+ 0 {emf(-10)}
+ 150n {emf(-10)} 150.1n {emf(-9)}
+ 160n {emf(-9)} 160.1n {emf(-8)}
+ 170n {emf(-8)} 170.1n {emf(-7)}
+ 180n {emf(-7)} 180.1n {emf(-6)}
+ 190n {emf(-6)} 190.1n {emf(-5)}
+ 200n {emf(-5)} 200.1n {emf(-4)}
+ 210n {emf(-4)} 210.1n {emf(-3)}
+ 220n {emf(-3)} 220.1n {emf(-2)}
+ 230n {emf(-2)} 230.1n {emf(-1)}
+ 240n {emf(-1)} 240.1n {emf(0)}
+ 250n {emf(0)} 250.1n {emf(1)}
+ 260n {emf(1)} 260.1n {emf(2)}
+ 270n {emf(2)} 270.1n {emf(3)}
+ 280n {emf(3)} 280.1n {emf(4)}
+ 290n {emf(4)} 290.1n {emf(5)}
+ 300n {emf(5)} 300.1n {emf(6)}
+ 310n {emf(6)} 310.1n {emf(7)}
+ 320n {emf(7)} 320.1n {emf(8)}
+ 330n {emf(8)} 330.1n {emf(9)}
+ 340n {emf(9)} 340.1n {emf(10)}
+ 400n {emf(10)} 400.1n {emf(11)}
+ 410n {emf(11)} 410.1n {emf(12)}
+ 420n {emf(12)} 420.1n {emf(13)}
+ 430n {emf(13)} 430.1n {emf(14)}
+ 440n {emf(14)} 440.1n {emf(15)}
+ 450n {emf(15)} 450.1n {emf(16)}
+ 460n {emf(16)} 460.1n {emf(17)}
+ 470n {emf(17)} 470.1n {emf(18)}
+ 480n {emf(18)} 480.1n {emf(19)}
+ 490n {emf(19)} 490.1n {emf(20)}
+ 500n {emf(20)} 500.1n {emf(21)}
+ 510n {emf(21)} 510.1n {emf(22)}
+ 520n {emf(22)} 520.1n {emf(23)}
+ 530n {emf(23)} 530.1n {emf(24)}
+ 540n {emf(24)}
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
tran 2p 540n 0 16p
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
alterparam start_high = 1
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
let stress_start = 340.1e-9
let stress_stop = 400e-9
let pair_low = 2.42e9
let pair_high = 2.46e9
let record = 50e-9
print tone_freq stress_start stress_stop pair_low pair_high record > bypass_windows.txt
.endc
.end
