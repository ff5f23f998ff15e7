* puncap_follower

.subckt puncap_follower vdd vss so out pfol

* follower, 32 x pfet_01v8_lvt w=500 l=1.5 in their own n-well
* Bulk on out removes the body effect. The loss into 10 kOhm (0.28 dB at ss and -40 C in a scratch ac run) comes from gds/gm of
* the follower and its source and from the load, and hardly moves with current, so l=1.5 trims the follower's gds.
* The width sets VSG, and with it the source's room at the positive peak at 1.62 V. At ss, -40 C with res and
* cap low the source kept 15 mV with 8000 um and keeps 49 mV with 16000 um (HD3 there -49 and -58 dBc), at a cost
* of 6 MHz of loop unity-gain frequency at ss_hot. At l=3 the source fell into triode there.
xfol1 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol2 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol3 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol4 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol5 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol6 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol7 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol8 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol9 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol10 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol11 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol12 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol13 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol14 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol15 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol16 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol17 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol18 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol19 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol20 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol21 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol22 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol23 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol24 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol25 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol26 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol27 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol28 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol29 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol30 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol31 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol32 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1.5 nf=100 ad=145 as=145 pd=1058 ps=1058

* estimated n-well of the follower, on out
* 32 rows of 100 fingers at a 1.79 um pitch and 6.3 um high in one well, about 181 x 203 um. The well's junction
* to the substrate loads out and adds to its second harmonic. Remove it once the block is drawn, because the
* extraction then carries the well.
xwell vss out sky130_fd_pr__model__parasitic__diode_pd2nw area=36700 perim=768

* current source, 8 x w=400 l=1 from the filtered pfol line, 0.8 mA at tt
* The gain into 10 kOhm hardly depends on this current (4.61 dB at 1.2 mA, 4.59 at 0.8 mA at ss and -40 C),
* while the source's room at the positive peak does: at the crossing ss, -40 C, 1.62 V with res and cap low
* 1.2 mA left it 18 mV into triode and 0.8 mA keeps 16 mV.
* 3200 um at l=1 (0.25 uA/um) keeps VDsat near 0.09 V.
xsrc1 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc2 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc3 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc4 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc5 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc6 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc7 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc8 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4

.ends puncap_follower
