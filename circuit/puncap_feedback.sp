* puncap_feedback

.subckt puncap_feedback gate fb settle vss

* feedback resistor, 10 x 501 kOhm of res_high_po
* 5.0 MOhm puts the high-pass corner near 4 kHz with 7.5 pF, and keeps its noise current under 1 nV/rtHz at the EMF from 600 kHz up.
xr1 fb r1 vss sky130_fd_pr__res_high_po w=0.35 l=538
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=538
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=538
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=538
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=538
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=538
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=538
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=538
xr9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=538
xr10 r9 gate vss sky130_fd_pr__res_high_po w=0.35 l=538

* settle bypass
* While settle is high the input stage becomes a diode, so the gate node reaches VGS within a microsecond.
* A minimum switch keeps the off-state junction and overlap capacitance on the gate node under 5 fF.
xbypass fb settle gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends puncap_feedback
