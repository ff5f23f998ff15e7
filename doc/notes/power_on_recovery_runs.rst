Power-on pulse over dips and ramps
==================================

The power-on pulse is held while the bias ready detector in puncap_bias reads its replica sink out of saturation, and it then runs for 19 to 21 us from a discharged timing capacitor (notes "Power-on pulse on a slow supply ramp" and "Power-on pulse after a supply dip"). The runs below were made once, outside CI, to show that this holds beyond the three cases that the rows judge (a 10 us ramp, a 1 ms ramp and a 20 us dip to 0.5 V). Every run is the whole chain with the extracted core and the other blocks on their schematics.

Decks
-----

Each deck is a copy of a bench with the supply line and the analysis line changed, run with ngspice at the corner's settings. The dips are copies of bench/brownout.sp, whose figures do not depend on the shape of the dip as long as it starts at 100 us:

.. code-block:: spice

   * dip to LEVEL for HOLD us with 1 us edges (HOLD = 2 or 20)
   vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd} 100u {vdd} 101u LEVEL {101u+HOLD} LEVEL {102u+HOLD} {vdd})
   tran 4n {155u+HOLD}

   * dip to 0.5 V for 1 ms, steps of 4 ns or less from the rising edge
   vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd} 100u {vdd} 101u 0.5 1101u 0.5 1102u {vdd})
   vstep step 0 pwl(0 0 7n 1 14n 0) r=0 td=1101u
   rstep step 0 1k
   tran 100n 1160u 0 100n

The ramps are copies of bench/ramp.sp, measured 50 us after the end of the ramp:

.. code-block:: spice

   * ramp of RAMP (1u, 100u or 10m), steps of 4 ns or less from its end
   vdd vdd 0 dc {vdd} pwl(0 0 RAMP {vdd})
   vstep step 0 pwl(0 0 7n 1 14n 0) r=0 td=RAMP
   tran 100n 60u 0 100n        (1 us ramp)
   tran 100n 160u 0 100n       (100 us ramp)
   tran 200n 10.06m 0 200n     (10 ms ramp)

The trip was taken from a copy of bench/brownout.sp with the supply falling slowly from full to 1.3 V, as the supply at which settle rises through 0.7 V:

.. code-block:: spice

   vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd} 100u {vdd} 1.1m 1.3)
   tran 100n 1.1m 0 100n
   meas tran trip_settle find v(vdd) when v(xdut.xcore.settle)=0.7 rise=last

Trip
----

On a slowly falling supply settle rises at 1.475 V (tt), 1.479 V (ss_cold), 1.433 V (ss_hot), 1.508 V (ff_cold) and 1.487 V (ff_hot). A dip of 20 us to 20 mV either side of that trip gives:

==========  ==========  ============  ==============================  =======================
Corner      Dip to (V)  settle fired  settle falls after return (us)  Output error at 50 us
==========  ==========  ============  ==============================  =======================
ss_cold     1.459       yes           18.25                           0.0036 %
ss_cold     1.499       no                                            0.034 %
ff_hot      1.467       yes           20.47                           0.0064 %
ff_hot      1.507       no                                            0.113 %
==========  ==========  ============  ==============================  =======================

Dips
----

The output error is taken 50 us after the supply is back at 1.62 V, against the operating point at full supply. Every dip below fired the pulse.

=========  ================  ==================================  ==================================
Dip to     Held for          ss_cold: settle falls / error       ff_hot: settle falls / error
=========  ================  ==================================  ==================================
0 V        2 us              19.28 us / 0.0053 %                 20.81 us / 0.0053 %
0 V        20 us             19.19 us / 0.0055 %                 20.75 us / 0.0032 %
0.5 V      2 us              18.93 us / 0.0039 %                 20.62 us / 0.0064 %
0.5 V      20 us             19.57 us / 0.0043 %                 20.62 us / 0.0065 %
0.5 V      1 ms              19.11 us / 0.0060 %                 20.62 us / 0.0054 %
0.9 V      2 us              18.87 us / 0.0043 %                 20.59 us / 0.0065 %
0.9 V      20 us             18.87 us / 0.0043 %                 20.59 us / 0.0065 %
1.1 V      2 us              18.80 us / 0.0038 %                 20.57 us / 0.0064 %
1.1 V      20 us             18.80 us / 0.0039 %                 20.57 us / 0.0064 %
1.3 V      2 us              18.65 us / 0.0036 %                 20.53 us / 0.0063 %
1.3 V      20 us             18.65 us / 0.0037 %                 20.53 us / 0.0064 %
1.4 V      2 us              18.47 us / 0.0036 %                 20.51 us / 0.0063 %
1.4 V      20 us             18.47 us / 0.0036 %                 20.51 us / 0.0064 %
=========  ================  ==================================  ==================================

The settle times are counted from the return of the supply to 1.62 V.

Ramps
-----

The supply ramps from 0 V to the corner's supply. The error is taken 50 us after the end of the ramp, against the operating point at full supply. Where a voltage is given, settle falls while the supply is still rising, at that voltage.

========  =======  ==============================  =================
Ramp      Corner   settle falls                    Output error
========  =======  ==============================  =================
1 us      tt       21.37 us                        0.0070 %
1 us      ss_cold  20.23 us                        0.0077 %
1 us      ff_hot   21.56 us                        0.0099 %
100 us    tt       102.8 us                        0.0017 %
100 us    ss_cold  110.7 us                        0.0028 %
100 us    ff_hot   94.1 us, at 1.864 V             0.068 %
1 ms      tt       834 us, at 1.502 V              0.018 %
1 ms      ss_cold  932 us, at 1.509 V              0.0050 %
1 ms      ss_hot   902 us, at 1.462 V              0.097 %
1 ms      ff_cold  775 us, at 1.534 V              0.092 %
1 ms      ff_hot   764 us, at 1.514 V              0.025 %
10 ms     tt       8.209 ms, at 1.478 V            0.115 %
10 ms     ss_cold  9.153 ms, at 1.483 V            0.034 %
10 ms     ss_hot   8.866 ms, at 1.436 V            0.019 %
10 ms     ff_cold  7.631 ms, at 1.511 V            0.136 %
10 ms     ff_hot   7.524 ms, at 1.490 V            0.146 %
========  =======  ==============================  =================

The 1 ms rows are the ramp bench itself (`signoff sim signoff/puncap.toml ramp --corner C`).

Crossing at high supply
-----------------------

At ss, -40 C, 1.98 V with res and cap high (a scratch copy of signoff/puncap.toml with that corner added), settle falls 36.1 us after the start of a 10 us ramp, against 28.2 to 29.2 us at the five corners. The first inverter of puncap_settle switches at a level of ichg that rises with the supply, 0.745 V there against 0.588 V at ss_cold, with about the same bias current (7.8 and 7.5 uA). The datasheet's release time must cover this crossing. The other figures hold: bias_settle 0.032 %, the 1 ms ramp 0.13 % with settle falling at 1.516 V, the brown-out 0.0061 % with settle falling 28.8 us after the return, and the reference sinks keep 497 mV (pload), 768 mV (pfol) and 736 mV (pcasc) of room, the replica 458 mV, with settle 0.16 mV from vss.

These runs were made before the lvt pfet bypass of the pfol line was added (note "pfol bypass at hot corners"). It conducts only while settle is high, and the runs were not repeated with it.
