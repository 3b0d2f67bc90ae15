Design notes
============

Each entry is a failure met while building the amplifier, with its cause and the
fix. Figures named here come from the block harnesses or from ``signoff sim`` at
the corner given, on the schematic. The entries from "Devices overstressed by a
0 dBm blocker" on belong to the circuit changes made before layout, and those from
"What extraction moved" on to the drawn leaves, with figures from the extracted
netlists, and those from "Two-tone spurs from a 10 ps time step" on to the model,
the parasitic sweep and the datasheet, also on the extracted netlists unless named.
The entries from "Stage-1 shunt noise through the hold pulldown" on belong to the
modes. Their figures come from the benches on the schematic of the bias and bypass
leaves, with the stages and the decap extracted, unless the entry names another run.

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
file). The spread at the cold corners is left for the corner release. The 4 um pfet
mirror of the later bias narrowed it (see Supply power spread under mismatch).

pfet mirror error of 9 %
------------------------

A 40 um, 0.5 um long lvt pfet mirror gave a 9 % copy error from channel-length
modulation, because its two sides sit at different drain voltages. The mirror is now
1 um long, and XMP2 is trimmed to 44 fingers against XMP1's 48 to cancel the rest.
The mirror later went to 4 um (see Supply power spread under mismatch).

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
stacked diodes fed from vdd through 12 kohm. The pin later moved to a long diode of its
own (see Supply power spread under mismatch).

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

Devices overstressed by a 0 dBm blocker
---------------------------------------

A 60 ns burst of 0 dBm at 2.44 GHz drives stage 1 from rail to rail. At ff_cold
(``blocker`` bench) d1 swung from -0.16 to 3.67 V, so M2 saw 2.81 V drain to source,
M3's gate swung from -0.81 to 2.69 V (2.14 V gate to source) and the tank drove M4 to
2.26 V drain to source, all against the 1.98 V rating. d1 is a square wave under the
burst: M1 pulls it to ground, and L1 flings it up once M1 lets go. M2's source sits
near 0.8 V at that moment, so d1 may rise only about 0.8 V above vdd at 1.98 V.
Clamping d1 that tightly would take tens of mA, which no small device carries, and
clamping its fall would take M1's whole peak current. Three attempts were recorded.

1. Diode-connected nfet_01v8 clamps (200 um on d1, 100 um on the tank) from each tank
   to its local supply, and the stage-1 cascode gate from a divider at 0.83 vdd. All
   four devices stayed under 1.98 V at ff_cold (M2 1.94 V), but at 1.62 V the divider
   put vcas1 at 1.33 V, M2's source sank, and M2 reached 1.99 V at tt and 2.03 V at
   ss_cold. ICP1 at ss_cold fell from -20.4 to -21.9 dBm, because stage 2 shared that
   lower vcas. K fell to -0.88 at ss_hot (see the next entry).
2. The clamps moved onto their own pins and vcas split in two: vcas2 for stage 2 from
   the diode stack as before, vcas1 tapped 38 % of the way up the stack's feed
   resistor. K came back, but vcas1 rose to 1.61 V at tt. The replica cascode XMC0 then
   ran with 75 mV across it, so the replica's drain sat 80 mV below M1's and the supply
   current rose by 0.07 mA at tt and 0.4 mA at ff_cold. The operating point at ff_hot
   also settled with the reference pin at 3 kV (see below).
3. The clamps changed to nfet_01v8_lvt, whose lower threshold holds d1 about 0.07 V
   lower for the same width, and vcas1 tapped 25 % of the way up. Every device then
   stays under 1.98 V at every corner, with the least margin on M2 at ff_cold.

The clamps are 200 um on d1 and 140 um on the tank, each in an isolated p-well with
its body at its source. A body at gnd would put up to 2.9 V between gate and body.
The clamp capacitance retuned L1 from 12.5 to 10 nH and L2 from 5 to 4.4 nH. In the
whole ``signoff run`` (schematic) the greatest stress is 1.92 V (M2 at ff_cold),
typical S21 is 15.2 dB against 16.2 dB before, of which 0.3 dB came from splitting
vcas (see "Stages coupled through the shared cascode bias"), and the noise figure at
tt is 2.60 dB against 2.58 dB. The worst ICP1 moved from -20.98 dBm (ss_cold) to
-20.95 dBm (ff_cold), and the clamps' noise is under 0.1 % of the output noise.

Kit diodes and other clamps left out
------------------------------------

Before the nfet clamps, we tried the kit's p+/n-well diode (diode_pd2nw_05v5) as a
clamp with no gate to stress. Its I-V in ngspice 45 with the combined models is not
physical (1 uA at 0.62 V, 1 mA only 12 mV higher and 5 mA at 0.87 V, forced-current
sweep at tt), and the blocker transient with it stalled. The n+/p-well diode was as
erratic. A diode-connected pfet_01v8 carries about 0.1 mA per 20 um at 0.85 V, so the
20 mA that d1 needs would take over 2 mm of gate. An nfet clamp with its body at gnd
sees up to 2.9 V from gate to body and, with Vsb near 1.9 V, clamps about 0.35 V
later by our estimate of the body effect. That left the nfet in an isolated p-well.

K below 1 from the tank clamp's return
--------------------------------------

With the tank clamp's source on stage 2's local supply (vdd_s2), K fell to -0.88 at
ss_hot and 0.89 at ff_hot near 3.4 GHz, where abs(S22) passed 1, and the loop gain
through the supply rose from 0.05 to 0.40 at 3.2 to 3.4 GHz. The stage bypass (51 pF)
and its 50 pH ESL form a parallel resonance near 3.2 GHz seen from vdd_s2, and the
clamp's capacitance pushes tank current into it. Each clamp now returns through its
own pin and its own 50 pH wire to the coils' supply end (vdd_core). K at ss_hot is
above 100 again and the loop gain peaks at 0.05.

Stages coupled through the shared cascode bias
----------------------------------------------

This one is not a failure but it explains a figure. With one vcas net feeding both
cascode gates through their bias lines, S12 at tt was -48 dB. After vcas1 and vcas2
were split, S12 is near -80 dB and S21 is 0.3 dB lower, so a path through the shared
cascode bias carried some of the reverse and forward coupling.

Reference pin at kilovolts in the operating point
-------------------------------------------------

With the first-cut bias and vcas1 tapped off the feed resistor, the operating point
at ff_hot settled with the reference pin at 3125 V, 0.7 mA of supply current and the
replica's drain at 9 V. The ideal reference source had found a solution in which the
replica's drain junction breaks down. No transient shows it, but every small-signal
bench starts from that operating point. A 1 um nfet from the pin to vdd bounded the
pin for a while. Since the reference now enters a long diode (see "Supply power
spread under mismatch"), the pin has no such solution and that nfet is gone. The
operating point at all five corners puts the pin at 0.74 to 0.79 V.

Bypass fault not caught by K or the loop gain
----------------------------------------------

The planted fault that leaves out stage 2's local RF bypass was meant to fail K or
the quiet row. With the clamps on their own returns and the split cascode bias, it
moves neither: K stays above 290 and the in-band loop gain rises only from 0.010 to
0.015 at tt. It does raise the impedance from vdd_core to gnd in band from 0.21 to
0.33 ohm at tt and from 0.28 to 0.42 ohm at ss_hot, against the 0.3 ohm that the
architecture budgets for the supply. The loop bench now also drives a test current
into vdd_core, and the row supply_z holds that impedance to 0.3 ohm at every corner.
The fault fails that row.

Supply power spread under mismatch
----------------------------------

Sixty mismatch samples of the tran bench at tt (``make mismatch`` on the first-cut
bias, schematic) gave a mean supply power of 10.55 mW and a sigma of 0.544 mW, so
mean + 3 sigma was 12.19 mW, over the 12 mW limit. The 2-finger M1 replica at the
reference pin set both stages. M1 took the replica's gate voltage directly, and M3
took it through a 2-finger copy (XMCP) into the pfet mirror, so the replica's
threshold mismatch moved both stage currents the same way.

We found the culprits by taking out the mismatch of one device at a time in a scratch
copy of the netlist. The kit divides its mismatch term by sqrt(l*w*mult) and uses
mult nowhere else, so ``mult=1e6`` on one instance removes its mismatch and nothing
more. An operating-point deck run through ``signoff sim`` gives the same 60 powers as
the tran bench in a few seconds. The table gives the sigma of the supply power with
only the named device mismatched (60 samples at tt, schematic).

.. list-table::
   :header-rows: 1

   * - Device
     - First-cut bias
     - New bias
   * - M1 replica (XMR1, now XMR1_0 and XMR1_1)
     - 0.57 mW
     - 0.23 mW
   * - Copy into the pfet mirror (XMCP)
     - 0.22 mW
     - 0.03 mW
   * - M3 replica (XMR3)
     - 0.08 mW
     - 0.08 mW
   * - M1
     - 0.05 mW
     - 0.05 mW
   * - Any other device
     - 0.03 mW or less
     - 0.03 mW or less

The reference now enters a long diode (XMREF, 60/4 um), and XMCP is a 4 um copy of
it at 50 uA into the pfet mirror. These two only carry a current ratio, so they need
not track M1 and can be long, where their mismatch is small. A third pfet output
(XMP3) feeds the M1 replica with 200 uA, and the replica and its cascode are each two
units of the first cut's 2-finger devices, so M1 still runs at 3.2 mA (16:1). Stage 2
no longer depends on the M1 replica at all. The pfet mirror is 4 um long with 24, 47
and 96 fingers, and its drains at different voltages move the copies by about 1 %.

.. list-table::
   :header-rows: 1

   * - ``make mismatch``, 60 samples at tt, schematic
     - First-cut bias
     - New bias
   * - Mean
     - 10.55 mW
     - 10.82 mW
   * - Sigma (n - 1)
     - 0.544 mW
     - 0.258 mW
   * - Mean + 3 sigma
     - 12.19 mW
     - 11.59 mW
   * - Greatest
     - 11.71 mW (sample 47)
     - 11.56 mW (sample 1)

These figures were taken before the blocker changes. With vcas1 rising with the
supply on top of the new bias (see "Devices overstressed by a 0 dBm blocker"),
``make mismatch`` gives a mean of 10.89 mW, a sigma of 0.229 mW, mean + 3 sigma of
11.58 mW and a greatest of 11.52 mW (sample 11), on the schematic.

The mean rises by 0.27 mW, which is the 150 uA that the bias now draws on top (the
replica branch at 200 uA, less 50 uA in the copy). A larger replica does not pay.
Each further 100 uA adds 0.18 mW to the mean, while a 6-finger replica would take
only about 0.11 mW off 3 sigma (our estimate from the first table). A 2-finger
replica fed the same way gave 10.66 mW and 11.65 mW (mean and mean + 3 sigma,
scratch copy, schematic), with less margin.

The corner tracking of M1 is kept to within about 1 %, and the long mirror removes
most of M3's spread. The currents below are operating points at each corner through
``signoff sim`` (schematic), and the pin voltage is the tran bench's.

.. list-table::
   :header-rows: 1

   * - Corner
     - M1, first cut
     - M1, new
     - M3, first cut
     - M3, new
     - Pin, new
   * - tt
     - 3.208 mA
     - 3.218 mA
     - 2.334 mA
     - 2.328 mA
     - 0.77 V
   * - ss_hot
     - 3.184 mA
     - 3.175 mA
     - 2.225 mA
     - 2.307 mA
     - 0.77 V
   * - ss_cold
     - 3.179 mA
     - 3.152 mA
     - 2.095 mA
     - 2.284 mA
     - 0.79 V
   * - ff_cold
     - 3.366 mA
     - 3.396 mA
     - 2.605 mA
     - 2.371 mA
     - 0.76 V
   * - ff_hot
     - 3.345 mA
     - 3.357 mA
     - 2.403 mA
     - 2.270 mA
     - 0.74 V

Raising vcas1 for the blocker then moved M1 to 3.25 mA at tt and 3.53 mA at ff_cold
(3.16 to 3.53 mA over the corners, operating points through ``signoff sim``,
schematic). The replica's cascode runs with only 50 to 100 mV across it at the
higher vcas1, so the replica's drain sits 70 to 140 mV below M1's. M3 stays within
2.27 to 2.38 mA.

M1 replica fed from a 1 um pfet mirror
--------------------------------------

The first try fed the M1 replica from a third output of the old 1 um mirror. XMP3's
drain sits at vdd less 0.77 V while XMP1 sits at one Vgs, so channel-length
modulation moved the copy from -7.6 % (ss_cold) to +5.0 % (ff_cold) of its tt value,
and M1 ran from 2.91 to 3.55 mA. At 4 um the copy moves from -1.2 % to +0.6 %
(operating points through ``signoff sim``, schematic).

Four-finger replica off at the corners
--------------------------------------

A single 4-finger instance (w = 20 um) as the M1 replica gave 3.12 mA at ss_cold and
3.43 mA at ff_cold, against 3.15 and 3.40 mA with two 2-finger units (operating
points through ``signoff sim``, schematic). The kit scales each instance's corner
threshold shift by a factor of its total width, so the replica keeps the 2-finger
unit the first cut was tuned with and repeats it.

Power row missed in a five-corner run
-------------------------------------

``signoff sim`` judges every row at each corner it is given, including the rows that
hold at tt only, so a five-corner tran run reports row power missed at ff_cold
(12.37 mW) and exits 1. ``signoff run`` judges that row at tt only. Note also that
``signoff sim`` takes one bench a call, so sp and tran are two runs.

Crossings of the specification's ranges
---------------------------------------

The five signed-off corners pair each process extreme with one supply and both
passive extremes. ``make crossings`` runs sp, noise, p1db and blocker once at eight
more corners from ``crossings/lna_crossings.toml``: each process extreme at the
supply and passives that the five leave out, and typical process at both supply ends
and both temperatures (typical passives). Every row held, so no row or pending item
was added. The least margin is on the device stress, 1.94 V at ss, 1.98 V and 85 C
with high passives, where M2 takes it. Figures are from that run, on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - S21 (dB)
     - NF (dB)
     - S11 (dB)
     - ICP1 (dBm)
     - K
     - Stress (V)
   * - ss_cold_low
     - ss, 1.62 V, -20 C, low
     - 15.0
     - 2.34
     - -21.2
     - -19.3
     - 137
     - 1.72
   * - ff_hot_high
     - ff, 1.62 V, 85 C, high
     - 13.1
     - 3.18
     - -17.6
     - -18.9
     - 325
     - 1.62
   * - ff_cold_low
     - ff, 1.98 V, -20 C, low
     - 15.8
     - 1.95
     - -20.1
     - -20.5
     - 66
     - 1.93
   * - ss_hot_high
     - ss, 1.98 V, 85 C, high
     - 14.5
     - 3.07
     - -21.4
     - -19.2
     - 510
     - 1.94
   * - tt_low_cold
     - tt, 1.62 V, -20 C
     - 15.6
     - 2.18
     - -23.5
     - -19.6
     - 358
     - 1.70
   * - tt_low_hot
     - tt, 1.62 V, 85 C
     - 13.9
     - 3.25
     - -19.7
     - -18.9
     - 410
     - 1.65
   * - tt_high_cold
     - tt, 1.98 V, -20 C
     - 16.2
     - 2.09
     - -23.8
     - -19.8
     - 360
     - 1.93
   * - tt_high_hot
     - tt, 1.98 V, 85 C
     - 14.5
     - 3.11
     - -20.4
     - -19.0
     - 411
     - 1.88

abs(Delta) stays at 0.9964 or below and the gain change after the burst at 0.0003 dB or
below at every crossing.

Two-tone level in compression
-----------------------------

A two-tone transient at -27 dBm a tone (2.439 and 2.441 GHz, run once by hand on the
schematic) read IIP3 as -11.5 dBm at ss_cold and -12.7 dBm at ff_cold. The two tones
add to a peak envelope 6 dB above each, so at -27 dBm the envelope reaches the
single-tone compression point and IM3 no longer rises 3 dB per dB. At -35 dBm a tone
the slope is 3.1 to 3.4 dB per dB and IIP3 reads -10.0 dBm at ss_cold and -10.9 dBm at
ff_cold. At -40 dBm the IM3 products at tt sink to about -80 dBm, where the
simulator's accuracy sets the slope. The two-tone bench of the third release must pick
its level from that window.

What extraction moved
---------------------

The leaves were drawn with the circuit unchanged. Their extraction adds the wiring
and the fringe of every MIM in place of the estimated loads, which the leaves'
schematics no longer carry because LVS refuses ideal capacitors. At tt the figures
move as follows (schematic: whole run of the previous release; extracted: whole run
of ``signoff/lna.toml`` at this release).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted
   * - S21 at 2.44 GHz
     - 15.26 dB
     - 15.15 dB
   * - S21 peak
     - 2.428 GHz
     - 2.361 GHz
   * - S11 dip
     - 2.442 GHz
     - 2.422 GHz
   * - S22 dip
     - 2.454 GHz
     - 2.371 GHz
   * - Noise figure at 2.44 GHz
     - 2.60 dB
     - 2.61 dB
   * - Least K, 0.1 to 10 GHz
     - 383
     - 193

d1 carries about 150 fF of wiring against the 20 fF estimate, most of it from finger
to finger (66 fF from mid to out in the M1/M2 array and 53 fF from out to the clamp).
The tank carries 129 fF against 20 fF (39 fF to clamp, 37 fF to out, 37 fF to x), and
out carries 111 fF. Magic also adds about 0.09 fF/um2 from each MIM's met4 top plate to
its met3 bottom plate on top of the kit's MIM model, which counts the capm area only.
That puts about 4.5 % more capacitance on every unit (164 fF on Cin). The two plates
sit on either side of capm, which is tied to met4, so this part is probably an
overestimate in the extraction, and it is left in.

The stage-2 tank sets the S21 peak. A sweep of L2 on the extracted amplifier at the
five corners (``signoff sim`` with L2 as a parameter, not kept) gave the least S21 in
band as follows.

.. list-table::
   :header-rows: 1

   * - L2
     - tt peak
     - Least S21, five corners
   * - 4.2 nH
     - 2.412 GHz
     - 12.30 dB (ff_hot)
   * - 4.3 nH
     - 2.386 GHz
     - 12.62 dB (ff_hot)
   * - 4.4 nH
     - 2.361 GHz
     - 12.84 dB (ff_hot)
   * - 4.5 nH
     - 2.336 GHz
     - 12.83 dB (ff_hot)

Centring tt at 2.44 GHz needs about 4.1 nH and costs the worst corner 1 dB, because
the hot corners sit high and the cold ones low. L2 stays at 4.4 nH, with the tt
ripple at 0.61 dB against the 1 dB stretch row, and L1 stays at 10 nH (9.5 against 10 nH
moved the least S21 by 0.04 dB in an earlier sweep on the first merged netlists).

Finger-by-finger netlists too slow for CI
-----------------------------------------

Magic writes every finger as a device, about 500 MOSFETs for the amplifier. At tt
tran took 9.2 min and p1db 3.0 min (``make fingers``, on a shared machine), against
23 s and 7.7 s on the schematic. With fifteen tran runs and five blocker runs, CI
would pass 30 minutes. ``layout/merge.py`` now merges the parallel fingers of each
device into one instance, and ``signoff/lna.toml`` simulates that netlist
(``extracted`` on each cell), which signoff compares with the schematic and with
Magic's capacitance. tran takes 54 s and p1db 15 s.

The first merge wrote each device back in the schematic's form (w=320 nf=64 for M1).
It read the amplifier 0.44 dB low in gain at tt (p1db small-signal gain 14.60
against 15.05 dB finger by finger). The kit's model takes its bin and its width terms
from w, so at one gate bias the two forms differ by 21 % in current (4.43 against
3.66 mA for M1 at 0.76 V). The merge now keeps the finger width and sets m and mult to
the finger count, as the kit's own multiplier expects. That form reproduces the
separate fingers (15.044 against 15.047 dB, ICP1 -18.988 against -18.99 dBm), and
its mismatch falls as 1/sqrt(w * mult), as the average of separate fingers does.

Note that the schematic's figures come from the w and nf form, so they carry the
21 % of the wide bin. The bias replicas are written the same way, so the currents
still track, and the extracted figures are the ones signed off.

Latch-up distance in the bias and stage 2
-----------------------------------------

Magic's full rules want a tap within 15 um of every diffusion (LU.2, LU.3). The middle
rows of the pfet mirror were up to 19 um from their n-tap ring, and M4 was 20 um from
stage 2's substrate ring. An n-tap strip on vdd now crosses the mirror's well between
its second and third rows, a p-tap strip on gnd runs between the reference pair and
the short row of the bias, and one runs above M4 up to stage 2's ground plate. Each
leaf still has one ground.

K below 1 near 10 GHz from M4's columns
---------------------------------------

With the first cut of stage 2 extracted, K fell to -37.5 at tt and -281 at ss_cold
near 10 GHz. Full-height met1 on each of M4's 81 columns put 81 fF from its drain to
its source, which closed a loop around the cascode at high frequency. Each column's
met1 and contacts now stop at their own bus (li carries the rest, under 40 uA over at
most 2.6 um), which leaves 37 fF, and K stays above 150 at every corner with stage 2
alone extracted.

Rules met while drawing
-----------------------

- A lone 0.35 or 0.69 um resistor got rpm narrower than 1.27 um (rpm.1a). The primitives now
  widen its marks to that width.
- On a 4 um gate the bar metal starts about 0.3 um in from the bar's end, so a
  straight tie from a dummy's bar to its column missed it by 0.03 um (met1 spacing).
  The primitives' bar tie now runs along the bar to the column.
- The side via stacks of stage 2's ring met the top one at a corner and left a met2
  notch. They stop 0.5 um short.

S11 at -11 dB on the schematic without the estimates
----------------------------------------------------

Once the estimated loads left stage 1's schematic, S11 on the schematic read -11.0 dB
at tt and -10.6 dB at ff_hot, mostly from the missing 63 fF of Cin's bottom plate. A
leaf's layout key in ``signoff/lna.toml`` must therefore land with its drawing, so
that the benches never run a leaf with neither its estimates nor its extraction.

Crossings on the extracted leaves
---------------------------------

``make crossings`` was run again with all four leaves extracted. Every binding row
held at the eight crossings. The worst figure of each row over them is below.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst at the crossings
     - Where
   * - S21, least in band
     - 12.31 dB
     - ff_hot_high (ff, 1.62 V, 85 C, high passives)
   * - Noise figure
     - 3.27 dB
     - tt_low_hot
   * - S11, greatest in band
     - -19.2 dB
     - ff_hot_high
   * - ICP1
     - -20.63 dBm
     - ff_cold_low (ff, 1.98 V, -20 C, low passives)
   * - Least K
     - 108
     - ff_cold_low
   * - Device stress under the burst
     - 1.911 V
     - ff_cold_low
   * - Gain change after the burst
     - 0.0024 dB
     - ff_hot_high

The S21 ripple, a stretch row of the typical corner, reads 1.13 dB at ss_hot_high.

Power spread on the extracted leaves
------------------------------------

``make mismatch`` on the extracted leaves (60 samples at tt, fingers merged with m
and mult) gives a mean of 10.89 mW, a sigma of 0.257 mW, mean + 3 sigma of 11.66 mW
and a greatest of 11.42 mW (sample 33), against 0.229 mW and 11.58 mW on the
schematic. The worst of the ten locked samples in the whole run is 11.36 mW.

Two-tone spurs from a 10 ps time step
-------------------------------------

The first transistor two-tone runs (``benches/two_tone.sp`` at tt, 2.439 and
2.441 GHz) held the time step at 10 ps. At -40 dBm a tone IM5 and IM7 came out as
strong as IM3, near -85 dBm, and at -35 dBm IM3 rose 3.7 dB per dB, so IIP3 read
-9.1 dBm at one level and -9.5 dBm 1 dB higher. The lines sat at every 2 MHz product
whatever the level, which is integration error modulated by the 2 MHz envelope, not
the circuit. At 2 ps IM5 falls to -130 dBm, IM3 rises 3.04 dB per dB at -35 dBm, and
IIP3 reads -9.92 dBm at tt and -10.78 dBm at ss_cold. Each level takes about 3 min.
This is also the accuracy limit that the note on the two-tone level met at -40 dBm.

Zero resistors in the parasitic models
--------------------------------------

At scale 0 the series resistors of the pad, bond, return and bias-line models were
0 ohm, which ngspice raises to 1e-12 ohm. That conductance swamps its nodes and put
about 0.1 % into a 50 ohm divider, and the sweep's case with the pads removed read S11
at -20 dB and K at 75. At scale 0 each series resistor is now 1 uohm. Zero inductors
and capacitors were already exact shorts and opens, and the nominal netlist is
unchanged.

Model IIP3 moved by the stage-2 sweep grid
------------------------------------------

Moving only the starting level of the model's stage-2 sweep moved IIP3 at ff_cold from
-11.15 to -10.85 dBm. The fit ends at stage 2's interpolated 1 dB point and spans
20 dB below it, and a clipping stage is no cubic, so where the 1 dB steps fall within
that span shifts a3. The grid is now fixed (from 7.9 mV at in2 in 1 dB steps), so the
figure repeats, and it stays 2.2 dB above the -13 dBm limit. Half-dB steps would
halve the sensitivity at about 15 s a corner.

Planted fault of the model
--------------------------

The fault meant to move a model figure first left half of Rs2's units out. The units
sit in parallel, so that doubles Rs2 and improves IIP3, and no row fails. The planted
fault now draws every unit at the next wider res_high_po width (2.85 um), which halves
Rs2 in the schematic and the layout alike. IIP3 then falls to -13.48 dBm at ff_cold,
and the other corners stay between -11.8 and -12.8 dBm. The wider array had to grow to
the left, away from the clamp's lead, and the ground fill beside the bypass bank had to
reach C2's plate, so that the faulty leaf still passes DRC and LVS and the row, not the
layout check, catches it.

Bypass decode over the limit at ff_cold
---------------------------------------

With the bypass leaf's decode and switch drivers on vdd, the mode stress bench read
2.15 V drain to source on XMPT2 and 2.14 V on XMPI2 at ff_cold, and 1.96 V at tt. An
off driver pfet holds the full core supply, and a 0 dBm tone in high gain puts its
ripple on top. The decode now runs from the bias leaf's control rail (1.45 to 1.75 V),
the pins enter through nfets gated by rail, and each switch gate is fed through six
resistor units in series instead of a divider from vdd. On the hybrid netlist
(extracted stages, schematic bias and bypass) the bench then reads 1.87 V at ff_cold,
1.94 V at ss_cold and 1.82 V at tt, bypass S21 stays between -7.89 and -3.41 dB over
the five corners, and bypass power falls to 3.1 uW at tt because no divider draws
current. These figures are not yet from the extracted leaves.

Stage-1 shunt noise through the hold pulldown
---------------------------------------------

The shunt that holds M1's gate low while the amplifier is off has its gate on hold,
which a pulldown of 1 um held at gnd in high gain. That pulldown's channel noise
reached M1's gate through the shunt's gate overlap and took 0.35 % of the output
noise at tt. At 20 um (XMHD) it takes under 0.1 %.

Mode pins and the decode on the full supply
-------------------------------------------

The first decode ran from vdd, so every gate that swings rail to rail carried the
whole supply. In high gain a 0 dBm tone adds the core supply's ripple, and the mode
stress bench read 2.06 V on them at 1.98 V. The decode now runs from rail, which
XRRAIL feeds and three stacked lvt diodes hold between 1.45 V (ff_hot) and 1.75 V
(ff_cold), with a MIM capacitor that keeps the ripple off it. Each pin enters through
an nfet gated by rail with a weak keeper, so no gate sees a pin's overshoot.

Cascode gates and the mirror while off
--------------------------------------

With the bias stopped and the mirror on vdd, the mirror's outputs held the whole
supply from source to drain while vbias2 and ref1 sat at gnd. The mirror and the
divider now sit on local behind a header pfet (XMHEAD). While off, the header opens
and a follower holds local a threshold under rail, and followers from vdd lift vcas1
and vcas2 to the same level, so M2 and M4 keep a small gate to drain voltage. Fed from
local through pfets instead, the cascode decaps still drew 8 uA half a microsecond
after power-up.

Order of the bias at turn-on and turn-off
-----------------------------------------

Each step of the sequence in ``lna_bias`` fixes one case of the mode stress bench:

- The header closed at once put vdd on XMP2 and XMP3 while their drains were still
  at gnd. It now closes only once vbias2 is up.
- Stopped with the pins, the bias pulled vcas1 down under a running stage 1, and M2
  saw 1.92 V from drain to source at ff_cold. active now keeps the bias running until
  hold is up.
- Released with the pins, the shunt let a 0 dBm tone reach M1's gate while M1 and M3
  sat unbiased under cascodes at vdd. Released as soon as vbias2 rose, it found vcas1
  0.45 V low, and d1 swung 2.09 V over M2's source at ff_cold. hold is now released
  by a long pfet ramping a 0.8 pF capacitor, about 0.25 us after the header closes
  (0.4 us at ss_cold), with the cascode gates settled.
- When the reference returned, the channel forming under XMCP's 4 um gate drew its
  charge from copy, which XMCB leaves floating while off, and copy rose past 4 V. A
  0.8 pF capacitor on copy (XC5) holds it.

Coils retuned for the shunt and the switches
--------------------------------------------

The stage-1 shunt, M1's second row of gate contacts and the bypass switches at the
pads loaded the input and d1. Lg came down from 8.8 to 7.6 nH and L1 from 10 to
9 nH, which centre S21 and S11 again. L2 stays at 4.4 nH, still the best for the
least S21 at ff_hot.

Bypass S21 at the top of its window
-----------------------------------

The off amplifier's tap loads the bypass path with only 16 to 70 ohm across the band
and the corners, so the series switches' width sets where bypass S21 sits. At 120 um
each, it came within 0.2 dB of the -3 dB top at ff_cold. At 100 um it sits 0.5 dB
under the top there and 0.8 dB over the -9 dB floor at ff_hot.

Bypass IIP3 not read as an intercept
------------------------------------

The bypass two-tone bench reads no intercept at most corners. The intercept is taken
only where IM3 rises close to 3 dB per dB and the fundamental close to 1 dB per dB,
and in bypass the off amplifier's tank on the tap and the switches' channels at zero
drain-source voltage give IM3 slopes from 2 to 8 dB per dB over the levels stepped.
Four attempts are recorded in ``signoff/lna.toml`` (``out_of_reach`` of the row): the
first path at -2 and -1 dBm a tone, the off tank detuned onto the band, the off tank
shorted, and a drawn detune with a tank switch. None gave an intercept at all five
corners. The built path read 10.7 dBm at tt, and the row stays open in
``signoff/pending`` with that figure.

Mode stress bench too long for CI
---------------------------------

The first mode stress bench ran 8.2 us at a 16 ps step and took over 20 minutes a
corner. Its bypass and off segments now last only as long as the switches' gates
need, and the step is 25 ps, which gives 4.1 us and 8.6 to 11.6 minutes a corner on
a loaded machine. At ff_cold the greatest stress read 1.8746 V at 25 ps against
1.8738 V at 16 ps.

Off current read during the settling after power-up
---------------------------------------------------

The first whole run with every leaf extracted read off_current as 10.44 uA at ss_cold
against its 10 uA limit (8.4 uA with the bias on its schematic). The modes bench took
the mean from 0.3 to 0.6 us after power-up, while the followers that lift the cascode
gates were still charging the cascode decaps through subthreshold current. Over that
window the supply current fell from 12.1 to 7.3 uA in 50 ns steps, so the window held
the end of power-up and not the off mode. The bench now stays off until 1.0 us and
reads the mean from 0.7 us, and every later edge moves by 0.4 us.

Control rail too high at tt, 1.98 V and -20 C
---------------------------------------------

``make crossings`` on the fourth release's extracted leaves read mode_switch_stress
as 1.998 V at tt_high_cold, over the 1.98 V limit, while every signed-off corner
meets it (1.93 V at ss_cold). The rail clamp's three lvt diodes carry only what the
110 kohm feed leaves them, and at tt and -20 C they stay near the supply, so hold
reached 1.975 V and the stage-1 shunt saw 1.998 V from gate to drain under the 0 dBm
tone. ff_cold, the only signed-off corner at 1.98 V, has thresholds low enough to hold
rail at 1.75 V. Not mended at this release: a lower rail when cold, from wider diodes
or a lower feed resistance, also lowers the series switches' gate drive at ff_hot,
where bypass S21 sits 1.1 dB over its floor, so it needs the bypass rows rerun at
every corner. The case is listed in ``signoff/pending``.

Crossings and power spread at the fourth release
------------------------------------------------

Over the eight crossings (``make crossings``, extracted leaves, now with the mode
benches) the least S21 is 11.49 dB at ff_hot_high, the noise figure at most 3.81 dB
at tt_low_hot, ICP1 at least -20.24 dBm at ff_cold_low and the burst stress at most
1.898 V at ff_cold_low. In bypass S21 stays between -6.63 and -4.01 dB. The bypass
bench alone, run again at the crossings with its present sweep, gives ICP1 at least
6.39 dBm (ff_hot_high) and the stress at +10 dBm at most 1.978 V (tt_high_cold). The
datasheet gives the whole table.
``make mismatch`` over 60 samples at tt gives a mean supply power of 10.88 mW, a sigma
of 0.2125 mW, mean + 3 sigma of 11.52 mW and a greatest of 11.39 mW (sample 57).

CI past 15 minutes with the mode benches
----------------------------------------

With the mode benches in, a whole run of ``signoff/lna.toml`` takes about 160
core-minutes: mode_stress about 10 minutes a corner, tran with its ten mismatch
samples about 2 minutes a run, modes about 5, bypass about 3.5 and blocker about 2.5,
and then 6.5 minutes of planted faults after the rows. On 8 cores the whole run took
30 min 42 s with the mode benches last. With the mode rows first among the project's
rows, so that their benches start early, and the leaves' runs beside it, ``.ci/run``
took 29 min 37 s on a clean clone, of which the rows took 21 min and the faults
6.6 min. That is twice the 15 minutes aimed for. No bench was shortened to reach it,
because every bench judges a row at every corner.
