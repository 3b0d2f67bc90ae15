* LNA stage 1: inductively degenerated cascode

.subckt lna_stage1 in src vbias vcas vcas_gate out vdd clamp gnd hold
* input and cascode pair
* 64 fingers at 3.2 mA, 32:1 to the bias replica, and its own Cgs gives an input Q near 1.5
XM1 mid gate src gnd sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14
* M2 matches M1 so the pair shares one finger layout and the cascode pole sits far above the band
XM2 out vcas_gate mid gnd sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14

* DC block, 3.6 pF, 16 ohm at 2.44 GHz
XCin_1 gate in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin_2 gate in sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate feed, 22 kohm
XRfeed vbias gate gnd sky130_fd_pr__res_high_po w=0.35 l=21

* gate shunt, on while the amplifier is off
* 60 um holds M1's gate within about 0.18 V of gnd under +10 dBm in bypass, where the
* Lg and Cin branch alone would lift it to 1.5 times the pad. Off, it adds about 0.03 dB
* of noise figure before the match is retuned.
XMshunt gate hold gnd gnd sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* de-Q across L1, about 125 ohm, sets the stage gain near 5
XRq out vdd gnd sky130_fd_pr__res_high_po w=5.73 l=0.9

* blocker clamp
* A diode-connected lvt nfet takes d1's swing above about vdd + 0.85 V under a 0 dBm
* in-band blocker. Together with vcas1 rising with the supply, that keeps M2 and M3
* within 1.98 V. Its body is an isolated p-well (deep n-well) tied to its source,
* because a body at gnd would see up to 2.9 V from the gate. It returns through its own
* pin to the coil's supply end, as stage 2's clamp does.
XMclamp out out clamp clamp sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* cascode gate decap, 3.6 pF, bottom plates on gnd
XCcas_1 vcas gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcas_2 vcas gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* local RF bypass, 49 pF, bottom plates on gnd
* Left undamped on purpose: with the 50 pH ESL it keeps vdd to gnd low across the band.
XCbyp_1 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_2 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_3 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_4 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_5 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_6 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_7 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_8 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_9 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_10 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_11 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_12 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_13 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_14 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_15 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_16 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_17 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_18 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_19 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_20 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_21 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_22 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_23 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_24 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_25 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_26 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp_27 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lna_stage1
