Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Each finding below comes with the case that failed, what
we changed, and the test or run that now covers it. Two coverages arrive later: the
corners (R5) and the blocker bench (R6) belong to the second release, so those rows
say so.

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
       ``loop`` bench, whose in-band loop gain is 0.046 at tt and 0.049 at worst
       (``make loop-corners``, schematic), so below 0.1 at every corner; the parasitic sweep prints the supply
       impedance (third release).
   * - R2
     - serious
     - The output current returned through the 0.3 nH ground that is also most of
       M1's source inductance, so 0.09 of the output fed back into the input
       loop, S12 was -29 dB and K fell to 0.93.
     - M1's degeneration returns through its own port gnd_in and its own return
       model. Stage 2, the tap and every bypass return through gnd.
     - ``sp`` prints s12_max_db and k_min at tt (-48.2 dB and K = 19.4 at tt in the whole ``signoff run``, schematic); the parasitic sweep
       compares shared and split returns (third release); the model_gain row
       (third release).
   * - R3
     - serious
     - The noise budget did not add up. With 8 dB ahead of stage 2, Rq and M3
       added about 1 dB, giving 3.6 to 4.2 dB typical and up to 5.5 dB at ss_hot.
     - Noise is budgeted as linear noise factors, stage 1 carries a voltage gain
       of about 5 from the source EMF to M3's gate, and the input Q is near 1.5.
     - ``noise`` prints nf_db and each device's share of the output noise at
       every corner (2.58 dB at tt with the source at 55 % of the output
       noise, Lg 16 %, M1 10 %, and stage 2 with Rq 14 %, in the whole
       ``signoff run``, schematic); rows nf and nf_typical.
   * - R4
     - serious
     - Stage 2 could not give 9 dB of gain and +6 dBm at its gate from 2 mA.
     - Most of the gain sits in stage 1. Stage 2 is source-degenerated for a
       gate-to-tap gain near 0.7.
     - Row iip3 of the model (third release); ``sp`` rows at tt and ff_cold;
       ``p1db`` row icp1.
   * - R5
     - serious
     - The corners paired each process only with its easy passive extreme, and
       halved the MIM spread.
     - Five corners, each process extreme meeting both passive extremes, with
       the MIM spread of +13.6 % and -12.7 % and 7 % detuning per tank budgeted.
     - Every locked row at the five corners, which ``signoff run`` already
       simulates. The corners are closed, and the crossings run once, in the
       second release.
   * - R6
     - serious
     - A strong blocker drives the cascodes past 1.98 V between terminals.
     - No nfet_01v8 terminal pair above 1.98 V up to compression, checked by the
       peak voltages that ``p1db`` prints. The highest is M4's drain to source,
       1.80 V at ff_cold (whole ``signoff run``, schematic).
     - ``p1db`` at every corner. The blocker bench with -10 and 0 dBm bursts at
       ff_cold comes in the second release.
   * - R7
     - moderate
     - The quiet row would fail on a working amplifier as a unit slip, a short
       idle window hides a slow oscillation, and a fast supply step overshoots
       into the bond resonance.
     - quiet_mv is listed in ``as_printed``, the idle window is 1 us long and
       opens 2.48 us after the ramp, five time constants of the slowest bias node, and the supply ramps in 20 ns.
     - ``tran`` at every corner. The planted fault that removes a local bypass
       comes with the faults.
