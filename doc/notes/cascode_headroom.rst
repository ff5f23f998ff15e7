Input cascode headroom at ff_hot
================================

With the first replica shift (20 uA through 19.6 kOhm) the input kept 220 mV at ff_hot while its cascode was 23 mV out of saturation at the trough of the rated swing, and HD3 there was -46 dBc. At ss_cold the split was the other way, with the cascode holding far more than it needed. The shift is iref through res_high_po, and iref rises with temperature under the constant-gm bias, so the shift grows just where the room under so shrinks.

The shift is now 15.6 kOhm. The tone bench reads 59 mV for the cascode at ff_hot and 85 mV for the input at ss_cold, and the project row tone_headroom holds the smallest of the six margins at 0 mV or more at every corner.
