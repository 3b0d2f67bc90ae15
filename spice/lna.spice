* 2.4 GHz LNA with its leaves

.include lna_stage1.spice
.include lna_stage2.spice
.include lna_bias.spice
.include lna_decap.spice
.include lna_bypass.spice
.include lna_top.spice
