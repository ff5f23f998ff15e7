Tone bench step
===============

The tone bench was meant to run at a coarse step while the chain settles and at 4 ns only around the tone. With a 50 ns limit before the tone, so moved 5.4 mV between 40 and 50 us at tt and the settled check refused the run, while the same deck at 4 ns throughout moved 0.3 mV. The input node sits behind 5 MOhm with about 135 pF, so a charge error from coarse integration stays for hundreds of microseconds. Forcing fine steps only from the tone's start with a breakpoint source made the run slower, not faster (25 to 43 s against 16 s).

The bench therefore runs at 4 ns from power-up. A run takes about 16 s of one core at tt, which the CI time allows.
