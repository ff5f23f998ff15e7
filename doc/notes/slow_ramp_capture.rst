Power-on pulse on a slow supply ramp
====================================

The power-on pulse was timed only by ichg charging its capacitor, and ichg flows as soon as the beta multiplier runs, near 0.8 to 1 V of supply. On a 1 ms ramp the pulse therefore ended while the supply was still climbing: settle fell at 0.835 V at tt and 0.992 V at ss_cold. The reference sinks of pload, pfol and pcasc were then out of saturation, so the bypasses let go of lines that stood far from their operating points. The lines crept back through their 3.7 MOhm filters, and the cascode gate through its 1 MOhm filter and 360 pF, so that 50 us after the end of the ramp the output was 352 mV (tt) and 772 mV (ss_cold) from its operating point. These figures come from the ramp bench run on the previous puncap_bias and puncap_settle in a scratch deck (extracted core).

A supply-level detector cannot fix this on its own, because a threshold stack moves by about 0.2 V either way over the corners, while at ss and -40 C the pload sinks leave saturation only 0.18 V below the 1.62 V minimum. puncap_bias now holds ichg at vss while a replica of the pload reference, the first of the three references to fail on a falling supply, reads out of saturation. The pulse then runs from zero once the references are valid. The replica is built from the same devices at the same current densities, so it tracks the real sinks, and its pfet at l=6 rather than l=5 puts the trip a little above them:

==========  ===================================  ================================  =========================
Corner      pload sinks leave saturation (V)     settle rises on a slow fall (V)   Trip above the sinks (mV)
==========  ===================================  ================================  =========================
tt          1.439                                1.475                             36
ss_cold     1.438                                1.479                             41
ss_hot      1.408                                1.433                             25
ff_cold     1.463                                1.508                             45
ff_hot      1.459                                1.487                             28
==========  ===================================  ================================  =========================

The sink figures come from a DC sweep of puncap_bias alone (the supply at which vds - vdsat of a pload sink crosses zero), and the trip from the whole chain with the supply falling from full to 1.3 V over 1 ms (extracted core). Over 20 mismatch seeds at each corner the DC sweep put the comparator's trip 21 mV or more above the sinks, and never above 1.508 V at ss and -40 C. The ramp bench then read 0.005 to 0.097 % over the corners, with settle falling at 1.46 to 1.53 V of the ramp.

Because the pulse now starts later in a 10 us ramp, the timing capacitor went from 10 to 9 gates. With 10, settle fell at 30.3 to 31.4 us. With 8, the output at ss_hot was still 0.74 % low 50 us after the start of the ramp, because the minimum nfet that bypasses pfol conducts weakly with the line near mid-supply at 1.62 V, and pfol was left short of pfol_raw when the pulse ended. With 9, settle falls at 28.2 to 29.2 us (startup bench) and that error was 0.32 % (scratch deck, extracted core). An lvt pfet bypass beside that nfet later took it to 0.0045 % (note "pfol bypass at hot corners").
