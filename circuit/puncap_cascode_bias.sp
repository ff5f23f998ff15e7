* puncap_cascode_bias

.subckt puncap_cascode_bias iref settle_n ncg vss

* cascode gate replica, 4 input units at 80 uA
* Each unit runs at 20 uA (a quarter of the unit current), which sets VGS_in less about 40 mV.
* The res_high_po shift (6 and 4 squares, 4.0 kOhm at tt with their contacts) adds 0.33 V, which holds the input VDS
* near 0.18 V at tt (VDsat 0.08 V).
* Four units rather than one bring the replica node to 4.8 kOhm, so the 360 pF below charges within the power-on pulse.
xrin1 rn rn vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=28 ad=40.6 as=40.6 pd=337.6 ps=337.6
xrin2 rn rn vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=28 ad=40.6 as=40.6 pd=337.6 ps=337.6
xrin3 rn rn vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=28 ad=40.6 as=40.6 pd=337.6 ps=337.6
xrin4 rn rn vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=28 ad=40.6 as=40.6 pd=337.6 ps=337.6
xrsh1 iref rshift vss sky130_fd_pr__res_high_po w=1 l=6
xrsh2 rshift rn vss sky130_fd_pr__res_high_po w=1 l=4

* shift limiter, lvt pfet across the upper section with its own n-well on iref
* iref rises with temperature (constant gm), so the shift alone grows just where the room under so shrinks at 105 C,
* and left the input cascode 63 mV at the trough at ff and 105 C against the input's 124 mV (HD2 -52 dBc).
* The pfet carries under 0.02 uA at -40 C and 0.38 uA at tt, but 3.8 uA at ss and 33 of 119 uA at ff at 105 C, so the
* input and its cascode keep 116 and 123 mV at ss, 66 and 213 mV at ff there (tone bench of the sign-off run at
* 7831c61, extracted core). w=2000 left the
* input 48 mV at ff and 105 C once the level shift in puncap_feedback raised so, and w=600 gave it 78 mV but cost
* the load cascode 11 mV at 1.62 V there.
xshl rshift rshift iref iref sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=50 ad=290 as=290 pd=2029 ps=2029

* cascode gate filter, 2 x res_high_po w=0.35 l=537 (1 MOhm)
* iref carries the beta multiplier's noise. On the replica node alone it reached the input through its gds
* as 20 nV/rtHz at the EMF at 150 kHz. With the 360 pF below, the pole at 440 Hz takes it under 1 nV/rtHz.
xrcg1 iref rcg vss sky130_fd_pr__res_high_po w=0.35 l=537
xrcg2 rcg ncg vss sky130_fd_pr__res_high_po w=0.35 l=537

* filter bypass while settle_n is low
* An lvt pfet with its own n-well on iref conducts at 0.75 to 0.95 V of VSG, where an nfet switch driven from
* 1.62 V would be off at ss and -40 C. At w=16 the switch is small against the replica's 4.8 kOhm.
xbcg iref settle_n ncg iref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* decoupling, 48 x nfet gate of 900 um^2
* About 360 pF holds the cascode gate against the 1.2 pF of cascode Cgd from so. The gate's motion reaches the input's
* drain and, through the input's gds, the stage current, which halved the stage's output resistance with 120 pF.
* Going from 120 to 360 pF raised the gain at ss and -40 C by about 0.03 dB.
xcg1 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg2 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg3 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg4 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg5 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg6 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg7 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg8 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg9 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg10 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg11 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg12 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg13 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg14 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg15 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg16 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg17 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg18 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg19 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg20 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg21 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg22 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg23 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg24 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg25 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg26 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg27 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg28 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg29 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg30 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg31 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg32 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg33 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg34 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg35 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg36 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg37 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg38 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg39 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg40 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg41 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg42 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg43 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg44 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg45 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg46 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg47 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xcg48 vss ncg vss vss sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58

.ends puncap_cascode_bias
