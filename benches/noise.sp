LNA noise figure at 2.44 GHz from a 290 K source
.include ../spice/lna.spice

Vdd vdd 0 {vdd}
Iref vdd iref 100u
Xlna rf_in rf_out vdd 0 0 iref lna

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
noise v(rf_out) Vsrc lin 1 2.44e9 2.44e9 1
setplot noise1
print all > noise.txt
.endc
.end
