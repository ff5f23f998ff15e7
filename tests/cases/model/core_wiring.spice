* puncap_input with the capacitors of a drawn core, typed in by hand for the model tests
.subckt puncap_input gate so fb ncg vss
X1 gate fb sky130_fd_pr__cap_mim_m3_1 l=30.47 w=30.47
X2 gate fb sky130_fd_pr__cap_mim_m3_1 l=30.47 w=30.47
Cw0 dn gate 0.62p
Cw1 dn ncg 0.45p
Cw2 dn so 0.24p
Cw3 dn vss 1.17p
Cw4 fb gate 1.7f
Cw5 fb vss 0.063p
Cw6 gate ncg 0.5f
Cw7 gate vss 2.054p
Cw8 ncg so 0.26p
Cw9 ncg vss 0.32p
Cw10 so vss 0.19p
xmin1 dn gate vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=28 ad=26.6 as=26.6 pd=150.64 ps=150.64
xmcas1 so ncg dn vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=100 ad=95 as=95 pd=538 ps=538
.ends puncap_input
