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

The design is parasitic-aware from the first bench. The RF pads, the two ground
returns, the supply bond against the decoupling, the bypass wiring and the inductive
bias lines are lumped models in the top netlist, and the match is centred with all
of them present.

```
          rf_pad     Lg            lna_stage1               lna_stage2              rf_pad
 rf_in ---[Cpad]--(coil)--Cin--M1/M2 cascode--d1--Cc--M3/M4 cascode--tank--C1--tap--[Cpad]-- rf_out
                              |Ls (coil)      |L1 || Rq    |Rs2    |L2 || Rdamp   |C2
                            gnd_in          vdd_core       gnd     vdd_core       gnd
                                              |clamp to vdd_core     |clamp to vdd_core
 iref --> lna_bias --(bias lines: 1 nH, 20 ohm, 30 fF)--> gate feeds, vcas1 to stage 1, vcas2 to stage 2
 vdd --(bond 1 nH, 0.3 ohm)-- vdd_core ==[49 pF local bypass at each coil end, bulk bank, R-C damping]== gnd
 gnd_in and gnd --(each 0.3 nH, 0.2 ohm)-- board ground
```

## Results

All figures are from one whole run of `signoff run signoff/lna.toml` on the
schematic (no layout is extracted yet), with every parasitic model present. The tt
column is the typical corner and the worst column is the worst of the five corners
of the specification. The blocker, loop and supply rows are the project's own.

| Figure | tt | Worst corner | Limit |
| --- | --- | --- | --- |
| S21, least across 2.40 to 2.48 GHz | 15.2 dB | 12.1 dB (ff_hot) | at least 11 dB |
| Noise figure at 2.44 GHz, 290 K source | 2.60 dB | 3.44 dB (ff_hot) | at most 4.2 dB (3.3 dB stretch, typical) |
| S11, greatest in band | -22.0 dB | -18.3 dB (ff_hot) | at most -9 dB |
| Input 1 dB compression at 2.44 GHz | -19.2 dBm | -21.0 dBm (ff_cold) | at least -22 dBm |
| Rollett K, least from 0.1 to 10 GHz | 383 | 109 (ff_hot) | above 1 |
| abs(Delta), greatest from 0.1 to 10 GHz | 0.9959 | 0.9962 (ff_cold) | below 1 |
| S21 ripple in band | 0.12 dB | | under 1 dB (stretch, typical) |
| Supply power, idle | 10.88 mW | 11.18 mW (worst of 10 mismatch samples) | at most 12 mW, typical |
| Transient gain, -40 dBm tone | 15.2 dB | 12.5 dB (ff_hot) | at least 11 dB |
| Output peak to peak after power-up | 5e-10 mV | 4e-9 mV (ss_cold) | at most 1 mV |
| Device stress under a 0 dBm burst | 1.79 V | 1.92 V (ff_cold) | at most 1.98 V |
| Gain change 2 us after the burst | 0.0001 dB | 0.0004 dB (ff_hot) | at most 0.5 dB |
| Stage-2 loop gain through the supply, in band | 0.010 | 0.012 (ss_hot) | below 0.1 |
| vdd_core to gnd impedance, in band | 0.21 ohm | 0.28 ohm (ss_hot) | at most 0.3 ohm |
| S12, greatest in band | -79.9 dB | | |

IIP3 and the model's gain error have no figure yet, because the Python model comes
in the third release.

Over 60 mismatch samples at tt (`make mismatch`, schematic) the supply power has a
mean of 10.89 mW, a sigma of 0.229 mW and a greatest of 11.52 mW, so mean + 3 sigma
is 11.58 mW. The same rows also hold at eight crossings of the specification's
ranges that the signed-off corners leave out (`make crossings`, schematic), with the
least margin on the device stress (1.94 V at ss, 85 C, 1.98 V with high passives).
The table is in `doc/design_notes.rst`.

## Getting started

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 and
`signoff`, the sign-off command installed on the design machines. Only a run whose
last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every
failing item listed in `signoff/pending`.

```
make          # every bench at tt on the schematic, then the table of rows
make test     # tests of the measurement code
```

Both install the Python packages they need (`requirements.txt`). `make signoff`
runs the whole sign-off as CI does, at every corner and mismatch sample. Two longer
runs stay outside CI: `make mismatch` (supply power over 60 mismatch samples at tt,
with mean and sigma) and `make crossings` (sp, noise, p1db and blocker at the eight
crossings in `crossings/lna_crossings.toml`).

## Ports

| Port | Use |
| --- | --- |
| rf_in | RF input, 50 ohm, DC-blocked inside |
| rf_out | RF output, 50 ohm, from the capacitive tap (0 V DC, so it needs its load's DC path) |
| vdd | supply, 1.62 to 1.98 V |
| gnd | ground of stage 2, the tap, the bias and every bypass |
| gnd_in | ground of M1's degeneration only, with its own downbond |
| iref | 100 uA sunk from the receiver's reference. The pin sits at 0.74 to 0.79 V over the five corners (tran bench), so a source from vdd has headroom at 1.62 V |

## Layout of the repository

| Path | Contents |
| --- | --- |
| `spice/` | one block a file: `lna_stage1`, `lna_stage2`, `lna_bias`, `lna_decap`, `lna_match`, `coil`, `parasitics`, and the top `lna` |
| `benches/` | ngspice decks: `sp`, `noise`, `p1db`, `tran`, `blocker`, and `loop` (loop gain and supply impedance) |
| `measure/` | the figures that the benches print (K and Delta, noise figure, compression, tone gain, device stress, loop gain, supply impedance) and the mismatch spread |
| `tests/` | tests of the measurement code, with their decks and files in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration that adds the crossing corners, for `make crossings` |
| `doc/` | the design review table and the design notes |
