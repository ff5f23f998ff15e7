Cascode gate at the hot corners
===============================

At a true 0.3 Vpp output, HD2 and HD3 at ff_hot were -52.0 and -61.0 dBc, and at ss_hot -64.6 and -66.6 dBc (tone bench, extracted core). At ff_hot the stage output so carries the same levels as the output, and the input's drain node dn carries a second harmonic as large in volts as the one on so, so the distortion comes from the bottom of the stage. The input unit kept 124 mV of vds - vdsat at the trough and its cascode 63 mV. The cascode gate is the replica's VGS plus iref through a res_high_po shift, and iref rises with temperature under the constant-gm bias, so the shift grows at 105 C just where the room under so shrinks. The aim was -66 dBc or lower for HD2 and HD3 at every corner, with every headroom margin at 0 mV or more and the ss_cold gain at 4.65 dB or more.

The room under so at ff_hot comes to about 186 mV, and moving the cascode gate only shares it. A scan of the shift length at ff_hot shows how far that goes. Each line is a scratch copy of the tone deck with the one shift of 11 squares changed (extracted core). The gain is that deck's one-point ``.ac`` at 1 MHz.

=======  ========  ===========  =============  =========  =========  ==========
Squares  ncg (V)   Input (mV)   Cascode (mV)   HD2 (dBc)  HD3 (dBc)  Gain (dB)
=======  ========  ===========  =============  =========  =========  ==========
12       0.966     151          34             -49.0      -57.0      6.803
11       0.931     124          63             -52.0      -61.0      6.797
10       0.897     96           92             -53.8      -63.9      6.779
9        0.862     67           121            -54.1      -65.6      6.739
8        0.827     38           152            -52.8      -65.7      6.656
7        0.793     9            183            -49.8      -64.2      6.470
=======  ========  ===========  =============  =========  =========  ==========

No share of the room reaches -66 dBc at ff_hot: HD2 stops near -54 dBc and HD3 near -65.7 dBc. At half the swing (0.15 Vpp, 11 squares) HD2 and HD3 read -61.0 and -76.8 dBc, so both fall faster than a weak nonlinearity would, which points to the room itself.

Attempt 1: a shorter shift
--------------------------

With 10 and 9 squares, HD2 and HD3 at ss_hot improved to -67.0 and -68.4 dBc, and to -66.6 and -69.2 dBc (scratch tone decks, extracted core), with ff_hot as in the table. The shift falls at every corner, though, and the input's drain at ss_cold went from 138 to 121 and 104 mV. The small-signal gain at ss_cold (the scratch deck's ``.op`` and ``.ac`` at 1 MHz) fell from 4.660 to 4.637 and 4.599 dB, below the 4.65 dB aim, so the change was not kept.

Attempt 2: a replica at lower current density
---------------------------------------------

With 8, 16 and 32 replica units at the same iref, and the shift lengthened so that dn at ss_cold stays at 138 mV, dn at ff_hot came to 236, 239 and 240 mV against 233 mV (``.op`` of the scratch deck at ss_cold and ff_hot). The lower density takes n UT ln(N/4) off the gate, which grows 1.5 times from ss_cold to ff_hot, but the longer shift that makes up for it grows 1.66 times with iref, so the split at ff_hot got worse. No tone run was made, and the change was not kept.

Attempt 3: a shift limiter (kept)
---------------------------------

The shift is now two res_high_po sections of 6 and 4 squares, with an lvt pfet (w=2000, l=1, n-well on iref) diode-connected across the upper section. It carries under 0.04 uA at -40 C and 0.75 uA at tt, so the cold corners keep their cascode gate, but 6.8 uA at ss_hot and 45 of 119 uA at ff_hot. The ff process has the lower threshold, so the limiter acts most at ff_hot, which needs the largest move. dn at the operating point went from 138, 181, 220, 150 and 233 mV to 141, 183, 208, 154 and 160 mV (ss_cold, tt, ss_hot, ff_cold, ff_hot). Three sizes were tried at the hot corners in scratch tone decks (extracted core).

===================================  ==============  ==============  ===================
Limiter                              ss_hot HD2/HD3  ff_hot HD2/HD3  ff_hot input (mV)
===================================  ==============  ==============  ===================
w=600 across 7 of 10 squares         -65.5 / -67.2   -54.1 / -65.6   66
w=2000 across 6 of 10 squares        -65.9 / -67.5   -53.6 / -65.8   51
w=3000 across 6 of 10 squares        -66.4 / -67.9   -52.8 / -65.7   39
===================================  ==============  ==============  ===================

The second size was kept. The third meets the aim at ss_hot, but it leaves the input 39 mV at ff_hot and costs 0.8 dB of HD2 there. The tone bench then read the following (``signoff sim``, extracted core).

=================  ===========  ===========  ===========  =============  ==========
Corner             HD2 (dBc)    HD3 (dBc)    Input (mV)   Cascode (mV)   Gain (dB)
=================  ===========  ===========  ===========  =============  ==========
tt                 -71.3        -78.6        104          190            5.732
ss_cold            -57.3        -67.0        85           305            4.651
ss_hot             -65.9        -67.5        112          113            4.715
ff_cold            -75.0        -85.9        90           268            6.790
ff_hot             -53.6        -65.8        51           138            6.688
tt at 1.62 V       -97.5        -75.8        102          193            5.710
ff_cold at 1.62 V  -71.3        -78.8        86           273            6.738
ff_hot at 1.62 V   -59.4        -62.8        51           141            6.646
=================  ===========  ===========  ===========  =============  ==========

The ac bench's gain at 1 MHz went from 4.660 to 4.663 dB at ss_cold and from 6.797 to 6.701 dB at ff_hot. The input array's gate capacitance rose at ff_hot, because the input sits nearer its VDsat there: the model bench reads 51.6 pF for the units alone against 49.5 pF, the incap bench 70.9 pF against 65.2 pF, and the band noise is 10.34 uVrms against 10.24 uVrms.

The aim is not reached. The best figures are HD2 -53.6 dBc and HD3 -65.8 dBc at ff_hot, HD2 -65.9 dBc at ss_hot, and HD2 -57.3 dBc at ss_cold, which comes from the follower ("Follower second harmonic at ss_cold"). More room under so at the hot corners needs a higher VGS of the input, which moves the noise and the gain, and was not tried. The project rows tone_hd2 (-50 dBc) and tone_hd3 (-62 dBc) guard what the design reaches at every corner.
