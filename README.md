# eggshell-lna

A 2.4 GHz low-noise amplifier IP in SKY130 for the receiver of a wearable body-area
radio. Two nfet_01v8 cascode stages give about 15 dB from 50 ohm to 50 ohm across
2.40 to 2.48 GHz at 10.9 mW. The first stage is an inductively degenerated cascode that
sets the noise figure and the input match. The second stage is a source-degenerated
cascode whose tank taps into the 50 ohm output through a capacitive divider. The
bias copies a 100 uA reference through a long nfet pair and a pfet_01v8_lvt mirror
into nfet_01v8 replicas of both stages. The four coils are lumped models with a Q of
10 and sit outside the drawn core.

The amplifier survives a 0 dBm in-band blocker, such as a phone's transmitter next
to the patch. A diode-connected nfet_01v8_lvt across each tank, in its own isolated
p-well, takes the swing above the supply, and stage 1's cascode gate rises with the
supply so that M2's source sits high enough at 1.98 V. No gate-source, gate-drain or
drain-source voltage of M1 to M4 or of a clamp then passes 1.98 V during the burst.

Two static pins select the mode. In high gain (en high, bypass low) the amplifier
runs as above. In bypass (en and bypass high) the bias stops and a switched path of
three nfet_01v8 switches in isolated p-wells joins the rf_in pad to the rf_out pad at
about -5 dB, for blockers too strong for the amplifier. In off (en low) every branch
stops and the supply carries a few microamps.

| en | bypass | Mode | Reference into iref |
| --- | --- | --- | --- |
| high | low | high gain | 100 uA |
| high | high | bypass | stopped |
| low | either | off | stopped |

The design is parasitic-aware from the first bench. The RF pads, the two ground
returns, the supply bond against the decoupling, the bypass wiring and the inductive
bias lines are lumped models in the top netlist, and so is the poly resistance of
each RF gate, computed from its drawn fingers. The match is centred with all of them
present.

```
          rf_pad     Lg            lna_stage1               lna_stage2              rf_pad
 rf_in ---[Cpad]--(coil)--Cin--M1/M2 cascode--d1--Cc--M3/M4 cascode--tank--C1--tap--[Cpad]-- rf_out
                              |Ls (coil)      |L1 || Rq    |Rs2    |L2 || Rdamp   |C2
                            gnd_in          vdd_core       gnd     vdd_core       gnd
                                              |clamp to vdd_core     |clamp to vdd_core
 iref --> lna_bias --(bias lines: 1 nH, 20 ohm, 30 fF)--> gate feeds, vcas1 to stage 1, vcas2 to stage 2
 en, bypass --> lna_bias (bias switches, hold to stage 1's gate shunt, rail) and lna_bypass (switch gates)
 rf_in pad --XMS1--mid--XMS2-- rf_out pad   (lna_bypass, mid held at gnd by XMS3 in high gain)
 vdd --(bond 1 nH, 0.3 ohm)-- vdd_core ==[49 pF local bypass at each coil end, bulk bank, R-C damping]== gnd
 gnd_in and gnd --(each 0.3 nH, 0.2 ohm)-- board ground
```

## Results

Every figure below comes from one whole run of `signoff run signoff/lna.toml` at this
release, with all five leaves drawn and extracted and every parasitic model present,
gate resistance included. The worst column is the worst of the five corners of the
specification. The high-gain rows are judged with the bypass leaf present and off. The
blocker, loop, supply and mode rows are the project's own.

| Figure | Extracted, tt | Extracted, worst corner | Limit |
| --- | --- | --- | --- |
| S21, least across 2.40 to 2.48 GHz | 14.15 dB | 12.16 dB (ff_hot) | at least 11 dB |
| Noise figure at 2.44 GHz, 290 K source | 3.04 dB | 4.00 dB (ss_hot) | at most 4.2 dB (3.3 dB stretch, typical) |
| S11, greatest in band | -16.9 dB | -14.6 dB (ff_hot) | at most -9 dB |
| Input 1 dB compression at 2.44 GHz | -18.6 dBm | -19.96 dBm (ff_cold) | at least -22 dBm |
| Rollett K, least from 0.1 to 10 GHz | 13.1 | 9.7 (ss_hot) | above 1 |
| abs(Delta), greatest from 0.1 to 10 GHz | 0.9948 | 0.9952 (ff_cold) | below 1 |
| S21 ripple in band | 0.61 dB | | under 1 dB (stretch, typical) |
| Supply power, idle | 10.88 mW | 11.19 mW (worst of 10 mismatch samples) | at most 12 mW, typical |
| Transient gain, -40 dBm tone | 14.36 dB | 12.23 dB (ff_hot) | at least 11 dB |
| Output peak to peak after power-up | 4e-9 mV | 5e-8 mV (ss_cold) | at most 1 mV |
| Device stress under a 0 dBm burst | 1.71 V | 1.87 V (ff_cold) | at most 1.98 V |
| Gain change 2 us after the burst | 0.0001 dB | 0.0004 dB (ff_hot) | at most 0.5 dB |
| Stage-2 loop gain through the supply, in band | 0.010 | 0.012 (ss_hot) | below 0.1 |
| vdd_core to gnd impedance, in band | 0.19 ohm | 0.25 ohm (ss_hot) | at most 0.3 ohm |
| S12, greatest in band | -67.4 dB | -66.0 dB (ss_hot) | |
| IIP3, model, two-tone spectrum | -8.86 dBm | -10.52 dBm (ff_cold) | at least -13 dBm |
| Model gain at 2.44 GHz against the transistors | 0.048 dB | 0.061 dB (ff_hot) | at most 0.5 dB |
| Bypass S21, least in band | -5.26 dB | -7.87 dB (ff_hot) | at least -9 dB |
| Bypass S21, greatest in band | -4.32 dB | -3.42 dB (ff_cold) | at most -3 dB |
| Bypass S11, greatest in band | -14.6 dB | -13.9 dB (ff_hot) | at most -9 dB |
| Bypass input 1 dB compression | 9.2 dBm | 6.9 dBm (ff_cold) | at least 0 dBm |
| Bypass IIP3, transistor two-tone | no intercept | 11.2 dBm at ff_hot only | at least +10 dBm (open) |
| Device stress at +10 dBm in bypass | 1.83 V | 1.84 V (ff_cold) | at most 1.98 V |
| Supply power in bypass | 1.3 uW | | at most 0.2 mW, typical |
| Supply current in off mode | 1.74 uA | 2.64 uA (ff_cold) | at most 10 uA |
| Turn-on time | 1.01 us | 1.57 us (ss_cold) | at most 3 us |
| Mode switch time, slower of the two | 1.02 us | 1.49 us (ss_cold) | at most 2 us |
| Device stress through every mode change, 0 dBm tone | 1.82 V | 1.93 V (ss_cold) | at most 1.98 V |

One row stays open in `signoff/pending`. The bypass two-tone reads IIP3 only where
IM3 rises close to 3 dB per dB and the tones close to 1 dB per dB. Only ff_hot passes
those checks (11.2 dBm). At the other four corners IM3 rises 3.5 to 8.4 dB per dB, or
the tones 0.83 to 0.87 dB per dB, between -2 and -1 dBm a tone. The four attempts are
recorded in `doc/attempts/`. That run ended in SIGNOFF OPEN.

The gate-resistance model of M1 to M4 costs 0.37 dB of noise figure at tt and 0.38 dB
at ss_hot, and 0.33 dB of S21 at tt (sp and noise with gate_scale = 0 against the
whole run, extracted leaves). M1 is contacted at both ends of its fingers.

The [datasheet](doc/datasheet.rst) gives every row at every corner, the model's fits,
what each parasitic model moved, and the main curves.

Extraction moves the tt centre of S21 to 2.36 GHz, mostly through the finger and
clamp capacitance on d1 and the tank. L2 = 4.4 nH still gives the best worst corner
(the sweep is in `doc/design_notes.rst`). Lg and L1 came down to 7.6 and 9 nH at this
release, for the stage-1 gate shunt, M1's second row of gate contacts and the bypass
switches at the pads.

Over 60 mismatch samples at tt (`make mismatch`, extracted leaves, this release) the
supply power has a mean of 10.88 mW, a sigma of 0.2125 mW and a greatest of 11.39 mW,
so mean + 3 sigma is 11.52 mW. At the eight crossings of the specification's ranges
that the signed-off corners leave out (`make crossings`, extracted leaves, with the
mode benches) every binding row holds but one: mode_switch_stress reads 1.998 V at tt,
1.98 V and -20 C, where the control rail's clamp sits near the supply. That case is
listed in `signoff/pending` and explained in the datasheet. The least margins
elsewhere are on S21 (11.49 dB at ff, 85 C, 1.62 V with high passives) and on the
stress at +10 dBm in bypass. That stress reads 1.978 V at tt, -20 C, 1.98 V, where the
same high rail drives XMS1's gate (the bypass bench alone on the extracted leaves, run
again at the crossings with its present sweep).

## Layout

The five leaves are drawn by `layout/`, one klayout.db script a leaf on shared device
primitives, into `build/gds/` (`make gds`). Each has its own configuration in
`signoff/` of kind analog: DRC in the KLayout deck and in Magic, LVS in netgen,
capacitance extraction and one row on the leaf alone, at the five corners. Every
configuration ends in SIGNOFF PASS (each leaf's whole run at this release). The coils
stay off the core.

| Leaf | Size | Area | Own row, worst of the five corners (extracted) |
| --- | --- | --- | --- |
| lna_stage1 | 259 x 141 um | 36,549 um2 | M1 current at a fixed gate bias, 1.15 mA (ss_cold), 1 to 8 mA |
| lna_stage2 | 219 x 154 um | 33,613 um2 | gain from in to the tap, -6.37 dB (ss_cold), at least -7.5 dB |
| lna_bias | 196 x 68 um | 13,281 um2 | supply current with 100 uA in, 0.349 mA (ss_cold), 0.32 to 0.42 mA |
| lna_decap | 724 x 249 um | 180,344 um2 | impedance in band, 1.12 ohm (ff_hot), at most 1.3 ohm |
| lna_bypass | 57 x 47 um | 2,680 um2 | bypass gain of the leaf alone, -1.06 dB (ff_cold), -3 to -0.5 dB |

M1 and M2 are one array of 130 fingers (M1 M2 M2 M1 repeated, each mid diffusion
shared) with a shorted dummy at each end, and Rs2's 24 units are one array with a
shorted dummy unit at each end. In the bias, XMREF and XMCP form one common-centroid
4 um array (REF REF CP CP REF REF), XMCB sits between the two XMC0 units, and the
pfet mirror is interdigitated over six rows in its own n-well. XMR1 (0.15 um) and
XMCP (4 um) differ in length, so they can't share an array and sit side by side.
The bias's mode circuit runs in a band along its top, with the header, the rail clamp,
the decode and hold's devices wired through one met3 channel, and its pfets in
separate n-wells for vdd, rail, local, cas1 and cas. In lna_bypass the three switches
sit in isolated p-wells over one deep n-well on vdd, with their gate feeds and body
resistors in lanes below and the decode on rail beneath them.
Each clamp sits in an isolated p-well over deep n-well, and each leaf has one ground
with its substrate ring. The areas and the row figures come from each leaf's whole run of
`signoff run signoff/CELL.toml` at this release. The benches of
`signoff/lna.toml` simulate Magic's extraction with the parallel fingers of each
device merged into one instance with `m` (`make extract`, `layout/merge.py`), which
runs as the separate fingers do and about ten times faster.

The pictures in `doc/layout/` are written by `make pictures` (`layout/snapshot.py`).

| lna_stage1 | lna_stage2 |
| --- | --- |
| ![lna_stage1](doc/layout/lna_stage1.png) | ![lna_stage2](doc/layout/lna_stage2.png) |

| lna_bias | lna_bypass |
| --- | --- |
| ![lna_bias](doc/layout/lna_bias.png) | ![lna_bypass](doc/layout/lna_bypass.png) |

| lna_decap |
| --- |
| ![lna_decap](doc/layout/lna_decap.png) |

## Getting started

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with
KLayout's `klayout` module (`$PYTHON_EXE` where it is set), Magic, netgen and
`signoff`, the sign-off command installed on the design machines. Only a run whose
last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every
failing item listed in `signoff/pending`.

```
make          # every bench at tt on the extracted leaves, then the table of rows
make test     # tests of the measurement code and the layout primitives
```

`make` draws and extracts the leaves first, and both install the Python packages they
need (`requirements.txt`). `make signoff` runs the whole sign-off as CI does, at every
corner and mismatch sample, on `signoff/lna.toml` and then on each leaf. Longer runs
stay outside CI:

| Command | What it runs |
| --- | --- |
| `make fingers` | tran and p1db at tt on Magic's netlists, finger by finger |
| `make mismatch` | supply power over 60 mismatch samples at tt, with mean and sigma |
| `make crossings` | sp, noise, p1db, blocker and the mode benches at the eight crossings in `crossings/lna_crossings.toml` |
| `make two-tone` | a transistor two-tone run of the whole amplifier at tt and ss_cold |
| `make parasitics` | sp, noise and loop at tt with each parasitic model alone, all, and none |
| `make touchstone` | S-parameters from 0.1 to 10 GHz at the five corners as Touchstone files in `build/touchstone/` |
| `make plots`, `make tables` | the datasheet's plots and tables from a whole run (`build/signoff/lna` by default) |

## Ports

| Port | Use |
| --- | --- |
| rf_in | RF input, 50 ohm, DC-blocked inside |
| rf_out | RF output, 50 ohm, from the capacitive tap (0 V DC, so it needs its load's DC path) |
| vdd | supply, 1.62 to 1.98 V |
| gnd | ground of stage 2, the tap, the bias and every bypass |
| gnd_in | ground of M1's degeneration only, with its own downbond |
| iref | 100 uA sunk from the receiver's reference in high gain, stopped by the receiver in bypass and off. While the amplifier is off the pin is held near gnd, so a reference left on flows to gnd |
| en | static 1.8 V CMOS input referred to gnd, high to enable; no pull resistor inside |
| bypass | static 1.8 V CMOS input referred to gnd, high for bypass while en is high; no pull resistor inside |

## Layout of the repository

| Path | Contents |
| --- | --- |
| `layout/` | the device primitives, one drawing script a leaf, finger merging of the extraction and the pictures |
| `spice/` | one block a file: `lna_stage1`, `lna_stage2`, `lna_bias`, `lna_decap`, `lna_bypass`, `lna_match`, `coil`, `parasitics` (with the gate-resistance model), the top level `lna_top`, and `lna`, which joins the leaves' schematics to it |
| `benches/` | ngspice decks: `sp`, `noise`, `p1db`, `tran`, `blocker`, `loop` (loop gain and supply impedance), `bypass_sp` and `bypass` (S-parameters, compression, two-tone and stress in bypass), `modes` (off current, turn-on and mode changes), `mode_stress` (device stress through every mode change), `two_tone` with its configuration, and one `leaf_*` deck for each leaf's own row |
| `measure/` | the figures that the benches print (K and Delta, noise figure, compression, tone gain, device stress, loop gain, supply impedance, two-tone IIP3), the mismatch spread, the parasitic table, the Touchstone files and the readers of run folders |
| `model/` | the model: cubic fits, the cascade, the two-tone spectrum, and bench model with its block decks |
| `tests/` | tests of the measurement code, the model, the datasheet generators, the finger merging and the layout primitives, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the amplifier and each leaf, with the leaves' shared corners in `signoff/common/`), the locked limits and the pending list |
| `crossings/` | the configuration that adds the crossing corners, for `make crossings` |
| `doc/` | the datasheet with its plots and their generators, the design review table, the design notes and the layout pictures |
