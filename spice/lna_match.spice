* LNA input match: RF pad, gate coil and degeneration coil

.subckt lna_match pad gate src gnd_in gnd
Xpad pad gnd rf_pad scale={pad_scale}
* Lg resonates M1's gate capacitance together with Ls and the gnd_in return
Xlg pad gate coil ind={lg}
* Ls plus the 0.3 nH return gives the 50 ohm real part
Xls src gnd_in coil ind=0.36n
.ends lna_match
