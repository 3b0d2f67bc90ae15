* One of each device primitive of the layout script
.subckt primitives s d g1 g2 s2 d2 g4 g5 g3 o vdd o2 c r1a r1b r2a r2b r3a r3b t b gnd
XM1 m g1 s gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XM2 d g2 m gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XM3 m2 g4 s2 gnd sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
XM4 d2 g5 m2 gnd sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
XMP o g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2
XMC o2 o2 c c sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2
XR1 r1a r1b gnd sky130_fd_pr__res_high_po w=0.35 l=5
XR2 r2a r2b gnd sky130_fd_pr__res_high_po w=5.73 l=3.95
XR3 r3a r3b gnd sky130_fd_pr__res_high_po w=0.35 l=4
XC t b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
