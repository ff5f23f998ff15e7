Follower source at the low-resistor crossing
============================================

With the follower at 1.2 mA, its source kept 51 mV of vds - vdsat at ss_cold but went 18.5 mV into triode at the crossing ss, -40 C, 1.62 V with res and cap low, where the constant-gm bias runs 1.3 to 1.65 times its ss_cold current. HD3 there was -40 dBc. The case came from a hand estimate in the review of the changed plan and was confirmed by one tone run at the crossing (the ss_cold deck with its res and cap includes set to low, schematic).

The follower now runs at 0.8 mA at tt. The gain into 10 kOhm hardly depends on this current, so the ss_cold gain fell only from 4.61 to 4.59 dB (tone bench), while the source keeps 89 mV at ss_cold and 16 mV at the crossing. Shorter followers were tried and rejected: L = 0.5 um cost 0.4 dB of gain, and L = 1 um left 4.55 dB at ss_cold.
