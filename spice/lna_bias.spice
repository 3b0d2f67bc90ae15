* LNA bias mirror: replicas of M1 and M3 from the 100 uA reference, switched by the mode pins

.subckt lna_bias iref vbias1 vbias2 vcas1 vcas2 vdd gnd en bypass hold rail

* control rail
* The decode and the switch drivers run from rail, which a resistor from vdd feeds and
* three stacked lvt diodes hold between 1.45 V (ff_hot) and 1.75 V (ff_cold), at vdd at
* ss_cold. The bypass leaf's decode and switch drivers run from it too.
* Driven from vdd, every gate that swings rail to rail would carry the full supply, and
* at 1.98 V the core supply's ripple under a 0 dBm tone in high gain put 2.06 V on them.
* The capacitor keeps that ripple off rail. floor, one diode above gnd, is the low level
* for the gates of the pfets whose sources sit at vdd.
XRRAIL vdd rail gnd sky130_fd_pr__res_high_po w=0.35 l=118                                         $ 110 kohm, 2 uA at ff_cold
XMRC1 rail rail clamp1 gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRC2 clamp1 clamp1 floor gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRC3 floor floor gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCRAIL rail gnd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* mode pins
* Each pin reaches the decode through an nfet gated by rail, so no device has the pin
* against gnd. The high level arrives a threshold under rail, and a weak keeper lifts it.
XMIE en rail en_in gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIB bypass rail bypass_in gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN en_b en_in gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEP en_b en_in rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKE en_in en_b rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKB bypass_in bypass_b rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mode decode: the amplifier runs for en high and bypass low, and stop is high otherwise
XMBN bypass_b bypass_in gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP bypass_b bypass_in rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN1 stop en_in stack gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2 stack bypass_b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP1 stop en_in rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2 stop bypass_b rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN run stop gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP run stop rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* active keeps the bias running after run falls until hold is up, so the shunt stops
* stage 1 before the cascode gates and vbias2 move. Stopped with the pins, the bias pulled
* vcas1 down under a running stage 1, and M2 saw 1.92 V from drain to source at ff_cold.
XMAN1 active stop stack_active gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN2 stack_active hold gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP1 active stop rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP2 active hold rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN idle active gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP idle active rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate levels between floor and rail
* drive is high while the bias runs. ready rises only once vbias2 is up, which shows that
* the mirror runs, and falls with active, so that the header opens as vbias2 is pulled
* down. waiting, which starts the release of hold below, follows run itself.
XMWN drive idle floor gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP drive idle rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN1 waiting vbias2 tripped gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ trips near 0.5 V
XMGN2 tripped run gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP1 waiting vbias2 rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP2 waiting run rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN1 starting vbias2 started gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQN2 started active gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP1 starting vbias2 rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQP2 starting active rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYN ready starting floor gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYP ready starting rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* head, the header's gate, swings from floor to vdd
XMDN head ready floor gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP head ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local supply of the mirror and the divider
* While off, the header opens and a follower holds local a threshold under rail, so the
* mirror, the divider and the cascode gates sit under the supply. At vdd the mirror's
* outputs kept the full supply from source to drain, with vbias2 and ref1 at gnd. The
* mirror starts from the follower, and the header closes once vbias2 is up. Closed at once,
* it put vdd on XMP2 and XMP3 while their drains were still at gnd.
XMHEAD local head vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18   $ 28 mV at ss_cold
XMFOLLOW vdd rail local gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* hold, the stage-1 shunt's gate: rail while off, gnd while running
* At vdd the shunt would see vdd plus M1's gate swing from gate to drain, which passes
* 1.98 V at ff_cold, so hold stops at rail. Its pulldown waits for release, which a long
* pfet ramps into a capacitor once vbias2 is up, so the shunt lets M1's gate go about
* 0.25 us after the header (0.4 us at ss_cold), with the cascode gates settled. Released
* with the pins, the 0 dBm tone reached M1's gate while M1 and M3 sat unbiased under
* cascodes at vdd. Released with vbias2, it found vcas1 0.45 V low, and d1 swung 2.09 V
* over M2's source at ff_cold.
XMTN release waiting gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP release waiting rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC6 release gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20    $ 0.8 pF
XMHP hold run rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The pulldown is wide because its channel noise reaches M1's gate through the shunt's
* overlap. At 1 um it took 0.35 % of the output noise, at 20 um under 0.1 %.
XMHD hold release gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* switches that stop every branch while the amplifier is off
* The reference pin is held near gnd, so a reference left on flows here at about 20 mV
* instead of lifting the pin, and XMCP copies nothing.
XMIREF iref idle gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOFF pgate drive local local sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The cascode gates are lifted to a threshold under rail by followers from vdd, so M2
* and M4 keep a small gate to drain voltage and their gate to bulk voltage stays under the
* supply. While running, vcas1 and vcas2 sit above that level and the followers are off.
* Fed from local through pfets, the cascode decaps still drew 8 uA half a microsecond
* after power-up.
XMFC1 vdd rail vcas1 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFC2 vdd rail vcas2 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The divider opens at its foot, since from the top the lifted vcas would feed its diodes.
XMFOOT foot active gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 3 mV at most across it
* M3's gate would otherwise decay slowly through its replica and leak in M3. M1's gate
* is held by the stage-1 shunt, which also drains vbias1 through the gate feed.
XMBIAS2 vbias2 idle gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ about 40 ns to pull vbias2 down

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
* Two stacked diodes fed from local give vcas2, which keeps M4's source near 0.65 V at
* 1.62 V for the stage-2 swing at compression. vcas1 is tapped a quarter of the way up
* the feed resistor, so it rises with the supply (1.42 V at ff_hot, 1.59 V at ff_cold).
* Under a 0 dBm blocker at 1.98 V that lifts M2's source far enough for d1's clamped
* swing. The replicas' cascodes take cas1 ahead of its filter, so they are biased as
* soon as the supply is up, while the stage decap is still charging.
XRV1 local cas1 gnd sky130_fd_pr__res_high_po w=0.69 l=22.5                                              $ 10.6 kohm
XRV2 cas1 cas gnd sky130_fd_pr__res_high_po w=0.69 l=7.5                                               $ 3.5 kohm, so vcas1 = vcas2 + 0.25 (vdd - vcas2)
XMV2 cas cas vmid gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMV1 vmid vmid foot gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRCF1 cas1 vcas1 gnd sky130_fd_pr__res_high_po w=0.35 l=21                                        $ 20 kohm filter
XRCF cas vcas2 gnd sky130_fd_pr__res_high_po w=0.35 l=21                                          $ 20 kohm filter
* The filters are bridged while off and until release rises, so that the cascode gates
* follow the divider within about 0.1 us of the header closing. Each pfet sits in a well
* of its own, tied to the divider side.
XMSW1 vcas1 release cas1 cas1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSW2 vcas2 release cas cas sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference pin and its copy into the pfet mirror
* The reference enters a long diode, so the pin sits one Vgs above gnd and a reference
* source from vdd keeps its headroom at 1.62 V. The pair only carries a current ratio, so
* it can be 4 um long, where its mismatch is small against the short replicas'.
XMREF iref iref gnd gnd sky130_fd_pr__nfet_01v8 w=60 l=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMCP copy iref gnd gnd sky130_fd_pr__nfet_01v8 w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16           $ 50 uA
XMCB pgate cas1 copy gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ holds the copy's drain off pgate
* When the reference returns, the channel forming under XMCP's long gate draws its charge
* from copy, which XMCB leaves floating while off. Without the capacitor copy rose past 4 V.
XC5 copy gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20    $ 0.8 pF

* pfet mirror, lvt for headroom at 1.62 V
* At 4 um the outputs move about 1 % while vdd swings their drains. XMP2 is one finger
* short of 2:1, which holds M3 at 2.33 mA as in the first cut.
XMP1 pgate pgate local local sky130_fd_pr__pfet_01v8_lvt w=120 l=4 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XMP2 vbias2 pgate local local sky130_fd_pr__pfet_01v8_lvt w=235 l=4 nf=47 ad=34.8 as=34.8 pd=253.92 ps=253.92
XMP3 ref1 pgate local local sky130_fd_pr__pfet_01v8_lvt w=480 l=4 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42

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
