* LNA bias mirror: replicas of M1 and M3 from the 100 uA reference

.subckt lna_bias iref vbias1 vbias2 vcas1 vcas2 vdd gnd

* reference branch, a cascoded M1 replica
* The reference enters at the replica's gate, so the pin sits one Vgs above gnd and a
* reference source from vdd keeps its headroom at 1.62 V. XMC0 puts XMR1's drain where
* M2 puts M1's, which matters because DIBL moves the current about 10 % per 100 mV.
XMC0 iref cas1 mid1 gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ M2 replica 32:1
XMR1 mid1 iref gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16    $ M1 replica 32:1
* XMPIN conducts only if the pin rises a threshold above vdd. Without it the operating
* point can settle at ff_hot with the pin at kilovolts, where an ideal reference source
* breaks down the replica's drain junction.
XMPIN iref iref vdd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1 iref vbias1 gnd sky130_fd_pr__res_high_po w=0.69 l=9.49                                        $ 5 kohm filter

* cascode gate bias
* Two stacked diodes fed from vdd give vcas2, which keeps M4's source near 0.65 V at
* 1.62 V for the stage-2 swing at compression. vcas1 is tapped a quarter of the way up
* the feed resistor, so it rises with the supply (1.42 V at ff_hot, 1.59 V at ff_cold).
* Under a 0 dBm blocker at 1.98 V that lifts M2's source far enough for d1's clamped
* swing. The replicas' cascodes take cas1 ahead of its filter, so it rises with the
* supply while the stage decap is still charging and the reference pin cannot run away
* at power-up.
XRV1 vdd cas1 gnd sky130_fd_pr__res_high_po w=0.69 l=22.5                                              $ 10.6 kohm
XRV2 cas1 cas gnd sky130_fd_pr__res_high_po w=0.69 l=7.5                                               $ 3.5 kohm, so vcas1 = vcas2 + 0.25 (vdd - vcas2)
XMV2 cas cas vmid gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMV1 vmid vmid gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRCF1 cas1 vcas1 gnd sky130_fd_pr__res_high_po w=0.35 l=21                                        $ 20 kohm filter
XRCF cas vcas2 gnd sky130_fd_pr__res_high_po w=0.35 l=21                                          $ 20 kohm filter

* copy of the reference into the pfet mirror, cascoded as the reference branch
XMCP copy iref gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16    $ as XMR1
XMCB pgate cas1 copy gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ as XMC0

* pfet mirror, long and lvt for headroom at 1.62 V
* XMP2 is four fingers short of XMP1 to cancel the offset of the single-finger XMR3.
XMP1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
XMP2 vbias2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=220 l=1 nf=44 ad=31.9 as=33.35 pd=232.76 ps=243.34

* M3 replica
XRD3 vbias2 drain3 gnd sky130_fd_pr__res_high_po w=1.41 l=12                                       $ holds XMR3 at M3's Vds
XMR3 drain3 vbias2 source3 gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ M3 replica 24:1
XRR3 source3 gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7                                          $ 1.8 kohm, one unit of Rs2

* output decaps
* Bottom plates sit on gnd, so their substrate capacitance is shorted and needs no estimate.
XC1 vbias1 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30    $ 1.8 pF
XC2 vbias2 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 vcas1 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 vcas2 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
CW1 vbias1 gnd 15f
CW2 vbias2 gnd 15f
CW3 vcas1 gnd 15f
CW6 vcas2 gnd 15f
CW7 cas1 gnd 5f
CW5 cas gnd 5f
CW4 iref gnd 20f

.ends lna_bias
