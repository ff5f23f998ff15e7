* puncap_follower

.subckt puncap_follower vdd vss so out pfol

* follower, 16 x pfet_01v8_lvt w=500 l=1 in their own n-well
* Bulk on out removes the body effect. At l=0.35 the follower's own gds cost 0.7 dB into 10 kOhm, at l=1 it is a few tenths.
* 8000 um holds the device in weak inversion (gm/ID near 20 at 0.13 uA/um), so VSG stays near 0.68 V at ss and -40 C,
* which is what leaves the source in saturation at the positive peak with 1.62 V.
xfol1 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol2 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol3 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol4 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol5 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol6 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol7 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol8 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol9 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol10 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol11 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol12 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol13 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol14 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol15 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
xfol16 vss so out out sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058

* current source, 8 x w=400 l=1 from the filtered pfol line, 1.2 mA at tt
* 1.2 mA leaves about 1.07 mA in the follower after the 10 kOhm takes its DC share, for gm near 20 mS at tt
* and 12 mS at ss and -40 C. l=1 halves the source's gds against l=0.5: at ss and -40 C, gm/(gm + 1/10 kOhm
* + gds) had cost 0.40 dB with 0.52 mA from two l=0.5 units.
* 3200 um at l=1 (0.37 uA/um) keeps VDsat near 0.1 V, so out can rise to vdd - 0.15 V at the positive peak.
xsrc1 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc2 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc3 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc4 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc5 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc6 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc7 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc8 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4

.ends puncap_follower
