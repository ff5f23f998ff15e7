Tone level at the slow corners
==============================

The tone bench drove a fixed EMF of 0.15 Vpp. The gain from the EMF to the output runs from 4.65 dB at ss_cold to 6.8 dB at the fast corners, so the output was 0.256 Vpp at ss_cold, 0.258 Vpp at ss_hot and about 0.33 Vpp at ff_cold and ff_hot (the fundamental, from the tone gains of the sign-off run at commit c85af80). The headroom rows and HD3, which are meant to hold at the rated 0.3 Vpp, were therefore taken at a smaller swing at the slow corners and a larger one at the fast corners.

The bench now runs a one-point ``.ac`` at 1 MHz on the operating point, sets the EMF amplitude to 0.15 V divided by that gain with ``alter``, and then runs the transient from power-up at reltol=1e-5 with a fixed 4 ns step. It prints the output's peak-to-peak over the analysis window (out_pp_v), and the project row tone_level holds it within 3 % of 0.3 Vpp. The output reads 0.2992 to 0.3001 Vpp at all five corners and at 1.62 V (tone bench, extracted core). A run takes 24 s of one core at tt and at ss_cold, against 22 s at the default reltol.

At a true 0.3 Vpp and with the circuit unchanged, the tone bench read the following (extracted core, at commit f9dcbb0).

========  ===========  ===========  ==============  ================
Corner    HD2 (dBc)    HD3 (dBc)    Input (mV)      Cascode (mV)
========  ===========  ===========  ==============  ================
tt        -71.2        -78.7        102             193
ss_cold   -57.3        -67.0        82              308
ss_hot    -64.6        -66.6        123             101
ff_cold   -74.5        -85.9        86              273
ff_hot    -52.0        -61.0        124             63
========  ===========  ===========  ==============  ================

The input and cascode columns are vds - vdsat at the trough. The figures at the hot corners led to the change in "Cascode gate at the hot corners", and the second harmonic at ss_cold is covered by "Follower second harmonic at ss_cold".
