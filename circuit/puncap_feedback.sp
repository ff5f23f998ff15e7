* puncap_feedback

.subckt puncap_feedback gate so settle iref vss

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

* level shift, res_high_po w=1 l=140 (about 45 kOhm at tt)
* The sink below draws its current from so through this resistor, so so sits that drop above the gate and the input
* and its cascode share more room at the trough. The drop is 90 mV at ff and 105 C, 15 mV at ss and 105 C, 2 mV at
* tt and none at -40 C (.op of the tone bench). The resistor carries no signal current, and the sink's own noise
* lands mostly on so, where the closed loop holds the impedance low.
xshift so fb vss sky130_fd_pr__res_high_po w=1 l=140

* shift current, zero at the cold corners
* The sense pfet sees VSG = iref - m, the replica's drop less a small VGS, which rises with temperature while the
* lvt threshold falls, as at the replica's limiter. It carries 3 pA at ss and -40 C, 0.04 uA at tt, 0.27 uA at ss
* and 105 C and 2.2 uA at ff and 105 C. At w=5 so sat 77 mV above the gate at ff and 105 C.
* The branch that sets m takes 0.15 to 0.26 uA from iref through 1.5 MOhm, which lowers the cascode gate by 0.7 mV
* at ss and -40 C. Fed from so, it loaded so with about 1 uS below the filter's corner and spoiled the model's fit
* of the resistor as a uniform line (1.05 dB at ff and 105 C).
xrb1 iref rb1 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrb4 rb3 m vss sky130_fd_pr__res_high_po w=0.35 l=400
xnd m m vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense mirror m iref iref sky130_fd_pr__pfet_01v8_lvt w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sink with its gate filtered
* The diode at m and the mirror are small and noisy. With no filter and a mirror of four, they reached the EMF
* as 1.6 nV/rtHz at 150 kHz at ff and 105 C, so 740 kOhm and 6.8 pF put a pole near 30 kHz ahead of the sink.
xrf1 mirror rf vss sky130_fd_pr__res_high_po w=0.35 l=400
xrf2 rf sg vss sky130_fd_pr__res_high_po w=0.35 l=400
xcf vss sg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xsink fb sg vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* filter bypass while settle is high
* The filter's 5 us would still be settling when the pulse ends, and a shift that moves after that reaches so only
* through the loop's high-pass corner: so sat 2.4 mV low at 50 us at ff and 105 C (tone bench).
xbs mirror settle sg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends puncap_feedback
