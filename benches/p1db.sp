LNA input 1 dB compression at 2.44 GHz
.include ../spice/lna.spice

Vdd vdd 0 {vdd}
Iref vdd iref 100u
Xlna rf_in rf_out vdd 0 0 iref en bypass lna

* Mode pins in high gain, each from a CMOS driver's 1 kohm
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbypass bypass_drive 0 0
Rbypass bypass_drive bypass 1k

* Tone whose open-circuit amplitude steps by 1 dB every 10 ns, -40 to -5 dBm available
.func emf(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
Venv env 0 pwl(
+ 0 {emf(-40)}
+ 10n {emf(-40)} 10.1n {emf(-39)}
+ 20n {emf(-39)} 20.1n {emf(-38)}
+ 30n {emf(-38)} 30.1n {emf(-37)}
+ 40n {emf(-37)} 40.1n {emf(-36)}
+ 50n {emf(-36)} 50.1n {emf(-35)}
+ 60n {emf(-35)} 60.1n {emf(-34)}
+ 70n {emf(-34)} 70.1n {emf(-33)}
+ 80n {emf(-33)} 80.1n {emf(-32)}
+ 90n {emf(-32)} 90.1n {emf(-31)}
+ 100n {emf(-31)} 100.1n {emf(-30)}
+ 110n {emf(-30)} 110.1n {emf(-29)}
+ 120n {emf(-29)} 120.1n {emf(-28)}
+ 130n {emf(-28)} 130.1n {emf(-27)}
+ 140n {emf(-27)} 140.1n {emf(-26)}
+ 150n {emf(-26)} 150.1n {emf(-25)}
+ 160n {emf(-25)} 160.1n {emf(-24)}
+ 170n {emf(-24)} 170.1n {emf(-23)}
+ 180n {emf(-23)} 180.1n {emf(-22)}
+ 190n {emf(-22)} 190.1n {emf(-21)}
+ 200n {emf(-21)} 200.1n {emf(-20)}
+ 210n {emf(-20)} 210.1n {emf(-19)}
+ 220n {emf(-19)} 220.1n {emf(-18)}
+ 230n {emf(-18)} 230.1n {emf(-17)}
+ 240n {emf(-17)} 240.1n {emf(-16)}
+ 250n {emf(-16)} 250.1n {emf(-15)}
+ 260n {emf(-15)} 260.1n {emf(-14)}
+ 270n {emf(-14)} 270.1n {emf(-13)}
+ 280n {emf(-13)} 280.1n {emf(-12)}
+ 290n {emf(-12)} 290.1n {emf(-11)}
+ 300n {emf(-11)} 300.1n {emf(-10)}
+ 310n {emf(-10)} 310.1n {emf(-9)}
+ 320n {emf(-9)} 320.1n {emf(-8)}
+ 330n {emf(-8)} 330.1n {emf(-7)}
+ 340n {emf(-7)} 340.1n {emf(-6)}
+ 350n {emf(-6)} 350.1n {emf(-5)}
+ 360n {emf(-5)}
+ )
Bsrc emf 0 V = v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time)
Rsrc emf rf_in 50
Rload rf_out 0 50

.control
tran 2p 360n 0 16p
let out = v(rf_out)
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
set wr_singlescale
set wr_vecnames
wrdata p1db.txt env emf out m1_d m1_g m1_s m2_d m2_g m2_s m3_d m3_g m3_s m4_d m4_g m4_s
.endc
.end
