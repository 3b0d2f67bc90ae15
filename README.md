# eggshell-lna

A 2.4 GHz low-noise amplifier IP in SKY130 for the receiver of a wearable body-area
radio. Two nfet_01v8 cascode stages give about 16 dB from 50 ohm to 50 ohm across
2.40 to 2.48 GHz at 10.8 mW. The first stage is an inductively degenerated cascode that
sets the noise figure and the input match. The second stage is a source-degenerated
cascode whose tank taps into the 50 ohm output through a capacitive divider. The
bias copies a 100 uA reference through a long nfet pair and a pfet_01v8_lvt mirror
into nfet_01v8 replicas of both stages. The four coils are lumped models
with a Q of 10 and sit outside the drawn core.

The design is parasitic-aware from the first bench. The RF pads, the two ground
returns, the supply bond against the decoupling, the bypass wiring and the inductive
bias lines are lumped models in the top netlist, and the match is centred with all
of them present.

```
          rf_pad     Lg            lna_stage1               lna_stage2              rf_pad
 rf_in ---[Cpad]--(coil)--Cin--M1/M2 cascode--d1--Cc--M3/M4 cascode--tank--C1--tap--[Cpad]-- rf_out
                              |Ls (coil)      |L1 || Rq    |Rs2    |L2 || Rdamp   |C2
                            gnd_in          vdd_core       gnd     vdd_core       gnd
 iref --> lna_bias --(bias lines: 1 nH, 20 ohm, 30 fF)--> gate feeds and cascode gates
 vdd --(bond 1 nH, 0.3 ohm)-- vdd_core ==[49 pF local bypass at each coil end, bulk bank, R-C damping]== gnd
 gnd_in and gnd --(each 0.3 nH, 0.2 ohm)-- board ground
```

## Results

All figures are from one whole run of `signoff run signoff/lna.toml` on the
schematic (no layout is extracted yet), with every parasitic model present. The tt
column is the typical corner. The worst column is the worst of the five corners of
the specification, which are simulated in every run but are closed only in the next
release.

| Figure | tt | Worst corner | Specification |
| --- | --- | --- | --- |
| S21, least across 2.40 to 2.48 GHz | 16.2 dB | 13.0 dB (ff_hot) | at least 11 dB |
| Noise figure at 2.44 GHz, 290 K source | 2.58 dB | 3.44 dB (ff_hot) | at most 4.2 dB (3.3 dB stretch, typical) |
| S11, greatest in band | -18.0 dB | -15.6 dB (ff_hot) | at most -9 dB |
| Input 1 dB compression at 2.44 GHz | -19.5 dBm | -20.6 dBm (ff_cold) | at least -22 dBm |
| Rollett K, least from 0.1 to 10 GHz | 19.4 | 16.8 (ff_cold) | above 1 |
| abs(Delta), greatest from 0.1 to 10 GHz | 0.9958 | 0.9961 (ff_cold) | below 1 |
| S21 ripple in band | 0.09 dB | | under 1 dB (stretch, typical) |
| Supply power, idle | 10.83 mW | 11.56 mW (worst of 10 mismatch samples) | at most 12 mW, typical |
| Transient gain, -40 dBm tone | 16.3 dB | 13.4 dB (ff_hot) | at least 11 dB |
| Output peak to peak after power-up | 6e-9 mV | 1e-7 mV (ss_cold) | at most 1 mV |
| S12, greatest in band | -48.2 dB | | |
| Stage-2 loop gain through the supply, in band | 0.046 | 0.049 (ss_hot) | below 0.1 (design target) |

The loop gain comes from `make loop-corners`, a design bench with no row. IIP3 and
the model's gain error have no figure yet, because the Python model comes in the
third release.

Over 60 mismatch samples at tt (`make mismatch`, schematic) the supply power has a
mean of 10.82 mW, a sigma of 0.258 mW and a greatest of 11.56 mW, so mean + 3 sigma
is 11.59 mW.

## Getting started

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 and
`signoff`, the sign-off command installed on the design machines. Only a run whose
last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every
failing item listed in `signoff/pending`.

```
make          # every bench at tt on the schematic, then the table of rows
make test     # tests of the measurement code
make mismatch # supply power over 60 mismatch samples at tt, with mean and sigma
```

Both install the Python packages they need (`requirements.txt`). `make signoff`
runs the whole sign-off as CI does, at every corner and mismatch sample.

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
| `benches/` | ngspice decks: `sp`, `noise`, `p1db`, `tran`, and the loop-gain design bench `loop` |
| `measure/` | the figures that the benches print (K and Delta, noise figure, compression, tone gain, loop gain) |
| `tests/` | tests of the measurement code, with their decks in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
