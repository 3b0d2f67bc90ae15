* 2.4 GHz LNA top level: coils, parasitic models and the joins between the leaves

.include coil.spice
.include parasitics.spice
.include lna_match.spice

* Parasitic scales (1 nominal, 0 removes the model)
* signoff sim --at pad_scale=0 overrides one, because signoff repeats its .param lines
* at the end of the run deck and ngspice keeps the last definition.
.param pad_scale=1 return_scale=1 bond_scale=1 bias_line_scale=1 esl_scale=1 gate_scale=1
* Contacted ends of M1's gate fingers, 2 as planned and 1 as the third release drew them
.param gate1_ends=2

* Off-core coils, centred on the extracted leaves with the bypass switches present
* Lg came down from 8.8 nH for the shunt, M1's second gate contacts and the switches at
* the pad, L1 from 10 nH for the drawn d1. L2 stays at 4.4 nH, the best for S21 at ff_hot
* and for the bypass through the off tank.
.param lg=7.6n l1=9n l2=4.4n

.subckt lna rf_in rf_out vdd gnd gnd_in iref en bypass
Xamp rf_in rf_out vdd gnd gnd_in iref en bypass d1 d1 vdd_core lna_open
.ends lna

* The same amplifier with its interstage net brought out in two halves, d1 from
* stage 1 and in2 into stage 2, so that the loop-gain bench can break it there, and
* with vdd_core brought out for the supply-impedance test current.
.subckt lna_open rf_in rf_out vdd gnd gnd_in iref en bypass d1 in2 vdd_core

* Supply bond and ground returns
Xbond vdd vdd_core bond scale={bond_scale}
Xreturn_core gnd_core gnd ground_return scale={return_scale}
Xreturn_in gnd_in_core gnd_in ground_return scale={return_scale}

* Input match and stage 1
* M1's gate poly sits in series with Lg, Cin and Cgs, so its model goes at the stage
* input. M2's sits between its gate and the cascode decap, which the leaf brings out.
* Each gate model takes the drawn fingers and the licons of its bars. M1 is contacted at
* both ends, its bar of 165 licons below the row and 192 in the heads above it, because
* at one end its 11 ohm costs about 0.5 dB of noise figure. M2, M3 and M4 keep the one
* bar that they have, M2's behind a lead of about 1.3 um a finger past M1's heads.
Xmatch rf_in gate1 src1 gnd_in_core gnd_core lna_match
Xrg1 gate1 in1 gate_resistance fingers=64 width=5 length=0.15 ends={gate1_ends} contacts={gate1_ends == 2 ? 357 : 165}
+ scale={gate_scale}
Xs1 in1 src1 vbias1_s1 vcas_s1 gate2 d1 vdd_s1 clamp1 gnd_core hold lna_stage1
Xrg2 vcas_s1 gate2 gate_resistance fingers=64 width=5 length=0.15 lead=1.31 ends=1 contacts=162 scale={gate_scale}
XL1 d1 vdd_core coil ind={l1}
Xesl1 vdd_core vdd_s1 bypass_esl scale={esl_scale}
* each blocker clamp has its own wire to the coils' supply end
Xesl_clamp1 vdd_core clamp1 bypass_esl scale={esl_scale}

* Stage 2 and output tap
* M3's gate poly in series with Cc, M4's between its gate and the cascode decap
Xrg3 in2 in2_s2 gate_resistance fingers=24 width=5 length=0.15 ends=1 contacts=30 scale={gate_scale}
Xs2 in2_s2 vbias2_s2 vcas_s2 gate4 tank rf_out vdd_s2 clamp2 gnd_core lna_stage2
Xrg4 vcas_s2 gate4 gate_resistance fingers=80 width=5 length=0.15 ends=1 contacts=103 scale={gate_scale}
XL2 tank vdd_core coil ind={l2}
Xesl2 vdd_core vdd_s2 bypass_esl scale={esl_scale}
Xesl_clamp2 vdd_core clamp2 bypass_esl scale={esl_scale}
Xpad_out rf_out gnd_core rf_pad scale={pad_scale}

* Bias and its lines
Xbias iref vbias1 vbias2 vcas1 vcas2 vdd_core gnd_core en bypass hold rail lna_bias
Xline_bias1 vbias1 vbias1_s1 gnd_core bias_line scale={bias_line_scale}
Xline_bias2 vbias2 vbias2_s2 gnd_core bias_line scale={bias_line_scale}
Xline_cas1 vcas1 vcas_s1 gnd_core bias_line scale={bias_line_scale}
Xline_cas2 vcas2 vcas_s2 gnd_core bias_line scale={bias_line_scale}

* Bypass path from pad to pad
Xbypass rf_in rf_out en bypass rail vdd_core gnd_core lna_bypass

* Bulk decoupling
Xdecap vdd_decap gnd_core lna_decap
Xesl_decap vdd_core vdd_decap bypass_esl scale={esl_scale}

* Estimated wire loads between leaves
Cwire_gate1 gate1 gnd_core 20f
Cwire_src1 src1 gnd_core 15f
Cwire_d1 d1 gnd_core 20f
Cwire_out rf_out gnd_core 15f
Cwire_hold hold gnd_core 20f

.ends lna_open
