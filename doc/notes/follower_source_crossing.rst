Follower source at the low-resistor crossing
============================================

With the follower at 1.2 mA, its source kept 51 mV of vds - vdsat at ss_cold but went 18.5 mV into triode at the crossing ss, -40 C, 1.62 V with res and cap low, where the constant-gm bias runs 1.3 to 1.65 times its ss_cold current. HD3 there was -40 dBc. The case came from a hand estimate in the review of the changed plan and was confirmed by one tone run at the crossing (the ss_cold deck with its res and cap includes set to low, schematic).

The follower now runs at 0.8 mA at tt. The gain into 10 kOhm hardly depends on this current, so the ss_cold gain fell only from 4.61 to 4.59 dB (tone bench), while the source keeps 89 mV at ss_cold and 16 mV at the crossing. Shorter followers were tried and rejected: L = 0.5 um cost 0.4 dB of gain, and L = 1 um left 4.55 dB at ss_cold.

The crossing run of all benches (``make crossings``, schematic) then showed 15 mV for the source and -49 dBc of HD3 at that crossing. The follower went from 16 to 32 units, which lowers its VSG at the same current. The same tone run now reads 49 mV and -58 dBc, and the gain at ss_cold rose from 4.665 to 4.674 dB (ac bench). The loop's unity-gain frequency at ss_hot fell from 37 to 31 MHz with 67.6 degrees of phase margin.
