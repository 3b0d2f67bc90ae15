LNA noise figure from 2.0 to 2.9 GHz, 290 K source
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

* Source and load
Vsrc emf 0 dc 0 ac 1
Rsrc emf rf_in 50
Rload rf_out 0 50 noisy=0

.control
* Hold the source resistor at 290 K whatever the corner's temperature, because
* the instance parameter temp= of a resistor does not give that in ngspice.
op
let circuit_temp = @rload[temp]
alter rsrc dtemp = 16.85 - circuit_temp
* 10 MHz steps from 2.0 to 2.9 GHz, so that 2.44 GHz is a point of the sweep. The
* last argument keeps each source's part at every point.
noise v(rf_out) Vsrc lin 91 2.0e9 2.9e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt all
.endc
.end
