* LNA bias mirror: replicas of M1 and M3 from the 100 uA reference

.subckt lna_bias iref vbias1 vbias2 vcas vdd gnd

* reference stack
XMC0 iref iref vbias1 gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ M2 replica 35:1, holds M1's drain at vbias1
XMR1 vbias1 vbias1 gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ M1 replica 35:1

* vcas filter
XRCAS iref vcas gnd sky130_fd_pr__res_high_po w=0.69 l=9.49   $ 5 kohm, 9 ns with the vcas decap

* copy for the M3 branch
XMCP copy vbias1 gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ as XMR1
XMCB pgate vcas copy gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ as XMC0, keeps the copy at the replica's Vds

* pfet mirror
* lvt with L = 1 keeps pgate high enough for XMCB at 1.62 V and the mirror error near 3 %.
* XMP2 is two fingers short of XMP1 to cancel its larger Vsd and the single-finger offset of XMR3.
XMP1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
XMP2 vbias2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=230 l=1 nf=46 ad=33.35 as=34.8 pd=243.34 ps=253.92

* M3 replica
* The drain resistor drops about 0.18 V, which is the gap between M3's Vgs and its Vds under M4.
* Short-channel DIBL is near 10 % per 100 mV here, so the replica must see the same Vds as M3.
XRD3 vbias2 drain3 gnd sky130_fd_pr__res_high_po w=1.41 l=6.38                                        $ 1.75 kohm
XMR3 drain3 vbias2 source3 gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ M3 replica 24:1
XRR3 source3 gnd gnd sky130_fd_pr__res_high_po w=1.41 l=6.7                                         $ 1.8 kohm, one unit of Rs2

* output decaps
* Bottom plates sit on gnd, so their substrate capacitance is shorted and needs no estimate.
XC1 vbias1 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30    $ 1.8 pF
XC2 vbias2 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 vcas gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
CW1 vbias1 gnd 15f
CW2 vbias2 gnd 15f
CW3 vcas gnd 15f
CW4 iref gnd 20f

.ends lna_bias
