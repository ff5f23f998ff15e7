* puncap_load

.subckt puncap_load vdd so pload pcasc

* current source, 4 x w=500 l=2
* 5 mA over 2000 um (2.5 uA/um, past gm/ID 10 at 0.56 uA/um in the L=2 table) gives VSG 1.41 V and VDsat 0.34 V at tt,
* so the load's gm (26 mS) stays near a quarter of the input's. l=2 keeps its flicker under a quarter of the input's at 150 kHz.
xld1 ld pload vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=2 nf=100 ad=145 as=145 pd=1058 ps=1058
xld2 ld pload vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=2 nf=100 ad=145 as=145 pd=1058 ps=1058
xld3 ld pload vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=2 nf=100 ad=145 as=145 pd=1058 ps=1058
xld4 ld pload vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=2 nf=100 ad=145 as=145 pd=1058 ps=1058

* cascode, 16 x w=500 l=0.5
* The lvt cascode needs about 0.5 V less VSG than a pfet_01v8, which is what leaves pcasc above vss at ss and 1.62 V.
* At 4 units its VDsat reached 0.29 V at ff, 105 C, 1.62 V (6.9 mA), which left it 3 mV at the top of the rated
* swing, and 8 units brought it to 0.21 V. The level shift on so takes 82 mV of its room there, so 16 units bring
* VDsat to 0.16 V and the cascode keeps 62 mV (tone bench at ff_hot and 1.62 V, sign-off run at 7831c61). The larger drain junction on so
* costs 0.5 dB of supply rejection at ss_cold and 1.3 dB at ff_hot (psrr bench). 12 units kept 42 mV there, with
* HD3 at -64.4 against -65.6 dBc, for 0.2 and 0.7 dB.
xlc1 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc2 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc3 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc4 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc5 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc6 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc7 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc8 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc9 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc10 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc11 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc12 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc13 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc14 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc15 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
xlc16 so pcasc ld vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058

.ends puncap_load
