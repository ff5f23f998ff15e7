Start-up device left on
=======================

At ff_cold the start node sat at 0.58 V after the core had started, so the kick nfet drew 0.1 uA into the pfet gate line and moved the core current by 3 %. The two long pullups were stronger than the sense nfet at that corner.

The sense nfet is now half the core diode (5 uA) and three pullups are in series. start rests at 3 to 7 mV, and the kick carries 5 pA at most (ff_hot, where it is leakage), from an .op print of the ac bench at each corner.

The pullups were first W = 1 um, L = 8 to 10 um. The kit's pfet_01v8 bin for that size has a negative Pclm at ss, which ngspice rejects when model checks are on, so they are now W = 0.5 um, L = 8 um, which ran at all five corners with model checks on.
