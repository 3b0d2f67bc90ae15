Parasitic models at scale 0 and 1 in 50 ohm dividers, against shorts, opens and hand values
.include ../../spice/parasitics.spice
.param scale=0
* the kit's typical poly and licon figures, which its corner files set
.param rp1=48.2 rcp1=145.28 tc1rsgpu=8.916e-4 tc2rsgpu=8.443e-7 tc1rcgp=1.249e-3 tc2rcgp=-6.647e-6

* each model in series between 50 ohm (the pad across the far end), and a bare divider
V1 in 0 dc 1 ac 1
Rbare in bare 50
Rbare_load bare 0 50
Rsrc_pad in pad 50
Xpad pad 0 rf_pad scale={scale}
Rsrc_bond in bond_a 50
Xbond bond_a bond_b bond scale={scale}
Rload_bond bond_b 0 50
Rsrc_return in return_a 50
Xreturn return_a return_b ground_return scale={scale}
Rload_return return_b 0 50
Rsrc_line in line_a 50
Xline line_a line_b 0 bias_line scale={scale}
Rload_line line_b 0 50
Rsrc_esl in esl_a 50
Xesl esl_a esl_b bypass_esl scale={scale}
Rload_esl esl_b 0 50
* M1's gate as drawn at one end, and the same contacted at both
Rsrc_gate1 in gate1_a 50
Xgate1 gate1_a gate1_b gate_resistance fingers=64 width=5 length=0.15 ends=1 contacts=165 scale={scale}
Rload_gate1 gate1_b 0 50
Rsrc_gate2 in gate2_a 50
Xgate2 gate2_a gate2_b gate_resistance fingers=64 width=5 length=0.15 ends=2 contacts=330 scale={scale}
Rload_gate2 gate2_b 0 50

.control
set wr_singlescale
set wr_vecnames
ac dec 1 1 10e9
wrdata scaled_0.txt v(bare) v(pad) v(bond_b) v(return_b) v(line_b) v(esl_b) v(gate1_b) v(gate2_b)
alterparam scale=1
reset
ac dec 1 1 10e9
wrdata scaled_1.txt v(bare) v(pad) v(bond_b) v(return_b) v(line_b) v(esl_b) v(gate1_b) v(gate2_b)
* 58 degrees above the nominal temperature, for the kit's temperature coefficients
option temp=85
ac dec 1 1 10e9
wrdata scaled_1_hot.txt v(bare) v(gate1_b) v(gate2_b)
.endc
.end
