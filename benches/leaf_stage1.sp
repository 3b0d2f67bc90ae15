Stage-1 leaf alone: M1's drain current at a fixed gate bias
.include ../spice/lna_stage1.spice

Vdd vdd 0 {vdd}
Vclamp clamp 0 {vdd}
Vcas vcas 0 1.5
* 3.2 mA at tt
Vbias vbias 0 0.766
Rin in 0 50

* off-chip L1, and Ls as a 0 V source that meters M1's current
Lload vdd out 10n
Vls src 0 0

* The gate shunt is off, as in high gain
Vhold hold 0 0

Xdut in src vbias vcas vcas out vdd clamp 0 hold lna_stage1

.control
op
* A failed operating point falls back to a transient, which may stop before the gate
* has charged through the 22 kohm feed. So the figure is printed only when neither
* bias source still carries a charging current. The off shunt leaks up to 1.3 nA from
* the gate at ff_hot, which a settled feed carries too, so the bound is 10 nA (0.2 mV
* at the gate).
let m1_ma = i(vls) * 1e3
let charging_na = (abs(i(vbias)) + abs(i(vcas))) * 1e9
if charging_na < 10
  print m1_ma
else
  echo "Error: operating point not settled, $&charging_na nA still flows from the bias sources"
end
.endc
.end
