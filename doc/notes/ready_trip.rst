Ready detector trip and hysteresis
==================================

The bias block holds the power-on pulse's timing capacitor (ichg) at vss while a replica of the pload reference reads out of saturation. The detector compares the replica's current with 9 of 10 parts of its own sink, so ichg is released with the replica at 90 % of that current. Until the release, 11 squares of res_high_po (3.5 kOhm) under the replica pfet take 19 to 26 mV of its headroom, and once released has risen an nfet shorts them and a stack of five w=0.42 l=20 pfets adds about 1 % of the replica's current onto ready. The resistor's half of the hysteresis follows the PTAT core current and is largest hot, the stack's half is largest cold, and the sum stays within 23 to 27 mV at the five corners. The trip bench sweeps the supply from 1.3 V to the corner's supply and back over 4 ms each way and prints the supply at which released crosses half the supply in each direction (the bench holds only the bias block, the cascode gate replica, the pulse and the feedback block as the load on settle, so no extracted netlist takes part).

=========  ===============  =============  ===============
Corner     Release (V)      Clamp (V)      Hysteresis (mV)
=========  ===============  =============  ===============
tt         1.517            1.493          24.0
ss_cold    1.533            1.510          23.0
ss_hot     1.461            1.436          24.9
ff_cold    1.561            1.538          23.3
ff_hot     1.513            1.486          26.7
=========  ===============  =============  ===============

Over 20 mismatch seeds at ss_cold (``signoff sim signoff/puncap.toml trip --corner ss_cold --samples 20``) the release lies between 1.517 and 1.562 V (sigma 11 mV), the clamp between 1.496 and 1.534 V, and the hysteresis between 20.7 and 28.0 mV. The rows ready_release and ready_release_mismatch hold the release at 1.59 V or less, 30 mV under the lowest rated supply, and ready_hysteresis and ready_hysteresis_mismatch hold the hysteresis within 20 to 30 mV. The clamp stays 27 mV or more above the supply at which the pload sinks leave saturation (1.41 to 1.46 V).

At the five crossings the release lies between 1.511 and 1.585 V and the hysteresis between 22.1 and 26.6 mV (trip bench with ``crossings/puncap_crossings.toml``). The release is highest at ss, -40 C, 1.62 V with res and cap low, where 20 seeds put it between 1.568 and 1.611 V, only 9 mV under the supply. The crossings are outside the sign-off corners, but a replica pfet with a lower VSG would buy margin there at the cost of the margin above the sinks at ss_hot (28 mV for the clamp).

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
The same with the replica and comparator at 4 to 6 times the area      release at ss_cold 1.533 V, 1.517 to 1.562 V over 20 seeds,   yes
(nfets w=50 l=4, pfets w=14 l=12) and 11 squares                       hysteresis 23 to 27 mV and 20.7 to 28.0 mV over the seeds
=====================================================================  ============================================================  ========

The mismatch failure of the small replica came from the replica pfet's own threshold, which moves the trip one for one in supply, and from the nfet pair, which moves it through the shallow slope of the replica's current near 90 %. In the worst seed the replica stood at 95 mV of drain voltage at 1.59 V of supply. Pfets of w=10 l=12 kept the ratio but their higher threshold put the release at 1.59 V at ss_cold, and w=14 brings it back to 1.533 V.

Near the trip ready moves slowly, about 50 mV for 10 mV of supply, and hold sits near its own threshold. On the fast edges of the ripple hold once sagged halfway for about a microsecond at ff_cold without ichg moving by more than 8 mV. The hysteresis therefore switches on released, a second inverter after hold, and the benches mark the release and the clamp on released.
