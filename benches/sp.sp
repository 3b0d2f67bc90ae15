LNA S-parameters, 0.1 to 10 GHz and across the band
.include ../spice/lna.spice

Vdd vdd 0 {vdd}
Iref vdd iref 100u
Xlna rf_in rf_out vdd pins pins iref en bypass lna

* Mode pins in high gain, each from a CMOS driver's 1 kohm
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbypass bypass_drive 0 0
Rbypass bypass_drive bypass 1k

* Board ground. shared_return = 1 bonds gnd_in to gnd ahead of one downbond, with the
* returns inside at scale 0, to show what the split returns are worth.
.param shared_return=0
Xboard pins 0 ground_return scale={shared_return}

* 50 ohm ports
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp dec 100 0.1e9 10e9
wrdata sp_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
sp lin 41 2.40e9 2.48e9
wrdata sp_band.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
