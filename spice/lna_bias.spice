* LNA bias mirror: replicas of M1 and M3 from the 100 uA reference

.subckt lna_bias iref vbias1 vbias2 vcas vdd gnd

* reference branch, a cascoded M1 replica
* The reference enters at the replica's gate, so the pin sits one Vgs above gnd and a
* reference source from vdd keeps its headroom at 1.62 V. XMC0 puts XMR1's drain where
* M2 puts M1's, which matters because DIBL moves the current about 10 % per 100 mV.
XMC0 iref cas mid1 gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ M2 replica 32:1
XMR1 mid1 iref gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16    $ M1 replica 32:1
XRB1 iref vbias1 gnd sky130_fd_pr__res_high_po w=0.69 l=9.49                                        $ 5 kohm filter

* cascode gate bias
* Two stacked diodes fed from vdd. The replicas' cascodes take it ahead of the filter,
* which is larger than XRV, so cas rises with the supply while the stages' vcas decaps
* are still charging and the reference pin cannot run away at power-up.
XRV vdd cas gnd sky130_fd_pr__res_high_po w=0.69 l=30                                              $ about 30 uA
XMV2 cas cas vmid gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMV1 vmid vmid gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRCF cas vcas gnd sky130_fd_pr__res_high_po w=0.35 l=21                                           $ 20 kohm filter

* copy of the reference into the pfet mirror, cascoded as the reference branch
XMCP copy iref gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16    $ as XMR1
XMCB pgate cas copy gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ as XMC0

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
XC3 vcas gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
CW1 vbias1 gnd 15f
CW2 vbias2 gnd 15f
CW3 vcas gnd 15f
CW5 cas gnd 5f
CW4 iref gnd 20f

.ends lna_bias
