Bypass IIP3, attempt 3: the off tank shorted
============================================

An ideal 2 ohm and 20 pF across the tank in bypass took the off tank out of the path.
IM3 then rose 2.04 to 2.34 dB per dB from -10 to +6 dBm, the slope of the on
switches themselves near zero drain-source voltage in the kit's model, and one pair
passed the slope checks at tt only. Not adopted: the ideal elements have no drawn
switch, and four corners read no intercept.
