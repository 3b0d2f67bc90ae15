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

* Gate poly of a finger array, from the drawn fingers
* A finger acts as a third of its poly resistance when contacted at one end, and as a
* twelfth at both ends. Each end adds its lead, the finger's 0.35 um of poly between the
* gate bar and the diffusion, and the licons of all the array's bars share rcp1. rp1,
* rcp1 and their temperature coefficients are the kit's, so the corner files move them.
* The poly is taken at its drawn width. The kit's generic poly resistor would narrow a
* 0.15 um line by poly_dw (0.056 um), which would make these figures 1.6 times larger.
.subckt gate_resistance a b fingers=1 width=5 length=0.15 lead=0.35 ends=1 contacts=1 scale=1
Rpoly a contact {scale == 0 ? 1u : scale * rp1 * (ends == 2 ? width / 12 + lead / 2 : width / 3 + lead) / length / fingers}
+ tc1={tc1rsgpu} tc2={tc2rsgpu}
Rcontact contact b {scale == 0 ? 1u : scale * rcp1 / contacts} tc1={tc1rcgp} tc2={tc2rcgp}
.ends gate_resistance
