* LNA bypass: switched path from the rf_in pad to the rf_out pad

.subckt lna_bypass rf_in rf_out en bypass vdd gnd
Rhold_in rf_in gnd 1g
Rhold_out rf_out gnd 1g
.ends lna_bypass
