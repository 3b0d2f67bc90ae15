Bypass IIP3, attempt 1: the first bypass path
=============================================

The bypass bench ran two tones of -2 and -1 dBm a tone at 2.42 and 2.46 GHz on the
first bypass path (schematic leaves, five corners). At tt IIP3 read 10.7 dBm with IM3
rising 3.2 dB per dB, but the fundamental rose only 0.88 dB per dB, so the intercept
did not pass the slope checks. At the other four corners IM3 rose 2.5 to 7.9 dB per
dB.
