* four fingers of one device, two of them written drain for source, one with a scale suffix, and three others
.subckt pair d g s gnd
X0 d g s gnd sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.5 ps=3 w=2 l=0.15
X1 s g d gnd sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.29 ps=2.29 w=2 l=0.15
X2 d g s gnd sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.15
X3 s g d gnd sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=290m ps=2.29 w=2 l=0.15
X4 d g s gnd sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.3
X5 d s s gnd sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X6 d g
+ s gnd sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.15
X7 d s sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 d gnd 1.5e-15
.ends pair
