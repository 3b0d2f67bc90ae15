* LNA second stage: degenerated cascode with a capacitive output tap

.subckt lna_stage2 in vbias vcas vcas_gate tank out vdd clamp gnd

* input coupling and gate feed
* Cc about 1 pF, large against the 0.12 pF gate, bottom plate on the stage-1 tank side
XCc gate in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Rg 20 kohm, so the bias line carries DC only
XRg vbias gate gnd sky130_fd_pr__res_high_po w=0.35 l=19.2

* common source, 24 fingers of 5 um at 2.4 mA, 24:1 to the bias replica
XM3 x gate src gnd sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* Rs2 75 ohm from 24 units of 1.8 kohm, one unit per finger of M3
* The bias replica is one finger with one unit, so the pair tracks over corners. The
* degeneration keeps M3 out of cutoff up to about 0.3 V peak at its gate.
XRs2_0 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_1 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_2 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_3 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_4 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_5 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_6 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_7 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_8 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_9 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_10 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_11 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_12 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_13 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_14 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_15 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_16 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_17 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_18 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_19 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_20 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_21 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_22 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7
XRs2_23 src gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7

* cascode
* M4 is wide for a low Vdsat, so M3 keeps about 0.5 V across it while the tank swings
XM4 tank vcas_gate x gnd sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8

* tank damping
* Rdamp 3 kohm across L2 brings S22 under -10 dB at a loaded Q near 2.9, which the tap
* alone cannot do with a Q = 10 coil. It carries only the coil's IR drop (a few uA).
XRdamp tank vdd gnd sky130_fd_pr__res_high_po w=0.69 l=5.25

* blocker clamp
* A diode-connected lvt nfet takes the tank's swing above about vdd + 0.75 V under a
* 0 dBm in-band blocker, so M4 stays within 1.98 V drain to source. It sits in its own
* p-well over deep n-well with its body at its source. It returns through its own pin
* to the coil's supply end: returned to the local bypass, its capacitance drives the
* bypass and ESL resonance near 3.2 GHz, and K fell below 1 at the hot corners.
XMclamp tank tank clamp clamp sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7

* output tap, tuned with L2 = 4.4 nH for a ratio near 2.6
* C1 0.85 pF, bottom plate on out where the swing is smaller
XC1 tank out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* C2 1.4 pF
XC2 out gnd sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* cascode gate decap, 2 pF
XCcas_0 vcas gnd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCcas_1 vcas gnd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* local RF bypass, 28 x 1.82 pF = 51 pF, left undamped
XCbyp_0 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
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

.ends lna_stage2
