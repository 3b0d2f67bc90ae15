LNA mode changes under a 0 dBm tone: the greatest terminal voltages of every switched and RF device
.include ../spice/lna.spice

* Off, high gain from 0.5 us, bypass from 1.3 us, off from 2 us, bypass again from
* 2.5 us, high gain from 3 us and off from 3.8 us: each of the six changes once. The
* receiver runs the reference only in high gain.
Vdd vdd 0 pwl(0 0 20n {vdd})
Iref vdd iref pwl(0 0 0.5u 0 0.51u 100u 1.3u 100u 1.31u 0 3u 0 3.01u 100u 3.8u 100u 3.81u 0)
Xlna rf_in rf_out vdd 0 0 iref en bypass lna

* Mode pins, each from a CMOS driver's 1 kohm with 2 ns edges
Ven en_drive 0 pwl(0 0 0.5u 0 0.502u {vdd} 2u {vdd} 2.002u 0 2.5u 0 2.502u {vdd} 3.8u {vdd} 3.802u 0)
Ren en_drive en 1k
Vbypass bypass_drive 0 pwl(0 0 1.3u 0 1.302u {vdd} 3u {vdd} 3.002u 0)
Rbypass bypass_drive bypass 1k

* 0 dBm available at 2.44 GHz throughout
.func emf(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
Vsrc emf 0 dc 0 sin(0 {emf(0)} 2.44e9)
Rsrc emf rf_in 50
Rload rf_out 0 50

.control
tran 4p 4.2u 0 16p

* Terminals of each device, drain, gate, source and bulk
let m1_d = v(xlna.xamp.xs1.mid)
let m1_g = v(xlna.xamp.xs1.gate)
let m1_s = v(xlna.xamp.src1)
let m1_b = v(xlna.xamp.gnd_core)
let m2_d = v(xlna.d1)
let m2_g = v(xlna.xamp.gate2)
let m2_s = v(xlna.xamp.xs1.mid)
let m2_b = v(xlna.xamp.gnd_core)
let m3_d = v(xlna.xamp.xs2.x)
let m3_g = v(xlna.xamp.xs2.gate)
let m3_s = v(xlna.xamp.xs2.src)
let m3_b = v(xlna.xamp.gnd_core)
let m4_d = v(xlna.xamp.tank)
let m4_g = v(xlna.xamp.gate4)
let m4_s = v(xlna.xamp.xs2.x)
let m4_b = v(xlna.xamp.gnd_core)
let clamp1_d = v(xlna.d1)
let clamp1_g = v(xlna.d1)
let clamp1_s = v(xlna.xamp.clamp1)
let clamp1_b = v(xlna.xamp.clamp1)
let clamp2_d = v(xlna.xamp.tank)
let clamp2_g = v(xlna.xamp.tank)
let clamp2_s = v(xlna.xamp.clamp2)
let clamp2_b = v(xlna.xamp.clamp2)
let shunt_d = v(xlna.xamp.xs1.gate)
let shunt_g = v(xlna.xamp.hold)
let shunt_s = v(xlna.xamp.gnd_core)
let shunt_b = v(xlna.xamp.gnd_core)

* Peaks from after power-up to the end
echo > mode_stress.txt
foreach device m1 m2 m3 m4 clamp1 clamp2 shunt
  let pair = abs({$device}_g - {$device}_s)
  meas tran {$device}_gs_peak max pair from=0.2u to=4.2u
  let pair = abs({$device}_g - {$device}_d)
  meas tran {$device}_gd_peak max pair from=0.2u to=4.2u
  let pair = abs({$device}_d - {$device}_s)
  meas tran {$device}_ds_peak max pair from=0.2u to=4.2u
  let pair = abs({$device}_g - {$device}_b)
  meas tran {$device}_gb_peak max pair from=0.2u to=4.2u
  print {$device}_gs_peak {$device}_gd_peak {$device}_ds_peak {$device}_gb_peak >> mode_stress.txt
end
.endc
.end
