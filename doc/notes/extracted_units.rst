Extracted core in the full-chain benches
========================================

Magic extracts every finger of the drawn core as its own transistor, 2,624 in all. With that netlist a tone run at tt took 8.5 minutes and 2.2 GB of memory against 20 s on the schematic (`signoff sim signoff/puncap.toml tone --corner tt`), because the kit's models give each instance its own model card. Eight tone runs and twenty mismatch runs of the dc bench would have taken the CI run far past its time.

The first cure merged every group of parallel fingers into one device. It kept every extracted capacitor and gave the same gain, but the noise at 1 MHz at tt rose from 7.105 to 7.292 nV/rtHz. The kit's nfet_01v8 uses rbodymod = 1, which gives each instance one body resistor network of fixed size, so one device of 1,792 fingers carries the body noise that 1,792 fingers spread over many networks.

layout/merge_fingers.py now gathers the fingers into the schematic's own units (64 input units of 28 fingers, 8 cascodes of 100, 16 dummies of 2), named after the schematic's devices with an m after the x. Each unit keeps its own mismatch draw and its own body network, as in the schematic. Against Magic's per-finger netlist at tt, the units read 7.1076 against 7.1047 nV/rtHz, 5.7346 dB of gain in both, and 67.00 against 66.99 degrees of phase margin, and each run takes about 10 s. signoff/puncap.toml points its extracted key at this netlist, and signoff still extracts the layout with Magic for its own checks.
