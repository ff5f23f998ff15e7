Stage current after a slow supply ramp
======================================

After a 1 ms supply ramp the output is back at its operating point within 0.11 % 50 us after the end of the ramp, but the stage current (the load's) is not. The ramp bench prints the load current against the operating point at full supply when settle falls, 50 us after the end of the ramp and 200 us after it, and the row ramp_stage_current holds the last at 2 %. It fails at four corners. gm and noise follow this current, so the chain's gain flatness and noise are off by the same order for about 1 ms after the ramp.

The load current is set by the pload line, whose filter (3.7 MOhm and 61 pF of gates to vdd) is bypassed only while settle is high. When settle falls the supply is still climbing, and the pload reference current still rises with the supply, because its sinks sit near the edge of saturation at 1.5 to 1.6 V and the beta multiplier's own current rises by about 12 % per volt. At ff_cold the reference sink carries 9.29 uA at 1.6 V against 10.41 uA at 1.98 V (DC sweep of puncap_bias alone). The line then follows the reference through its filter with a time constant near 0.3 ms, which leaves 2.2 to 4.0 % at 200 us.

================================  =====  =======  =======  =======  =======
Ramp bench, extracted core        tt     ss_cold  ss_hot   ff_cold  ff_hot
================================  =====  =======  =======  =======  =======
Supply when settle falls (V)      1.545  1.565    1.491    1.588    1.541
Load current when settle falls    -7.3   -2.3     -4.3     -11.6    -9.8
Load current, 50 us after (%)     -4.8   -1.9     -3.3     -6.7     -5.5
stage_error_pct, 200 us after     3.08   1.22     2.19     3.98     3.37
ramp_error_pct (output, %)        0.026  0.019    0.036    0.104    0.023
================================  =====  =======  =======  =======  =======

Attempts
--------

=============================================================  ===============================================  ======
Circuit                                                        stage_error_pct at tt and ff_cold (ramp bench)   Kept
=============================================================  ===============================================  ======
Comparator at 4 of 5 fingers, no hysteresis                    3.94 and 4.69                                    no
9 of 10 parts, 16 squares of hysteresis, small replica         2.65 and 3.73                                    no
9 of 10 parts, 10 squares and the pfet stack, small replica    2.77 and 3.80 (ss_cold 0.75, ss_hot 1.45,        no
                                                               ff_hot 2.93)
9 of 10 parts, 11 squares and the stack, larger replica        3.08 and 3.98                                    yes
=============================================================  ===============================================  ======

The small replica released higher, 1.495 V at ss_hot against 1.461 V, but its mismatch left 4 of 20 seeds at ss_cold without a release at 1.62 V (note "Ready detector trip and hysteresis"). The trip cannot rise much further, because the release must stay under 1.62 V at ss_cold with margin. At ff_cold the reference is still 5 % short of its full-supply current at 1.8 V, so no trip below 1.62 V would meet 2 % there. Neither can the pulse be stretched, because the release row holds settle's fall at 40 us after the start of a 10 us ramp and 20 us more of pulse moves the release on a 1 ms ramp by only 36 mV.

The fix lies in the bias lines: a reference current that moves less with the supply (cascoded or longer reference sinks, or a cascoded beta multiplier), or a filter that is left bypassed through a higher resistance for a while after settle falls. Both are outside the start-up and the ready detector.
