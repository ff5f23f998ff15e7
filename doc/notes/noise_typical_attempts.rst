Typical noise goal at 1 MHz
===========================

The stretch row noise_1mhz_typical asks for 7 nV/rtHz at 1 MHz at tt. The drawn core reads 7.133 nV/rtHz (noise bench, extracted core), where the schematics read 6.992 (`make width`, 64 units). Beyond Cin and Cf, the gate node carries 3.2 pF of wiring, resistor and estimated wire capacitance on the extracted core (model bench, cp_chip_pf), and the noise gain of the input array rises with it. At tt and 1 MHz the model bench splits the noise power into the input array (45.1 nV²/Hz, of which 20.5 is flicker), the load (4.3), the resistor (0.6), the follower and its source (0.5) and the rest (0.3). To reach 7 nV/rtHz the total must fall by 3.8 %.

Three attempts were run at tt. None was kept.

1. Fewer input units at the same current. `make width` (schematics, tt, at the commit named in "Noise against input width") gives 6.931 nV/rtHz at 48 units and 6.944 at 56 against 6.992 at 64. The model, built from the block runs of the model bench at tt on the extracted core and spread over fewer units, puts 48 to 52 units at 7.08 nV/rtHz, so this alone does not reach the goal, and it needs the core drawn again.
2. The stage current from 5.0 to 5.5 mA (the pload reference copy from 20 to 18.2 um). The noise bench on the extracted core read 7.019 nV/rtHz, with a supply current of 6.50 mA (dc bench). The model had predicted 7.011.
3. The stage current to 5.75 mA (reference copy 17.4 um). The noise bench read 6.967 nV/rtHz and the supply current was 6.71 mA. The tone bench gave 4.629 dB at ss_cold (4.651 before), 75 mV of smallest headroom there, and 58.7 mV at ff_hot and 62.9 mV at ff_hot at 1.62 V. The model bench's chain gave 4.640 dB at ss_cold and 1 MHz.

Each run was a `signoff sim signoff/puncap.toml BENCH --corner C` in a scratch copy of the tree with the one change, on the extracted core unless the line says otherwise.

The third attempt meets the goal but was not kept. It takes the lowest gain in the band at ss_cold below the 4.65 dB that the gain-margin work aimed at (design review F2 and P1), where the margin covers extracted coupling from the gate to so and fb, and it leaves 4 % between the supply current and its 7 mA limit. The row is a stretch row and gates nothing. It stays in signoff/pending with 7.133 nV/rtHz, and the way to meet it is more stage current once the gain margin at ss_cold is won back elsewhere.
