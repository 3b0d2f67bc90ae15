Decap leaf impedance from vdd to gnd
.include ../spice/lna_decap.spice

Xdecap vdd 0 lna_decap

* supply through 1 Mohm, so that it sets the bias and not the impedance
Vdd supply 0 {vdd}
Rfeed supply vdd 1meg
Itest 0 vdd dc 0 ac 1

.control
ac lin 3 2.40e9 2.48e9
meas ac z_ohm find vm(vdd) at=2.44e9
meas ac z_band_max_ohm max vm(vdd) from=2.40e9 to=2.48e9
.endc
.end
