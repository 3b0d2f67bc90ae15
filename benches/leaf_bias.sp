Bias leaf supply current with the 100 uA reference
.include ../spice/lna_bias.spice

* The reference comes from vdd ahead of the sense source, so i(vsense) is the leaf's own draw.
Vdd supply 0 pwl(0 0 1u {vdd})
Vsense supply vdd 0
Iref supply iref pwl(0 0 1u 100u)
* The outputs stay open, since their loads are gates behind resistors.
Xbias iref vbias1 vbias2 vcas1 vcas2 vdd 0 en bypass hold rail lna_bias

* High gain, the mode pins from a CMOS driver's 1 kohm
Ven en_drive 0 pwl(0 0 1u {vdd})
Ren en_drive en 1k
Vbypass bypass_drive 0 0
Rbypass bypass_drive bypass 1k

.control
* The last 5 us come long after the ramp, with the decaps charged.
tran 10n 20u
meas tran idd avg i(vsense) from=15u to=20u
let supply_ma = idd * 1000
echo "supply_ma = $&supply_ma"
.endc
.end
