* Package and interconnect parasitics of the LNA
* Every model takes scale = 1 for its nominal value and 0 to remove it.
* At 0 a series resistor is held at 1 uohm, because ngspice raises a zero resistor to
* 1e-12 ohm, whose conductance swamps its nodes (0.1 % off in a 50 ohm divider). Zero
* inductors and capacitors are exact shorts and opens. Avoid .if here, because with it
* ngspice evaluates the kit's unused models and stops on their undefined parameters.

* RF pad to substrate
.subckt rf_pad pad gnd scale=1
Rpad pad sub {scale == 0 ? 1u : 10*scale}
Cpad sub gnd {100f*scale}
.ends rf_pad

* Supply bond wire
.subckt bond a b scale=1
Lbond a mid {1n*scale}
Rbond mid b {scale == 0 ? 1u : 0.3*scale}
.ends bond

* Downbonds and via stack of one ground
.subckt ground_return a b scale=1
Lret a mid {0.3n*scale}
Rret mid b {scale == 0 ? 1u : 0.2*scale}
.ends ground_return

* Long narrow bias line, as a pi section
.subckt bias_line a b gnd scale=1
Cline_a a gnd {15f*scale}
Lline a mid {1n*scale}
Rline mid b {scale == 0 ? 1u : 20*scale}
Cline_b b gnd {15f*scale}
.ends bias_line

* Wiring from a coil's supply end to its MIM bypass
.subckt bypass_esl a b scale=1
Lesl a b {50p*scale}
.ends bypass_esl

* Gate poly of a finger array, as one series resistor
* A finger contacted at one end acts as a third of its poly resistance, and at both ends
* as a twelfth, from the distributed gate and channel. The bar's contacts add rcp1
* each, in parallel. rp1 and rcp1 are the kit's poly sheet and contact resistances at
* the corner.
.subckt gate_resistance a b fingers=1 width=5 length=0.15 ends=1 contacts=100 scale=1
Rgate a b {scale == 0 ? 1u : scale * (rp1 * width / length / fingers / (ends == 2 ? 12 : 3) + rcp1 / contacts)}
+ tc1=8.916e-4
.ends gate_resistance
