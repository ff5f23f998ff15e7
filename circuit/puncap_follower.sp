* puncap_follower

.subckt puncap_follower vdd vss so out pfol

* follower, 64 x pfet_01v8_lvt w=504 l=1.15 in 3 um fingers, in their own n-well
* out sits at so plus this VSG, and at 1.62 V and -40 C the source below gets only what is left of the supply,
* so the follower is sized for a low VSG at the gain it had. Fingers of 3 um have a lower threshold than fingers
* of 5 um and no more gds, and l=1.15 with 64 units takes the rest. Against 32 x w=500 l=1.5 in 5 um fingers,
* VSG at ss_cold fell from 627 to 557 mV (scratch .op in the tone deck) and the ac bench's ss_cold gain went
* from 4.664 to 4.666 dB. Length is not free: 32 units at l=1 in 5 um fingers gave 4.611 dB, through their gds.
xfol1 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol2 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol3 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol4 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol5 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol6 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol7 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol8 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol9 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol10 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol11 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol12 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol13 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol14 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol15 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol16 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol17 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol18 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol19 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol20 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol21 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol22 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol23 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol24 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol25 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol26 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol27 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol28 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol29 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol30 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol31 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol32 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol33 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol34 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol35 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol36 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol37 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol38 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol39 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol40 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol41 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol42 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol43 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol44 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol45 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol46 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol47 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol48 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol49 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol50 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol51 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol52 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol53 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol54 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol55 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol56 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol57 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol58 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol59 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol60 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol61 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol62 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol63 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44
xfol64 vss so out out sky130_fd_pr__pfet_01v8_lvt w=504 l=1.15 nf=168 ad=146.16 as=146.16 pd=1105.44 ps=1105.44

* estimated n-well of the follower, on out
* 64 rows of 168 fingers at a 1.44 um pitch and 4.3 um high in one well, about 244 x 277 um. The well's junction
* to the substrate loads out and adds to its second harmonic. Remove it once the block is drawn, because the
* extraction then carries the well.
xwell vss out sky130_fd_pr__model__parasitic__diode_pd2nw area=67500 perim=1041

* current source, 8 x w=400 l=1 from the filtered pfol line, 0.85 mA at tt
* The 10 kOhm load takes 0.1 to 0.13 mA of this current, so the follower's gain falls with it: 0.75 times the
* current took the ss_cold gain from 4.666 to 4.624 dB (scratch .op and .ac in the tone deck). The source's room
* is won in the follower's VSG instead. It keeps 171 mV of vds - vdsat at the positive peak at ss_cold and 132 mV
* at ss, -40 C, 1.62 V with res and cap low (tone bench), where 62 mV had given -60.6 dBc of HD3.
xsrc1 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc2 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc3 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc4 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc5 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc6 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc7 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4
xsrc8 out pfol vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=846.4 ps=846.4

.ends puncap_follower
