Design notes
============

Each entry is a failure met while building the first cut, with its cause and the
fix. Figures named here come from the block harnesses or from ``signoff sim`` at
the corner given, on the schematic.

Noise figure read 0.4 dB low
----------------------------

The first noise bench held the source resistor at 290 K with the instance parameter
``temp=16.85``. ngspice 45 takes that resistor to about 317 K, so the source's own
noise grew and the noise figure read low (2.12 dB against 2.51 dB in the stage-1
harness). The bench now reads the circuit temperature from the load resistor and
sets ``dtemp`` on the source resistor, which holds it at 290 K at every corner. The
test on a 6 dB attenuator at 85 C checks it to 0.02 dB.

M1 at 2.7 mA instead of 3.5 mA
------------------------------

With vcas at 1.25 V, M1 sat at 0.48 V drain to source while its diode-connected
replica sat at 0.75 V. At L = 0.15 um the drain voltage moves the current by about
10 % per 100 mV (DIBL), so M1 ran 22 % low. A wider M2 did not help. The replica is
now cascoded by an M2 replica whose gate is at vcas, so its drain sits exactly where
M1's does.

M3 replica 13 % high, then 7 % low
----------------------------------

A cascode replica of M4 over the M3 replica left the replica at 0.24 V drain to
source, and DIBL put M3 13 % high. A drain resistor in the replica branch (XRD3) now
holds the replica at M3's drain-source voltage. The first stage-2 cut then ran 7 %
low with the 20:1 resistor ratio at the low vcas it was tuned for. With M3 at 24
fingers, Rs2 as 24 units and the replica as one finger with one unit, M3 runs at
2.33 mA at tt against 2.4 mA, and from 2.10 mA (ss_cold) to 2.61 mA (ff_cold) over
the corners (operating point of the sp deck at each corner, with signoff's start-up
file). The spread at the cold corners is left for the corner release.

pfet mirror error of 9 %
------------------------

A 40 um, 0.5 um long lvt pfet mirror gave a 9 % copy error from channel-length
modulation, because its two sides sit at different drain voltages. The mirror is now
1 um long, and XMP2 is trimmed to 44 fingers against XMP1's 48 to cancel the rest.

Stage 1 gain of 2.9
-------------------

The first stage-1 sizing put two 130 ohm de-Q resistors in parallel with a detuned
L1, which gave a gain of only 2.9 from the source EMF to the stage output. A single
Rq of about 124 ohm with L1 = 12.5 nH resonant at the stage output gives about 5.

S22 stuck near -8 dB
--------------------

With a Q = 10 coil, the tap alone could not give both a loaded Q of 3 and an output
match better than -10 dB. A 3 kohm res_high_po across the tank (Rdamp) fixes it for
0.04 dB of gain. Widening M4 later pulled the tank from 2.50 to 2.37 GHz, and C1 and
C2 were retuned.

Input compression at -21.3 dBm
------------------------------

The first integration met every row at tt, but the input 1 dB compression point was
-21.3 dBm at tt and -22.8 dBm at ss_cold and ff_cold, under the -22 dBm limit. Stage
2 limited it. M3's gate sees 5.3 times the source EMF, and with 2 mA and 50 ohm of
degeneration its current clipped at about 0.3 V peak on the gate. Moving gain out of
stage 1 alone did not help, because the tank then had to swing more for the same
S21. Stage 2 now runs at 2.4 mA with 75 ohm of degeneration, and L2 went from 4 to
5 nH with the tap retuned to hold S21. The worst corner went to -20.3 dBm at a cost
of 0.7 mW.

Reference pin above the supply
------------------------------

The first bias put the reference pin at the top of a stacked M2 and M1 replica pair,
which gave vcas directly. The pin then sat at vcas, 1.61 V at ss_hot and 1.72 V at
ss_cold, where vdd is 1.62 V. The bench's ideal current source hid that a real
reference from vdd could never drive it. The reference now enters at the gate of a
cascoded M1 replica, one Vgs above gnd (0.71 to 0.83 V), and vcas comes from two
stacked diodes fed from vdd through 12 kohm.

Reference pin at 3.3 V during power-up
--------------------------------------

The first version of the new bias had no vcas until a 2 uA start-up trickle charged
about 13 pF of cascode-gate decoupling. Meanwhile the ideal reference source drove
the pin to 16 V and the stages drew 55 mW. Fed from its own diode stack, vcas still
rose slowly through a 5 kohm filter, and the pin reached 2.4 V at ss_cold. The
replica cascodes now take their gate (cas) ahead of a 20 kohm filter, which is
larger than the 12 kohm feed, and stage 1's vcas decap went from 9 to 3.6 pF. The
pin now never rises above its operating value during a 20 ns supply ramp.

Supply power read low in the transient
--------------------------------------

The first idle window of the tran bench, 0.5 to 1.5 us, read 10.65 mW where the
settled amplifier draws 10.82 mW, because the bias had not settled. vcas now settles
through its filter with a time constant of at most 0.5 us, so the idle window opens
at 2.5 us, five time constants after the ramp.

Harness figures without the kit's compatibility mode
----------------------------------------------------

``signoff`` runs ngspice with ``ngbehavior=hsa``, the kit's own setting. Operating
points taken in a plain ngspice run differ from it by about 2 % in current, so block
harness figures are indicative. Every figure in the README comes from a ``signoff``
run.
