Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Each finding below comes with the case that failed, what
we changed, and the test or run that now covers it. Figures named in the last column
come from one whole ``signoff run signoff/lna.toml`` on the schematic unless the row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Both tanks return through vdd_core. With the bond resonance damped by a
       resistor in series with the decap, vdd_core to gnd was 3 to 5 ohm at
       2.44 GHz, L1 lifted that bounce onto M3's gate, and the loop gain around
       stage 2 was 0.9 to 2.0 in phase (K = -0.03 at 2.34 GHz in a linear model).
     - Each coil's supply end has its own undamped MIM bypass (49 pF in each
       stage, 51 pF bulk) behind its 50 pH ESL, and the bond resonance is damped
       by separate R-C branches in ``lna_decap``.
     - ``sp`` rows k and delta at every corner; ``tran`` row quiet; the
       ``loop`` bench's rows loop (in-band loop gain below 0.1, at most 0.012)
       and supply_z (vdd_core to gnd at most 0.3 ohm in band, at most 0.28 ohm)
       at every corner; the planted fault fault_bypass, which fails supply_z;
       ``make parasitics``, which prints vdd_core to gnd for each parasitic model
       (0.44 ohm with the bond alone, 0.21 ohm with every model, schematic leaves
       at tt).
   * - R2
     - serious
     - The output current returned through the 0.3 nH ground that is also most of
       M1's source inductance, so 0.09 of the output fed back into the input
       loop, S12 was -29 dB and K fell to 0.93.
     - M1's degeneration returns through its own port gnd_in and its own return
       model. Stage 2, the tap and every bypass return through gnd.
     - ``sp`` prints s12_max_db and k_min (-79.9 dB and K = 383 at tt);
       ``make parasitics`` compares split returns with gnd_in bonded to gnd ahead
       of one downbond (S21 at 2.44 GHz 15.62 dB in both, S12 -79.6 and -81.7 dB,
       schematic leaves at tt); row model_gain at every corner (at most 0.061 dB,
       extracted leaves).
   * - R3
     - serious
     - The noise budget did not add up. With 8 dB ahead of stage 2, Rq and M3
       added about 1 dB, giving 3.6 to 4.2 dB typical and up to 5.5 dB at ss_hot.
     - Noise is budgeted as linear noise factors, stage 1 carries a voltage gain
       of about 5 from the source EMF to M3's gate, and the input Q is near 1.5.
     - ``noise`` prints nf_db and each device's share of the output noise at
       every corner (2.60 dB at tt with the source at 55 % of the output
       noise, Lg 15 %, M1 10 %, and stage 2 with Rq 14 %); rows nf and
       nf_typical.
   * - R4
     - serious
     - Stage 2 could not give 9 dB of gain and +6 dBm at its gate from 2 mA.
     - Most of the gain sits in stage 1. Stage 2 is source-degenerated for a
       gate-to-tap gain near 0.7.
     - Row iip3 of the model at every corner (worst -10.85 dBm at ff_cold,
       extracted leaves); ``sp`` rows at tt and ff_cold; ``p1db`` row icp1.
   * - R5
     - serious
     - The corners paired each process only with its easy passive extreme, and
       halved the MIM spread.
     - Five corners, each process extreme meeting both passive extremes, with
       the MIM spread of +13.6 % and -12.7 % and 7 % detuning per tank budgeted.
     - Every locked row at the five corners. The crossings of the ranges that
       the five corners leave out, eight more corners, were run once with
       ``make crossings``, and every row held there (table in the design
       notes).
   * - R6
     - serious
     - A strong blocker drives the cascodes past 1.98 V between terminals.
     - No nfet_01v8 terminal pair above 1.98 V up to compression, checked by the
       peak voltages that ``p1db`` prints. The highest is M4's drain to source,
       1.75 V at ff_cold. Beyond compression, see B1 and R8 below.
     - ``p1db`` at every corner; the ``blocker`` bench's row blocker_stress.
   * - R7
     - moderate
     - The quiet row would fail on a working amplifier as a unit slip, a short
       idle window hides a slow oscillation, and a fast supply step overshoots
       into the bond resonance.
     - quiet_mv is listed in ``as_printed``, the idle window is 1 us long and
       opens 2.48 us after the ramp, five time constants of the slowest bias node, and the supply ramps in 20 ns.
     - ``tran`` at every corner. The planted fault that removes stage 2's local
       bypass moves neither K nor quiet, and fails the supply_z row instead
       (see the design notes).

Second round
------------

Before the core is drawn, the first release was simulated by hand at its worst
cases, and the plan for the later releases was read by a reviewer with no part in
it. The findings B1 to B4 come from those simulations of the landed schematic. R8 to
R12 come from the review, which worked by hand and in numpy, and C1 is a case found
by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - A 55 ns, 0 dBm burst at 2.44 GHz at ff_cold drove d1 to 3.68 V, M2 to
       2.81 V drain to source, M3 to 2.14 V gate to source and M4 to 2.27 V
       drain to source, against the 1.98 V rating.
     - A diode-connected nfet_01v8_lvt in an isolated p-well across each tank
       (200 um on d1, 140 um on the tank), each returned through its own pin to
       the coils' supply end, and vcas1 for stage 1 tapped off the cascode
       feed so it rises with the supply. L1 went to 10 nH and L2 to 4.4 nH.
       Three attempts are in the design notes.
     - Row blocker_stress at every corner, at most 1.92 V (M2 at ff_cold);
       ``make crossings``.
   * - B2
     - moderate
     - 60 mismatch samples of the tran bench at tt gave mean + 3 sigma of
       12.19 mW, over the 12 mW limit, while the ten locked samples passed.
     - The reference enters a long diode, a 4 um pfet mirror feeds a doubled
       M1 replica at 200 uA, and stage 2 no longer hangs on the M1 replica.
     - ``make mismatch``: mean + 3 sigma 11.58 mW, greatest 11.52 mW (60
       samples at tt, schematic), and 11.66 mW, greatest 11.42 mW, on the
       extracted leaves; row power_mismatch.
   * - B3
     - moderate
     - The stage-2 loop through the supply was checked by hand only, so CI
       would pass a change that raised it.
     - A row on the loop bench.
     - Row loop at every corner, at most 0.012 in band.
   * - B4
     - moderate
     - ICP1 had 1.0 dB of margin at ss_cold, so any clamp or retune could
       break it.
     - ICP1 was run at every corner after each change to the clamps and the
       cascode bias. The worst corner moved from -20.98 dBm (ss_cold) to
       -20.95 dBm (ff_cold).
     - Row icp1 at every corner, at least -20.95 dBm (ff_cold). A two-tone
       transient at -35 dBm a tone (2.439 and 2.441 GHz), run once by hand on
       the schematic and not kept as a bench, put IIP3 near -10.0 dBm at
       ss_cold and -10.9 dBm at ff_cold. The committed two-tone run is
       ``make two-tone``, see R12.
   * - R8
     - serious
     - One large clamp across L1 would load d1 with about 1 pF, costing about
       6 dB of S21 or, retuned, raising the stage-2 loop gain past 0.1, and would
       leave M4 over its limit.
     - A clamp on each tank, sized at ff_cold, and a stage-1 cascode bias that
       rises with the supply, checked against ICP1 at the hot corners and the
       loop row.
     - Rows blocker_stress, icp1 and loop at every corner. The loop gain in
       band is at most 0.012 and ICP1 at the hot corners -18.7 dBm (ss_hot)
       and -18.0 dBm (ff_hot).
   * - R9
     - serious
     - A diode stack at M3's gate conducts at bias when hot and pulls the gate
       down, or protects M3 alone.
     - M3's gate is left unclamped. Once d1 is held, M3's gate to source stays
       near 1.5 V.
     - Row blocker_stress (M3 gate to source at most 1.51 V, ss_cold); sp and
       p1db rows at the hot corners.
   * - R10
     - moderate
     - A stress row over every terminal pair includes drain to bulk, which any
       tone above about -47 dBm breaks at ff_cold while ICP1 needs a 0.5 V tank
       swing.
     - The stress figure takes gate-source, gate-drain and drain-source of
       M1 to M4 and the clamps, and gate-bulk only of the clamps, which are off
       at bias. Drain and source to bulk are junctions and are left out.
     - ``blocker`` bench and its tests (``tests/test_post.py``).
   * - R11
     - serious
     - Extracted leaves may carry every finger as its own device and make the
       transient benches many times slower.
     - One extracted tran and p1db run was timed at tt before the leaves went
       into CI. On Magic's netlists, finger by finger, tran took 9.2 min and
       p1db 3.0 min (23 s and 7.7 s on the schematic), which would have taken
       CI past 30 minutes. The benches now simulate the same extraction with
       each device's parallel fingers merged into one instance with m and mult
       (L1 below), in 54 s and 15 s.
     - ``make fingers`` against the whole run (p1db gain 15.047 against
       15.044 dB, tran gain 14.983 against 14.981 dB at tt);
       ``tests/test_merge.py``; the whole run of ``signoff/lna.toml`` took
       3 min 43 s on 8 cores at the second release and 5 min 42 s with bench
       model and its fault at the third, and the whole of CI 7 min 11 s on a
       clean clone.
   * - R12
     - moderate
     - The model's IIP3 depends on where its cubic fit stops, and a cascade of
       separately driven stages opens the supply loop.
     - Each cubic is fitted over the 20 dB that end at its stage's own 1 dB
       point, and the range is printed. Stage 1 is simulated inside the whole
       amplifier, with the active stage 2 and the supply network, and stage 2's
       sweep, driven through stage 1's output impedance, covers every d1
       amplitude of stage 1's sweep. A transistor two-tone run checks the model.
     - Rows iip3 and model_gain of bench model at every corner (IIP3 at least
       -10.52 dBm, gain error at most 0.061 dB, extracted leaves, whole run at
       the fourth release); ``tests/test_model.py`` (fits that stop at the 1 dB
       point, refused sweeps and slopes); ``make two-tone`` at the fourth
       release, which reads -9.47 dBm at tt and -10.45 dBm at ss_cold against
       the model's -8.86 and -9.70 dBm; the
       planted fault fault_model (Rs2 units drawn at twice the width), which
       fails iip3 at ff_cold.
   * - C1
     - serious
     - The 1.98 V device limit was judged only up to compression. A 0 dBm
       blocker was to be recorded but not judged, so gates that the blocker
       damages would ship with every locked row passing.
     - The blocker bench has two failing rows of its own: device stress at
       most 1.98 V and the tone's gain 2 us after the burst within 0.5 dB.
     - Rows blocker_stress and blocker_recovery at every corner (recovery at
       most 0.0004 dB).
   * - L1
     - serious
     - Found while drawing. The schematic writes M1 as w=320 nf=64, whose bin and
       width terms the kit's model takes from the whole 320 um, while the
       drawn fingers are 5 um each. At
       the same gate bias the two forms differ by 21 % in current (4.43 against
       3.66 mA), so a netlist merged back into the schematic's form read the
       extracted amplifier 0.44 dB low in gain at tt.
     - Fingers are merged at their own width, with m and mult set to their
       count, so the kit bins, shifts and spreads them as separate fingers.
     - ``tests/test_merge.py``; ``make fingers`` (see R11).
   * - L2
     - serious
     - Found while drawing. Full-height met1 on M4's columns put 81 fF from
       drain to source, and K fell to -37.5 at tt and -281 at ss_cold near
       10 GHz with stage 2 extracted.
     - Each M4 column's met1 stops at its own bus, which leaves 37 fF.
     - Row k at every corner on the extracted leaves, least 88 (ff_cold).

Third round
-----------

The third release was measured against its figures, and the plan for the modes and
the whole core was read by a reviewer with no part in it. G1 was measured by adding
a lumped resistor to the extracted leaves. R13 to R16 come from the review, which
worked by hand against the netlists and the kit. The figures in the last column come
from the whole run of ``signoff run signoff/lna.toml`` at the fourth release, with
all five leaves extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - serious
     - The kit's nfet_01v8 has no gate resistance, and extraction gives
       capacitance only, so no bench saw the gate poly. M1's 64 fingers of 5 um,
       contacted at one end, give about 8.4 ohm. Added at the stage-1 input on
       the extracted leaves it moved NF from 2.61 to 3.18 dB at tt and from 3.48
       to 4.12 dB at ss_hot, and S21 down by 0.67 dB.
     - A gate-resistance model for each of M1 to M4 in
       ``spice/parasitics.spice``, computed from the drawn fingers (sheet
       resistance, finger width and length, one or two contacted ends, the
       contacts), with the scale parameter gate_scale, placed in the top netlist.
       M1 is now contacted at both ends, through 357 contacts, and Lg and L1 were
       retuned with the model in.
     - Rows nf and s21 at every corner with the model in (NF at most 4.00 dB at ss_hot,
       S21 at least 12.16 dB at ff_hot); the gate case of ``make parasitics``; sp and
       noise at tt and ss_hot with gate_scale = 0 against the whole run (NF
       2.67 against 3.04 dB at tt and 3.62 against 4.00 dB at ss_hot,
       least S21 14.49 against 14.15 dB at tt, extracted leaves).
   * - R13
     - serious
     - Every bench fed iref from a source on vdd and read supply current from
       vdd, so a reference left on in off mode counted 100 uA against a 10 uA
       limit, and gating the iref diode lets the pin run away. Gating the bias by
       en alone would leave 0.32 to 0.42 mA on in bypass.
     - The receiver stops iref whenever the amplifier is off (stated in the
       datasheet). The bias runs only for en high and bypass low, XMIREF holds
       the iref pin near gnd while off, and the mode benches step iref with the
       pins.
     - Rows off_current (at most 2.64 uA, ff_cold) and bypass_power (1.3 uW at
       tt); the modes bench's case with the reference left on, which prints the
       held pin (16 to 169 mV, read while the bias is still shutting down over the five corners).
   * - R14
     - serious
     - With the vcas divider off, vcas1 and vcas2 fall to 0 V while the drains
       stay at vdd, so M2 and M4 sit at 1.98 V gate to drain at ff_cold, and the
       bypass swing stepped up by the tap would take M4 to about 2.4 V at 0 dBm.
     - While off, followers from vdd lift vcas1 and vcas2 to a threshold under
       the control rail, and the mirror and the divider sit on a supply held at
       the same level, so no device keeps the full supply from gate to drain
       or gate to bulk. The bias starts and stops in a fixed order (see the design
       notes). M1 to M4, the clamps, the gate shunt and every device of the bias
       and bypass leaves are judged in bypass, through the mode changes and in
       off mode.
     - Rows bypass_stress (at most 1.84 V, ff_cold) and mode_switch_stress (at
       most 1.93 V, ss_cold) at every corner.
   * - R15
     - serious
     - A series nfet with its channel at vdd / 2 and its body at gnd has 0.81 V
       of gate drive at ss_cold against a threshold raised by the body, so the
       bypass path would be open there.
     - The path is held at 0 V, the series switches sit in isolated p-wells with
       their bodies behind 22 kohm to the path's middle and their gates fed
       through 276 kohm from the control rail, so both follow the channel. Each
       is 100 um, about 11 ohm at ss_cold, where the 20 mA peak of +10 dBm drops
       0.22 V. Their off capacitance is part of the high-gain retune and the
       noise runs.
     - Rows bypass_s21 (-7.87 to -3.42 dB over the five corners) and bypass_icp1
       (least 6.9 dBm at ff_cold and 8.1 dBm at ss_cold) at every corner, ss_cold included; row nf at every
       corner with the switches present.
   * - R16
     - moderate
     - A thin-oxide MOS decap across the supply sits at 1.98 V at ff_cold and
       reaches about 2.02 V in the bond's ring during the 20 ns power-up.
     - Thick-oxide nfet_g5v0d10v5 capacitance under the MIM.
     - Not built at this release. Today's supply decap (lna_decap) is MIM only,
       and the MOS decap under it comes with the whole core as one cell, which
       covers this row.
   * - T1
     - moderate
     - Bypass ICP1 was read against a first step taken before the switch gates
       settled (0.5 dB low at tt, extracted).
     - The sweep starts in bypass.
     - Its first step must lie within 0.1 dB of S21 at 2.44 GHz
       (``tests/test_bypass.py``).
