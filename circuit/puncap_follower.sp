* puncap_follower

.subckt puncap_follower vdd vss so out pfol

* follower, 8 x pfet_01v8_lvt w=500 l=1 in their own n-well
* Bulk on out removes the body effect. At l=0.35 the follower's own gds cost 0.7 dB into 10 kOhm, at l=1 it is a few tenths.
* 4000 um holds the device in weak inversion, VSG 0.69 V at ss and -40 C.
xfol1 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol2 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol3 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol4 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol5 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol6 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol7 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol8 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058

* current source, 2 x w=400 l=0.5 from the filtered pfol line
* 0.8 mA doubles the follower's gm over 0.4 mA, so its loss into 10 kOhm stays near 0.3 dB.
* VDsat near 0.12 V lets out rise to vdd - 0.2 V at the positive peak.
xsrc1 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc2 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=80 ad=116 as=116 pd=846.4 ps=846.4

.ends puncap_follower
