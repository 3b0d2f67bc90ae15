* LNA bypass: switched path from the rf_in pad to the rf_out pad

.subckt lna_bypass rf_in rf_out en bypass rail vdd gnd
* vdd only ties the deep n-well under the switches' isolated p-wells; no device here draws
* from it.

* mode decode
* through is high in bypass (en and bypass high), isolate in high gain (en high, bypass
* low). Off mode leaves both low, so every switch is off. The decode runs from the bias
* leaf's control rail, 1.45 to 1.75 V: from vdd, the core supply's ripple under a 0 dBm
* tone put 2.15 V across XMPT2 at ff_cold. Each pin reaches the decode through an nfet
* gated by rail, so no gate carries a pin's overshoot, and a weak keeper lifts the high
* level from a threshold under rail to rail.
XMIE en rail en_in gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIB bypass rail bypass_in gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKE en_in en_b rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKB bypass_in bypass_b rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNE en_b en_in gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE en_b en_in rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB bypass_b bypass_in gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB bypass_b bypass_in rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT1 through en_b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT2 through bypass_b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT1 through_p en_b rail rail sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT2 through bypass_b through_p rail sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNI1 isolate en_b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2 isolate bypass_in gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI1 isolate_p en_b rail rail sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPI2 isolate bypass_in isolate_p rail sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate feeds
* Each switch's gate is fed from its driver through six units in series, 276 kohm, so
* that it follows the channel's swing at 2.44 GHz. On, it sits at rail, at most 1.75 V
* (ff_cold), and a divider is no longer needed to keep it under 1.98 V; no current flows
* once the gate has charged.
XRG1_0 through gate1_1 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG1_1 gate1_1 gate1_2 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG1_2 gate1_2 gate1_3 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG1_3 gate1_3 gate1_4 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG1_4 gate1_4 gate1_5 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG1_5 gate1_5 gate1 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG2_0 through gate2_1 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG2_1 gate2_1 gate2_2 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG2_2 gate2_2 gate2_3 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG2_3 gate2_3 gate2_4 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG2_4 gate2_4 gate2_5 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG2_5 gate2_5 gate2 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG3_0 isolate gate3_1 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG3_1 gate3_1 gate3_2 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG3_2 gate3_2 gate3_3 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG3_3 gate3_3 gate3_4 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG3_4 gate3_4 gate3_5 gnd sky130_fd_pr__res_high_po w=0.35 l=45
XRG3_5 gate3_5 gate3 gnd sky130_fd_pr__res_high_po w=0.35 l=45

* series switches
* About 8 ohm each at tt and 11 ohm at ss_cold, where the 20 mA peak of +10 dBm drops
* 0.22 V, far inside the 0.7 V of overdrive. The off tap is only 16 to 70 ohm across the
* band and corners, so the width sets where bypass S21 falls in its window: 120 um left
* 0.2 dB under the -3 dB top at ff_cold, 100 um leaves 0.5 dB there and 0.8 dB over
* the -9 dB floor at ff_hot. Each sits in its own isolated p-well over deep n-well,
* with its body behind 22 kohm and its gate behind its feed, so both follow the
* channel's swing at 2.44 GHz. The rf_in and rf_out sides take the fewer diffusion
* columns.
XMS1 rf_in gate1 mid body1 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XMS2 rf_out gate2 mid body2 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XRW1 body1 mid gnd sky130_fd_pr__res_high_po w=0.35 l=21
XRW2 body2 mid gnd sky130_fd_pr__res_high_po w=0.35 l=21

* channel bias, 0 V like the pads, so no DC flows through the path
XRM mid gnd gnd sky130_fd_pr__res_high_po w=0.35 l=21

* isolating shunt, on in high gain only
* About 25 ohm at tt against the series switches' 45 fF off, which isolates the path by
* about 61 dB between 50 ohm ends and leaves the amplifier's S12 at -69 dB. Its gate and
* body sit behind large resistors as well, so that they take half of mid's swing in
* bypass and the shunt stays off at +10 dBm.
XMS3 mid gate3 gnd body3 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRW3 body3 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=21

.ends lna_bypass
