LNA input 1 dB compression at 2.44 GHz
.include ../spice/lna.spice

Vdd vdd 0 {vdd}
Iref vdd iref 100u
Xlna rf_in rf_out vdd 0 0 iref lna

* Tone whose open-circuit amplitude steps by 1 dB every 10 ns, -40 to -5 dBm available
Venv env 0 pwl(
+ 0 0.00632456
+ 10n 0.00632456 10.1n 0.00709627
+ 20n 0.00709627 20.1n 0.00796214
+ 30n 0.00796214 30.1n 0.00893367
+ 40n 0.00893367 40.1n 0.0100237
+ 50n 0.0100237 50.1n 0.0112468
+ 60n 0.0112468 60.1n 0.0126191
+ 70n 0.0126191 70.1n 0.0141589
+ 80n 0.0141589 80.1n 0.0158866
+ 90n 0.0158866 90.1n 0.017825
+ 100n 0.017825 100.1n 0.02
+ 110n 0.02 110.1n 0.0224404
+ 120n 0.0224404 120.1n 0.0251785
+ 130n 0.0251785 130.1n 0.0282508
+ 140n 0.0282508 140.1n 0.0316979
+ 150n 0.0316979 150.1n 0.0355656
+ 160n 0.0355656 160.1n 0.0399052
+ 170n 0.0399052 170.1n 0.0447744
+ 180n 0.0447744 180.1n 0.0502377
+ 190n 0.0502377 190.1n 0.0563677
+ 200n 0.0563677 200.1n 0.0632456
+ 210n 0.0632456 210.1n 0.0709627
+ 220n 0.0709627 220.1n 0.0796214
+ 230n 0.0796214 230.1n 0.0893367
+ 240n 0.0893367 240.1n 0.100237
+ 250n 0.100237 250.1n 0.112468
+ 260n 0.112468 260.1n 0.126191
+ 270n 0.126191 270.1n 0.141589
+ 280n 0.141589 280.1n 0.158866
+ 290n 0.158866 290.1n 0.17825
+ 300n 0.17825 300.1n 0.2
+ 310n 0.2 310.1n 0.224404
+ 320n 0.224404 320.1n 0.251785
+ 330n 0.251785 330.1n 0.282508
+ 340n 0.282508 340.1n 0.316979
+ 350n 0.316979 350.1n 0.355656
+ 360n 0.355656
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
let m2_g = v(xlna.xamp.vcas_s1)
let m2_s = v(xlna.xamp.xs1.mid)
let m3_d = v(xlna.xamp.xs2.x)
let m3_g = v(xlna.xamp.xs2.gate)
let m3_s = v(xlna.xamp.xs2.src)
let m4_d = v(xlna.xamp.tank)
let m4_g = v(xlna.xamp.vcas_s2)
let m4_s = v(xlna.xamp.xs2.x)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt env emf out m1_d m1_g m1_s m2_d m2_g m2_s m3_d m3_g m3_s m4_d m4_g m4_s
.endc
.end
