Power-on pulse timing
=====================

The first pulse (15 pF on ichg) ended at 8 us at ff_hot, while the supply was still ramping. The filtered lines then lagged the supply, and the stage current was 6.9 % off at 30 us.

After the cascode gate filter and the larger line capacitors went in, a pulse ending near 20 us was still too short at ss_cold. The cascode gates (120 pF behind the replica's 19 kOhm) were 16 mV short of the replica and pcasc 62 mV off its operating point when the bypasses opened. Both then crept back through their filters, so moved 1.5 mV in 10 us and the tone bench refused to measure.

The timing capacitor is now 10 nfet gates of 900 um² (about 75 pF). With 1 uA of ichg, settle falls 28.4 to 29.3 us after the start of the ramp (startup deck with a crossing measure added, each corner), after every line has come within a millivolt. That is about a microsecond before the startup bench takes its figure at 30 us. The bias and stage currents are already at their operating point while settle is high, but the chain carries no signal until settle falls. The startup bench reads 0.06 % at most, and every tone and dc run passes its settled check.
