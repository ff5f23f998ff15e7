Power-on pulse timing
=====================

The first pulse (15 pF on ichg) ended at 8 us at ff_hot, while the supply was still ramping. The filtered lines then lagged the supply, and the stage current was 6.9 % off at 30 us.

After the cascode gate filter and the larger line capacitors went in, a pulse ending near 20 us was still too short at ss_cold. The cascode gates (120 pF behind the replica's 19 kOhm) were 16 mV short of the replica and pcasc 62 mV off its operating point when the bypasses opened. Both then crept back through their filters, so moved 1.5 mV in 10 us and the tone bench refused to measure.

The timing capacitor then became 10 nfet gates of 900 um² (about 75 pF), so that settle fell 28.4 to 29.3 us after the start of a 10 us ramp, after every line had come within a millivolt. Once the bias's ready detector started holding ichg at vss until the reference sinks are saturated, the pulse started later in the ramp, and the capacitor went to 9 gates (about 68 pF, note "Power-on pulse on a slow supply ramp"). The startup bench now prints settle's fall as release_us: 28.2 to 29.2 us at the five corners, and 36.1 us at the crossing ss, -40 C, 1.98 V with res and cap high, where ichg must climb to 0.745 V before the first inverter switches (note "Power-on pulse over dips and ramps"). The release row bounds it at 40 us at every corner. The bias and stage currents are already at their operating point while settle is high, but the chain carries no signal until settle falls.
