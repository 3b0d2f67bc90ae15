Stage-2 leaf alone: voltage gain from in to out at 2.44 GHz
.include ../spice/coil.spice
.include ../spice/lna_stage2.spice

* vgate holds M3 near 2.4 mA at tt. vcascode is the bias leaf's vcas2 at tt, which
* its two stacked diodes put at 1.50 V.
.param vgate=1.04 vcascode=1.5

Vdd vdd 0 {vdd}
Vclamp clamp 0 {vdd}
Vbias vbias 0 {vgate}
Vcas vcas 0 {vcascode}
Vin in 0 dc 0 ac 1
Xdut in vbias vcas vcas tank out vdd clamp 0 lna_stage2
XL2 tank vdd coil ind=4.4n
Rload out 0 50

.control
op
* Vdd carries M3's current and the few microamps of Rdamp
let m3_current_ma = -1000 * i(vdd)
print m3_current_ma
ac lin 1 2.44e9 2.44e9
let gain_db = db(v(out))
print gain_db
.endc
.end
