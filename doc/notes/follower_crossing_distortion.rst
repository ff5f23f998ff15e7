Follower distortion at the low-resistor crossing
================================================

At the crossing ss, -40 C, 1.62 V with res and cap low, the tone bench read -60.6 dBc of HD3 and -52.3 dBc of HD2 at a true 0.3 Vpp output with the follower of 32 units of pfet_01v8_lvt w=500 l=1.5. That misses the -62 dBc that the project row tone_hd3 holds. The follower's source kept 62 mV of vds - vdsat at the positive peak, so the row tone_headroom (at least 0 mV) was met while the source set the distortion. At ss_cold the same follower gave -57.4 dBc of HD2 with 101 mV. You can repeat the crossing run with ``signoff sim crossings/puncap_crossings.toml tone --corner ss_cold_rlow -j 1`` (extracted core, the other blocks on their schematics).

Cause
-----

The output sits at so plus the follower's VSG, and so sits at the input's VGS, so at 1.62 V and -40 C the source gets only what is left of the supply: 292 mV of VSD at the operating point at the crossing and 142 mV at the positive peak. The source's gds and Cgd climb well before the kit's vdsat (note "Follower second harmonic at ss_cold"), and its current then carries a second and third harmonic that the follower's 1/gm turns into output voltage. The constant-gm bias runs 1.36 times its ss_cold current at res low (10.16 against 7.48 uA), which raises both the follower's VSG and the source's vdsat. With a follower of 48 units in 3 um fingers at l=1 and its source replaced by an ideal current of the same value, the tone deck read -77.9 dBc of HD2 and -84.5 dBc of HD3 at the crossing, against -62.3 and -71.0 dBc with the source, so the stage and the follower itself are clean there.

The source's own geometry hardly moves this. With the follower at 40 units in 3 um fingers at l=1.25, sources of 8 x w=600 l=1.5, w=800 l=2 and w=1200 l=3 at the same current read -58.4, -57.5 and -54.8 dBc of HD2 at the crossing against -58.0 dBc for w=400 l=1, because the longer sources put more Cgd on pfol. The room has to come from the follower's VSG.

Fix
---

The follower is now 64 units of pfet_01v8_lvt w=504 l=1.15 in 3 um fingers (nf=168), still in one n-well on out. The source (8 x w=400 l=1), its reference and the pfol line are unchanged. The figures below come from ``signoff sim signoff/puncap.toml BENCH -j 1 --samples 0`` at the five corners and the same command with the crossings configuration, all on the extracted core.

============================  =========  =========  =========  =========  =========  ============  =================
Tone bench                    tt         ss_cold    ss_hot     ff_cold    ff_hot     ss_cold_rlow  ff_hot at 1.62 V
============================  =========  =========  =========  =========  =========  ============  =================
Source room, before (mV)      485        101        379        599        868        62            521
Source room, now (mV)         560        171        451        677        948        132           600
HD2, before (dBc)             -70.9      -57.4      -65.6      -74.6      -53.6      -52.3         -59.5
HD2, now (dBc)                -67.1      -67.8      -62.9      -70.0      -53.0      -62.6         -58.2
HD3, before (dBc)             -78.6      -67.0      -67.6      -85.9      -65.8      -60.6         -62.8
HD3, now (dBc)                -78.6      -75.5      -67.6      -85.8      -65.5      -71.2         -62.6
============================  =========  =========  =========  =========  =========  ============  =================

The ac bench's gain at ss_cold went from 4.664 to 4.666 dB and the tone bench's from 4.651 to 4.659 dB. The output's DC level fell by 70 to 80 mV, to 0.751 V at ff_hot and 1.226 V at ss_cold (dc bench). The lowest phase margin is 63.1 degrees at ff_hot, against 64.4 before. Every row of signoff/puncap.toml was met at the five corners in these runs.

The follower's gate area grew from 24,000 to 37,100 um², and the estimated well from 36,700 to 67,500 um², because rows of 3 um fingers carry more overhead. The source (3,200 um²) and its reference did not change.

Giving the source room also removes the partial cancellation between its second harmonic and the stage's own at tt, ss_hot and ff_cold. HD2 there rose by 2.7 to 4.6 dB and now shows the stage's. The larger well takes about 0.5 dB of that: without the well diode, the tone deck read -67.7 dBc at tt and -63.4 dBc at ss_hot.

Attempts
--------

Screening used copies of a ``signoff sim`` tone run folder with the follower block swapped, and the same deck cut down to ``.op`` and ``.ac`` at 1 MHz, whose gain matches the ac bench's (4.664 dB before, 4.666 dB now). Each lever moves the source's VSD at the crossing and the gain at ss_cold as below, from the follower of 32 units of w=500 l=1.5 in 5 um fingers.

==============================================  =====================  ===================
Change                                          Source VSD at          Gain at ss_cold
                                                ss_cold_rlow (mV)      (dB)
==============================================  =====================  ===================
None                                            292                    4.664
l=1.0                                           331                    4.611
l=0.75                                          361                    4.574
64 units                                        327                    4.673
128 units                                       360                    4.697
Source current 0.75 times (reference 160 um)    310                    4.613
Fingers of 10 um                                285                    4.654
Fingers of 3 um                                 308                    4.683
Fingers of 2 um                                 320                    4.662
Fingers of 1 um                                 355                    4.612
==============================================  =====================  ===================

A shorter follower buys room at about 1.4 mdB of gain per mV, through its gds, and a lower current at about 2.9 mdB per mV, because the 10 kOhm load takes a fixed share of it. A wider follower buys about 33 mV for each doubling and adds a little gain. Fingers of 2 to 3 um lower the lvt pfet's threshold without raising its gds, which is worth about 30 mV at no cost in gain. The kept design uses the fingers and spends their gain on a shorter length.

These followers went through the tone deck. Gate area is the follower's alone.

=================================  ==========  ========  =============  =============  ===============
Follower                           Gate area   Gain at   Source room    HD2 / HD3 at   HD2 / HD3 at
                                   (um²)       ss_cold   ss_cold /      ss_cold        ss_cold_rlow
                                               (dB)      rlow (mV)      (dBc)          (dBc)
=================================  ==========  ========  =============  =============  ===============
32 x 500/1.5, 5 um (before)        24,000      4.664     101 / 62       -57.4 / -67.0  -52.3 / -60.6
48 x 500/1.0, 5 um                 24,000      4.618     not run / 119  not run        -62.1 / -70.0
64 x 500/0.75, 5 um                24,000      4.596     not run / 163  not run        -80.3 / -74.4
64 x 500/1.0, 5 um                 32,000      4.625     not run / 133  not run        -64.8 / -71.5
40 x 501/1.25, 3 um                25,050      4.665     142 / 102      -62.4 / -72.4  -58.0 / -67.4
48 x 501/1.25, 3 um                30,060      4.667     151 / 111      -63.8 / -73.4  -59.3 / -68.7
56 x 501/1.15, 3 um                32,260      4.663     164 / not run  -66.4 / -74.9  not run
64 x 501/1.2, 3 um                 38,480      4.669     167 / not run  -66.9 / -75.1  not run
64 x 504/1.15, 3 um (kept)         37,090      4.666     171 / 132      -67.8 / -75.5  -62.6 / -71.2
80 x 501/1.1, 3 um                 44,090      4.669     184 / 146      -71.0 / -76.7  -65.2 / -72.7
=================================  ==========  ========  =============  =============  ===============

The followers at l=0.75 and l=1.0 in 5 um fingers meet the crossing at no cost in area, but take 0.04 to 0.07 dB from the gain at ss_cold, where the margin to the gain row is smallest, so they were not kept. The follower of 40 units in 3 um fingers keeps today's area and gain and meets tone_hd3 at the crossing by 5 dB, but leaves HD2 at ss_cold at -62.4 dBc. The kept design meets the aim of -66 dBc for HD2 and HD3 at ss_cold and for HD3 at the crossing.

HD2 at the crossing reaches -66 dBc only with about 145 mV of source room. The follower of 80 units with its source at 8 x w=600 l=1.5 (reference 180/1.5 um) read -66.1 dBc of HD2 and -72.7 dBc of HD3 there, for 44,090 um² of follower, 4,000 um² more source and an estimated well of about 80,900 um². It was not kept, because the well then takes about 0.08 mm² of the whole IP's 0.20 mm² aim for 3.5 dB of HD2 at one crossing.

Doubling the pfol filter to 64 gates gained 0.006 dB at ss_cold, but the output was still 0.21 % from its operating point when the tone started, against 0.01 % with 32 gates, so the filter was left as it is.

Row
---

The project row tone_source_room holds the source's vds - vdsat in the tone bench at 100 mV or more at the five corners. The kept design has 171 mV at ss_cold, its lowest corner, and 132 mV at the crossing.
