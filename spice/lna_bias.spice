* LNA bias mirror: replicas of M1 and M3 from the 100 uA reference, switched by the mode pins

.subckt lna_bias iref vbias1 vbias2 vcas1 vcas2 vdd gnd en bypass hold

* mode decode: the amplifier runs for en high and bypass low, and stop is high otherwise
XMBN bypass_b bypass gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP bypass_b bypass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN1 stop en stack gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2 stack bypass_b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP1 stop en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2 stop bypass_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN run stop gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP run stop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold, the stage-1 shunt's gate, clamped under 1.98 V
* At vdd the shunt would see vdd plus M1's gate swing from gate to drain, which passes
* 1.98 V at ff_cold. So a weak pull-up feeds hold and three stacked lvt diodes take it
* over: 1.70 V at tt, 1.76 V at ff_cold, and vdd at ss_cold, where the shunt is weakest.
* The stack draws 2 uA at ff_cold while the amplifier is off.
XMHP hold run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The pulldown is wide because its channel noise reaches M1's gate through the shunt's
* overlap. At 1 um it took 0.35 % of the output noise, at 20 um under 0.1 %.
XMHD hold run gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMHC1 hold hold clamp1 gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHC2 clamp1 clamp1 clamp2 gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHC3 clamp2 clamp2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switches that stop every branch while the amplifier is off
* The reference pin is held near gnd, so a reference left on flows here at about 20 mV
* instead of lifting the pin, and XMCP copies nothing.
XMIREF iref stop gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOFF pgate run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The cascode gates go to vdd, so M2 and M4 keep no voltage from gate to drain. The
* divider opens at its foot, since from the top the pulled-up vcas would feed its diodes.
XMCAS1 vcas1 run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCAS2 vcas2 run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFOOT foot run gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 3 mV at most across it
* M3's gate would otherwise decay slowly through its replica and leak in M3. M1's gate
* is held by the stage-1 shunt, which also drains vbias1 through the gate feed.
XMBIAS2 vbias2 stop gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M1 replica, cascoded, at 200 uA from XMP3
* Each device is two units of the first cut's 2-finger replica. Doubling the area halves
* the mismatch variance against M1, and the kit scales a device's corner shift with its
* total width, so repeating the unit keeps the corner tracking of the first cut. The
* cascode puts the replica's drain where M2 puts M1's, because DIBL moves the current
* about 10 % per 100 mV.
XMC0_0 ref1 cas1 mid1 gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16    $ M2 replica 16:1
XMC0_1 ref1 cas1 mid1 gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMR1_0 mid1 ref1 gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16    $ M1 replica 16:1
XMR1_1 mid1 ref1 gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRB1 ref1 vbias1 gnd sky130_fd_pr__res_high_po w=0.69 l=9.49                                           $ 5 kohm filter

* cascode gate bias
* Two stacked diodes fed from vdd give vcas2, which keeps M4's source near 0.65 V at
* 1.62 V for the stage-2 swing at compression. vcas1 is tapped a quarter of the way up
* the feed resistor, so it rises with the supply (1.42 V at ff_hot, 1.59 V at ff_cold).
* Under a 0 dBm blocker at 1.98 V that lifts M2's source far enough for d1's clamped
* swing. The replicas' cascodes take cas1 ahead of its filter, so they are biased as
* soon as the supply is up, while the stage decap is still charging.
XRV1 vdd cas1 gnd sky130_fd_pr__res_high_po w=0.69 l=22.5                                              $ 10.6 kohm
XRV2 cas1 cas gnd sky130_fd_pr__res_high_po w=0.69 l=7.5                                               $ 3.5 kohm, so vcas1 = vcas2 + 0.25 (vdd - vcas2)
XMV2 cas cas vmid gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMV1 vmid vmid foot gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRCF1 cas1 vcas1 gnd sky130_fd_pr__res_high_po w=0.35 l=21                                        $ 20 kohm filter
XRCF cas vcas2 gnd sky130_fd_pr__res_high_po w=0.35 l=21                                          $ 20 kohm filter

* reference pin and its copy into the pfet mirror
* The reference enters a long diode, so the pin sits one Vgs above gnd and a reference
* source from vdd keeps its headroom at 1.62 V. The pair only carries a current ratio, so
* it can be 4 um long, where its mismatch is small against the short replicas'.
XMREF iref iref gnd gnd sky130_fd_pr__nfet_01v8 w=60 l=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMCP copy iref gnd gnd sky130_fd_pr__nfet_01v8 w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16           $ 50 uA
XMCB pgate cas1 copy gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ holds the copy's drain off pgate

* pfet mirror, lvt for headroom at 1.62 V
* At 4 um the outputs move about 1 % while vdd swings their drains. XMP2 is one finger
* short of 2:1, which holds M3 at 2.33 mA as in the first cut.
XMP1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=4 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XMP2 vbias2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=235 l=4 nf=47 ad=34.8 as=34.8 pd=253.92 ps=253.92
XMP3 ref1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=4 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42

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

.ends lna_bias
