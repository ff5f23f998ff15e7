Ready detector trip and hysteresis
==================================

The bias block holds the power-on pulse's timing capacitor (ichg) at vss while a replica of the pload reference reads out of saturation. The replica is an l=2 nfet sink at the reference sinks' current per square (10 uA) under a diode-connected w=28 l=12 pfet, with 62 squares of res_high_po (20 kOhm) between them. The detector compares the replica's current with 14 of 20 parts of its own sink, so ichg is released with the replica at 70 % of that current. Until the release, 2 more squares under the replica take a little more of its headroom, and once released has risen an nfet shorts them and four w=0.42 l=20 pfet fingers, switched by hold, add a few percent of the replica's current onto ready. The trip bench sweeps the supply from 1.3 V to the corner's supply and back over 4 ms each way and prints the supply at which released crosses half the supply in each direction (the bench holds only the bias block, the cascode gate replica, the pulse and the feedback block as the load on settle, so no extracted netlist takes part).

The 20 kOhm drop carries the core current, so it equals 2.9 x n UT ln(8) at every resistor corner and grows with temperature. The comparator trips deep in the sink's triode, where the trip falls faster cold than hot. Together they hold the release at a nearly constant distance above the supply at which the pload sinks leave saturation. That supply comes from a DC sweep of the same blocks (vds - vdsat of xsink_load1 crossing zero).

==============  ===========  =========  ===============  ===================  =====================
Corner          Release (V)  Clamp (V)  Hysteresis (mV)  Sinks saturate (V)  Clamp above them (mV)
==============  ===========  =========  ===============  ===================  =====================
tt              1.499        1.474      25.0             1.439                35
ss_cold         1.496        1.472      23.2             1.438                34
ss_hot          1.473        1.449      24.0             1.408                41
ff_cold         1.520        1.495      24.9             1.463                32
ff_hot          1.521        1.492      28.5             1.459                33
ss_cold_rlow    1.537        1.515      22.0             1.490                25
ff_hot_low      1.521        1.492      28.4             1.459                33
ff_cold_rhigh   1.479        1.453      25.9             1.413                40
ss_hot_rlow     1.538        1.515      23.4             1.492                23
ss_cold_high    1.496        1.472      23.5             1.438                34
==============  ===========  =========  ===============  ===================  =====================

The last five lines are the crossings (trip bench with ``crossings/puncap_crossings.toml``). Over 20 mismatch seeds (``--samples 20``) the figures are:

==============  ===============  ===================  ===============
Corner          Release (V)      Sigma of release     Hysteresis (mV)
==============  ===============  ===================  ===============
ss_cold         1.482 to 1.512   8.1 mV               22.0 to 24.3
ff_cold         1.507 to 1.535   7.6 mV               23.6 to 25.8
ff_hot          1.507 to 1.535   7.7 mV               27.3 to 29.4
ss_cold_rlow    1.524 to 1.553   8.1 mV               20.8 to 23.0
==============  ===============  ===================  ===============

The rows ready_release and ready_release_mismatch hold the release at 1.59 V or less, 30 mV under the lowest rated supply. The mismatch row runs at ff_cold and ff_hot, where the release is highest among the sign-off corners. The rows ready_hysteresis and ready_hysteresis_mismatch hold the hysteresis within 20 to 30 mV, and the mismatch row runs at ss_cold and ff_hot, where it is lowest and highest. Both halves of the hysteresis grow with temperature, so its spread is wider than the release's. The seeds come within 0.6 mV of the upper bound at ff_hot and within 0.8 mV of the lower bound at the crossing ss, -40 C, 1.62 V with res and cap low.

The lower release costs the ramp bench's stage current, because settle now falls at a lower supply on a 1 ms ramp. With the pload line as it was (3.7 MOhm and 61 pF), stage_error_pct at ss_cold rose from 1.22 to 2.31 %, over the 2 % of the row ramp_stage_current. With 68 squares in the fixed drop ss_cold came back to 1.99 %, but the hysteresis at ff_hot rose to 29.8 mV, which mismatch would carry over 30 mV, so 62 squares were kept. With the faster pload line (0.93 MOhm and 122 pF, note "Stage current after a slow supply ramp") the detector above gives 1.25, 1.04, 0.89, 1.29 and 1.00 % at tt, ss_cold, ss_hot, ff_cold and ff_hot, with the stage current 3.7 to 13.8 % low when settle falls and the output within 0.62 % 50 us after the ramp (ramp bench, extracted core).

At the operating point the replica sink keeps 24 mV of vds - vdsat at ss_hot and 54 mV at ss_cold, from the same DC runs. At ss, 105 C, 1.62 V with res low it is 12 mV into triode, which only moves the detector's own current.

The earlier comparator took 4 of 5 sink fingers and had no hysteresis. ichg was released at 1.475 to 1.509 V, with the replica near 80 % of its current, and the load current was 9.7 % low at tt when settle fell after a 1 ms ramp. On a 5 ms ramp with 20 mV peak-to-peak of 100 kHz ripple its hold node fell 6 times at ss_cold before it stayed low, although settle fell only once (ripple bench on the earlier circuit, scratch run).

Attempts
--------

Each line gives the circuit, its figures and the bench that gave them. The first four ran on the bias block alone in a scratch copy of the trip bench at 0.2 mV/us.

=====================================================================  ============================================================  ========
Circuit                                                                Figures                                                       Kept
=====================================================================  ============================================================  ========
9 of 10 parts, one w=0.5 l=6 pfet of hysteresis switched by hold       hysteresis 75 to 92 mV                                        no
The same with w=0.5 l=18                                               34 to 55 mV, largest cold                                     no
Three w=0.5 l=20 pfets in series                                       11 to 24 mV                                                   no
16 squares under the replica, shorted by an nfet on ready              no hysteresis, because ready rises only to about 0.6 V        no
16 squares shorted by an nfet on released                              20 to 29 mV, largest hot                                      no
10 squares with four w=0.42 l=20 pfets and a w=0.42 l=20 switch        22 to 29 mV, but 4 of 20 seeds at ss_cold never released      no
                                                                       at 1.62 V and the others spread from 1.50 to 1.62 V
The same with the replica and comparator at 4 to 6 times the area      release at ss_cold 1.533 V, 1.517 to 1.562 V over 20 seeds,   no
(nfets w=50 l=4, pfets w=14 l=12) and 11 squares                       hysteresis 23 to 27 mV and 20.7 to 28.0 mV over the seeds,
                                                                       but 1.585 V at ss_cold_rlow and 1.568 to 1.611 V over 20 seeds
=====================================================================  ============================================================  ========

That last circuit released 95 mV above the sinks' saturation at the cold corners and only 47 to 54 mV above it hot, so the cold crossing came within 9 mV of the lowest rated supply under mismatch. The three attempts below went after that drift, on the full trip bench.

=====================================================================  ============================================================  ========
Circuit                                                                Figures                                                       Kept
=====================================================================  ============================================================  ========
1. Replica pfet at the reference's length and current density          release 1.587 V at ss_cold_rlow, 1.551 V at ss_hot_rlow,      no
(w=2 l=2 at 5 uA), the rest as before                                  1.512 V at ff_hot, the same drift as the l=12 pfet
                                                                       (w=14 l=2 released below 1.3 V at three of four corners)
2. Sink at l=2 and 10 uA, pfets w=28 l=12, 9 of 10 parts               release 20 mV lower at ss_cold_rlow but only 11 mV lower      no
                                                                       at ss_hot_rlow. With the margin resistor at 5.5 squares for
                                                                       the hysteresis, the clamp fell 2 to 16 mV under the sinks'
                                                                       saturation at ss_hot, ff_hot and ss_hot_rlow
3. The same with a fixed 62-square drop, 14 of 20 parts, 2 margin      the tables above                                              yes
squares and a four-finger w=1.68 l=20 mirror with a w=0.42 l=4 switch
=====================================================================  ============================================================  ========

Within the third attempt the hysteresis took several tries. A single w=2 l=20 mirror finger with 7 margin squares gave 25.6 mV at ss_cold_rlow and 38.1 mV at ff_hot, and a stack of three w=0.42 l=20 pfets with 11 margin squares (at 13 of 20 parts) gave 19.8 and 30.3 mV. The narrow fingers grow less with temperature than either the wide finger or the resistor.

The mismatch failure of the small replica came from the replica pfet's own threshold, which moves the trip one for one in supply, and from the nfet pair, which moves it through the shallow slope of the replica's current near 90 %. In the worst seed the replica stood at 95 mV of drain voltage at 1.59 V of supply. Pfets of w=10 l=12 kept the ratio but their higher threshold put the release at 1.59 V at ss_cold, and w=14 brings it back to 1.533 V.

Near the trip ready moves slowly, about 50 mV for 10 mV of supply, and hold sits near its own threshold. On the fast edges of the ripple hold once sagged halfway for about a microsecond at ff_cold without ichg moving by more than 8 mV. The hysteresis therefore switches on released, a second inverter after hold, and the benches mark the release and the clamp on released.
