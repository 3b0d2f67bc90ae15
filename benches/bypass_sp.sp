LNA S-parameters in bypass, 0.1 to 10 GHz and across the band
.include ../spice/lna.spice

Vdd vdd 0 {vdd}
* The receiver stops its reference whenever the amplifier is off
Iref vdd iref 0
Xlna rf_in rf_out vdd 0 0 iref en bypass lna

* Mode pins in bypass, each from a CMOS driver's 1 kohm
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbypass bypass_drive 0 {vdd}
Rbypass bypass_drive bypass 1k

* 50 ohm ports
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp dec 100 0.1e9 10e9
wrdata bypass_sp_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
sp lin 41 2.40e9 2.48e9
wrdata bypass_sp_band.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
