* puncap_settle

.subckt puncap_settle vdd vss ichg settle settle_n

* timing capacitor, 9 nfet gates of 900 um^2 on ichg
* The gates hold about 68 pF in inversion, but ichg only takes them from vss to the first inverter's switching
* point (0.59 to 0.81 V), mostly below threshold, so the pulse sees 26 (ss_cold) to 42 pF (ff_hot) on average:
* the charge that ichg delivers from its release to that point, over the swing (10 us ramp, five corners).
* The bias holds ichg at vss until its reference sinks are saturated, so the pulse runs from that moment. With
* 0.8 to 1.6 uA of ichg, settle falls 19 to 21 us later, 28.4 to 29.5 us after the start of a 10 us ramp (startup
* bench, every corner). The lines and the cascode gates settle through their bypasses meanwhile. The slowest was
* pfol at ss and 105 C while it had only its minimum nfet bypass: 50 us after the start of the ramp the output was
* 0.32 % low with 9 gates and 0.74 % with 8 (scratch 10 us ramp deck, extracted core). With its pfet bypass beside
* the nfet it is 0.0045 % (startup bench). With 10 gates settle fell at up to 31.4 us.
xct1 vss ichg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xct2 vss ichg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xct3 vss ichg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xct4 vss ichg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xct5 vss ichg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xct6 vss ichg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xct7 vss ichg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xct8 vss ichg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xct9 vss ichg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58

* At a DC operating point ichg stands at vdd, so .op, .ac and .noise see settle low and every bypass off.

* first inverter, l=4 so that its crossing current while ichg rises slowly stays near 10 uA
* The pfet is four times wider than the nfet to lift the threshold towards vdd/2 against its 1 V of |Vth|.
xn1 s1 ichg vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 s1 ichg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* two minimum inverters square the edge; settle drives four minimum bypass gates and settle_n one
xn2 settle_n s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 settle_n s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 settle settle_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 settle settle_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends puncap_settle
