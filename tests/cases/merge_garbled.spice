* a device line with its width missing
.subckt pair d g s gnd
X0 d g s gnd sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.5 ps=3 l=0.15
.ends pair
