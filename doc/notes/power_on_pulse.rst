Power-on pulse timing
=====================

The first pulse (15 pF on ichg) ended at 8 us at ff_hot, while the supply was still ramping. The filtered lines then lagged the supply, and the stage current was 6.9 % off at 30 us.

After the cascode gate filter and the larger line capacitors went in, a pulse ending near 20 us was still too short at ss_cold. The cascode gates (120 pF behind the replica's 19 kOhm) were 16 mV short of the replica and pcasc 62 mV off its operating point when the bypasses opened. Both then crept back through their filters, so moved 1.5 mV in 10 us and the tone bench refused to measure.

The timing capacitor is now 10 nfet gates of 900 um² (about 75 pF). With 1 uA of ichg, settle falls 20 to 30 us after power-up, after every line has come within a millivolt. The startup bench reads 0.06 % at most, and every tone and dc run passes its settled check.
