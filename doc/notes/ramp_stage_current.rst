Stage current after a slow supply ramp
======================================

After a 1 ms supply ramp the output was back at its operating point within 0.1 % 50 us after the end of the ramp, but the stage current (the load's) was not. The ramp bench prints the load current against the operating point at full supply when settle falls, 50 us after the end of the ramp and 200 us after it, and the row ramp_stage_current holds the last at 2 %. It failed at four corners. gm and noise follow this current, so the chain's gain flatness and noise were off by the same order for about 1 ms after the ramp.

The load current is set by the pload line, whose filter (3.7 MOhm and 61 pF of gates to vdd) is bypassed only while settle is high. When settle falls the supply is still climbing, and the pload reference current still rises with the supply, because its sinks sit near the edge of saturation at 1.5 to 1.6 V and the beta multiplier's own current rises by 10 to 12 % per volt. At ff_cold the reference sink carries 9.29 uA at 1.6 V against 10.41 uA at 1.98 V (DC sweep of puncap_bias alone). The line then followed the reference through its filter with a time constant near 0.29 ms, which left 1.2 to 4.0 % at 200 us.

A supply sweep of the whole chain (scratch DC deck, extracted core) splits the climb. At tt the reference is 5.1 % short at 1.6 V, 2.0 % from the beta multiplier and the rest from the sinks, which have 133 mV of room over their VDsat there against 322 mV at 1.8 V. At ff_cold it is 10.8 % short at 1.6 V, 4.5 % of it from the beta multiplier. The stage current follows the reference within 0.3 % over the sweep, so the error after the ramp is the line's lag alone. These were the ramp bench's figures at commit b67d71c:

==================================  ======  =======  =======  =======  =======
Ramp bench, extracted core          tt      ss_cold  ss_hot   ff_cold  ff_hot
==================================  ======  =======  =======  =======  =======
Supply when settle falls (V)        1.545   1.565    1.491    1.588    1.541
Load current when settle falls (%)  -7.27   -2.35    -4.29    -11.60   -9.78
Load current, 50 us after (%)       -4.91   -1.90    -3.30    -6.80    -5.55
stage_error_pct, 200 us after       3.13    1.24     2.22     4.04     3.41
ramp_error_pct (output, %)          0.0069  0.020    0.015    0.094    0.032
==================================  ======  =======  =======  =======  =======

Fix
---

The pload filter now has a quarter of the resistance (10 units of res_high_po w=0.35 l=100, 0.93 MOhm) and twice the gates (16 lvt pfet gates of 1000 um2, 122 pF), which takes its time constant from 0.29 to 0.13 ms (from the decay between 50 and 200 us after the ramp at ff_cold). The resistors' noise goes as 1/(R C^2) and would stay the same if the line's whole capacitance doubled, but the load's own gates sit on the line as well, so it rose by 15 % (2.03 to 2.33 nV/rtHz at the EMF at 150 kHz, tt). The reference's own noise reaches the line through the filter's pole and rose with it, about twice as high in density. The pcasc and pfol filters are unchanged.

==================================  ======  =======  =======  =======  =======
Ramp bench, extracted core          tt      ss_cold  ss_hot   ff_cold  ff_hot
==================================  ======  =======  =======  =======  =======
Load current when settle falls (%)  -7.29   -2.37    -4.32    -11.62   -9.80
Load current, 50 us after (%)       -3.17   -1.52    -2.45    -3.83    -3.01
stage_error_pct, 200 us after       1.16    0.59     1.01     1.20     1.02
ramp_error_pct (output, %)          0.457   0.107    0.451    0.317    0.631
==================================  ======  =======  =======  =======  =======

The output 50 us after the ramp now reads further off. While the stage current climbs, the input's gate must climb with it, and the gate node (about 130 pF) is charged only through the 5 MOhm feedback resistor, so so stands above its resting level by roughly R C times the gate's rate of rise. At tt so stood 11.0 mV above the gate 50 us after the ramp, against 7.2 mV with the slower line, and both came back to 5.4 mV by 200 us (scratch copy of the ramp bench with the waveforms saved). The faster line moves the output further for a shorter time. The row ramp_recovery (1 %) is met with 0.37 % to spare at ff_hot.

=====================================  ===========  ===========  ===========
Noise, extracted core                  Before       After        Bench
=====================================  ===========  ===========  ===========
Bias block at 150 kHz, tt (nV/rtHz)    2.21         3.11         contrib
Bias block at 150 kHz, ss_hot          2.34         3.21         contrib
pload filter resistors at 150 kHz, tt  2.03         2.33         contrib
Beta multiplier diode at 150 kHz, tt   0.76         1.75         contrib
noise_1mhz, tt (nV/rtHz)               7.126        7.129        noise
noise_band, tt (uVrms)                 9.710        9.737        noise
noise_1mhz, ss_hot (nV/rtHz)           8.280        8.282        noise
noise_band, ss_hot (uVrms)             11.124       11.146       noise
supply_rejection, ss_cold (dB)         -36.55       -36.85       psrr
=====================================  ===========  ===========  ===========

The crossings are outside the sign-off corners, but the ramp bench ran at them as well (crossings configuration). The row's figure is 0.10, 0.60, 2.21, 0.46 and 1.95 % at ss, -40 C, 1.62 V with res and cap low, ff, 105 C, 1.62 V, ff, -40 C, 1.98 V with res and cap high, ss, 105 C, 1.62 V with res low, and ss, -40 C, 1.98 V with res and cap high. The high resistor and capacitor slow the line there, while the reference climbs 12.7 to 13.1 % from the release. The figure of 2.21 % would miss the row at the third crossing. Before the change the third and the fifth read 5.77 and 5.31 %.

The other benches on the changed circuit, extracted core:

==========================================  =======  =======  =======  =======  =======
Figure (bench)                              tt       ss_cold  ss_hot   ff_cold  ff_hot
==========================================  =======  =======  =======  =======  =======
supply_rejection (dB, psrr)                 -39.28   -36.85   -38.06   -40.08   -39.45
supply_rejection_emf (dB, psrr)             -45.00   -41.52   -42.78   -46.86   -46.19
Band noise, chain (uVrms, model)            9.738    9.408    11.148   8.696    10.327
model_agreement (dB, model)                 0.0002   0.0003   0.0010   0.0008   0.0008
Gain at 1 MHz (dB, ac)                      5.728    4.667    4.723    6.774    6.743
Phase margin (deg, loop)                    66.5     69.6     66.8     66.5     64.2
HD2 and HD3 (dBc, tone)                     -67/-78  -67/-76  -64/-69  -70/-86  -61/-75
release (us, startup)                       29.05    28.75    29.52    28.89    28.52
power_up_recovery (%, startup)              0.117    0.012    0.0085   0.0042   0.0053
brownout_recovery (%, brownout)             0.0058   0.0042   0.0028   0.0056   0.0027
Supply current (mA, dc)                     6.095    4.070    6.221    6.147    8.906
sink_load_room (mV, dc)                     322      154      182      469      471
replica_room (mV, dc)                       294      119      168      432      458
==========================================  =======  =======  =======  =======  =======

The pulse fired again after the brown-out at every corner, and over 20 mismatch seeds at ss_hot the output was within 0.0112 % 50 us after a 10 us ramp. At tt power_up_recovery read 0.1155 % on the circuit before the change as well.

Shallow supply dip
------------------

A dip that stays above the ready detector's clamp does not fire the pulse, so the pload line recovers through its filter alone. A scratch copy of the brownout deck at ff_hot took the supply to 1.49 V for 2 ms with 10 us edges, 4 mV above the clamp there (1.486 V, trip bench). The stage current stood 13.3 % low at the end of the dip, and neither the detector nor settle moved. The figures below are read after the supply is back at 1.98 V, against the operating point at full supply (8.908 mA of supply current).

==========================================  ==================  =================
Shallow dip at ff_hot, extracted core       Before (0.29 ms)    After (0.13 ms) 
==========================================  ==================  =================
Pulse fired                                 no                  no
Supply current, 50 us after (mA)            8.027               8.186
Supply current, 50 us after (%)             -9.9                -8.1
Supply current, 200 us after (%)            -6.3                -3.2
Stage current, 50 us after (%)              -10.9               -8.7
Stage current, 200 us after (%)             -6.8                -3.0
Output, 50 us after (%)                     +0.002              +1.9
==========================================  ==================  =================

During the dip the output stands 3.16 % low in both cases. After the supply is back the output rose to 0.41 % high 118 us later with the slower line, and to 2.07 % high 70 us later with the faster one, and both were within 0.26 % 280 us after the supply was back (the same deck with the waveforms saved). The figure at 50 us before the change caught the output while it passed through its operating point.

Attempts
--------

The first four lines ran on the ready detector before the fix, the last on the pload line.

=============================================================  ===============================================  ======
Circuit                                                        stage_error_pct at tt and ff_cold (ramp bench)   Kept
=============================================================  ===============================================  ======
Comparator at 4 of 5 fingers, no hysteresis                    3.94 and 4.69                                    no
9 of 10 parts, 16 squares of hysteresis, small replica         2.65 and 3.73                                    no
9 of 10 parts, 10 squares and the pfet stack, small replica    2.77 and 3.80 (ss_cold 0.75, ss_hot 1.45,        no
                                                               ff_hot 2.93)
9 of 10 parts, 11 squares and the stack, larger replica        3.08 and 3.98                                    yes
pload filter of 0.93 MOhm and 16 gates, detector as above      1.16 and 1.20 (ss_cold 0.59, ss_hot 1.01,        yes
                                                               ff_hot 1.02)
=============================================================  ===============================================  ======

The small replica released higher, 1.495 V at ss_hot against 1.461 V, but its mismatch left 4 of 20 seeds at ss_cold without a release at 1.62 V (note "Ready detector trip and hysteresis"). The trip cannot rise much further, because the release must stay under 1.62 V at ss_cold with margin. At ff_cold the reference is still 5 % short of its full-supply current at 1.8 V, so no trip below 1.62 V would meet 2 % there. Neither can the pulse be stretched, because the release row holds settle's fall at 40 us after the start of a 10 us ramp and 20 us more of pulse moves the release on a 1 ms ramp by only 36 mV.

The remaining levers lay in the bias lines: a reference current that moves less with the supply, or a faster line. The sinks cannot be cascoded, because they have only 43 mV of room at 1.5 V at tt, and longer sinks than the core's l=2 diode would move the stage current's operating point at the corners. The faster line was therefore taken, with the noise cost given above.
