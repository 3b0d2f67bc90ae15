Bypass IIP3, attempt 2: the off tank detuned onto the band
==========================================================

An ideal 0.5 pF from the tank to vdd_core in bypass moved the off tank's resonance
onto the band, to take the clamp out of the path's swing. Only the +0.5 and +1.5 dBm
pair at tt passed the slope checks (27.5 dBm). The other corners gave IM3 slopes of
2.37 to 6.06 dB per dB. Not adopted: the ideal element has no drawn switch, and four
corners still read no intercept.
