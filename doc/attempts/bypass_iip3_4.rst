Bypass IIP3, attempt 4: a drawn detune
======================================

A 0.7 pF MIM and a 40 um switch on the tank, with the series switches at 60 um,
detuned the off tank with drawable devices. The +3.5 and +4.5 dBm pair read 21 to
26 dBm at four corners, and ss_cold refused both slopes. Not adopted, because the
row still reads no intercept at ss_cold.
