* core, extracted
.subckt core gate so ncg vss
X0 dn gate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=7 w=5 l=1
X1 vss gate dn vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=4 ps=9 w=5 l=1
X2 dn gate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=7 w=5 l=1
X3 dn gate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=7 w=5 l=1
X4 so ncg dn vss sky130_fd_pr__nfet_01v8 ad=0.5k pd=5 as=0.5 ps=5 w=5 l=0.5
X5 dn ncg so vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.5 ps=5 w=5 l=0.5
Cw0 dn gate 6.2e-13
Cw1 gate vss 2.05e-12
.ends core
