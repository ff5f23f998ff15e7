Gain loss at ss_cold
====================

The ss_cold gain was 4.61 dB (ac bench, schematic) against the specification's 4.5 dB, where the cap-high Cf of 8.42 pF alone gives 5.02 dB. A scratch deck (the same models, an .op and one .ac point at 1 MHz) from the EMF to so and to out split the 0.41 dB of loss into 0.14 dB in the loop and 0.28 dB in the follower.

The loop part is the loop gain in the band. The double-injection loop bench on the schematic, before these changes, gave a flat, real loop gain of 55 from 10 kHz to 500 kHz at ss_cold, so the full 1/T shows as gain error. The stage's output resistance was half of what its cascoded devices give, because so reaches the cascode gate through 1.2 pF of Cgd, the gate moves 1 % of so against 120 pF, and the input's gds turns the moving drain into current. In the scratch deck an ideal 10 nF on ncg gave 0.06 dB back, on pload 0.01 dB, on pcasc nothing, and a load at L = 4 um nothing.

The follower part is its gds (0.09 mS), its source's gds (0.05 mS), the pfol line's motion (0.03 mS) and the 10 kOhm load (0.1 mS) against 8.2 mS of gm. A wider follower does not help because it already runs near its weak-inversion limit, and a longer one or more current costs the source its room at the crossing ss, -40 C with res low.

Three changes were kept. The figures are the ac bench's gain at ss_cold on the schematic, except where a scratch deck (the same models, an .op and one .ac point at 1 MHz) is named.

1. The input cascodes at L = 1 um instead of 0.5 um, which raised the gain by 0.021 dB in the scratch deck and cost the cascode 20 mV of room at ff_hot.
2. The ncg decoupling from 120 to 360 pF. With both changes the ac bench read 4.654 dB. With one replica unit the 360 pF did not charge within the power-on pulse, so moved 5.8 mV in 10 us at ss_cold, and the tone bench refused to measure. The replica is now four units at 80 uA, which brings its node from 19 to 4.8 kOhm.
3. The pfol line from 122 to 244 pF, which gave 0.01 dB.

The replica shift was then set for the input cascode's room at ff_hot. The input's VDS sets the gain through its gds, so the shift trades gain at ss_cold against that room: 4.666 dB with a shift of 12 squares, 4.642 dB with 10.5 squares, and 4.665 dB with 11 squares and the larger pfol line, which is the circuit as built.
