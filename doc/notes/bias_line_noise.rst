Bias noise on the gate lines
============================

The first full chain read 22 nV/rtHz at 1 MHz at tt. The .noise contributions put the bias core's diode and mirror first. They reached the input stage through the load cascode's gate line pcasc, which was taken straight from its replica stack with no filter.

With pcasc, pload and pfol filtered, the chain read 8.2 nV/rtHz and 14.1 uVrms, and the core still led at 150 kHz (13 nV/rtHz at the EMF from the diode alone). This time the path was iref. The replica node that sets the cascode gate is about 18 kOhm, and 60 pF on it gave a pole near 140 kHz, so the core's noise reached the input's drain and, through the input's gds, its output current.

A 1 MOhm res_high_po now sits between the replica node and the cascode gates, with the decoupling on the gate side, and an lvt pfet shorts it while settle_n is low. Noise fell to 6.99 nV/rtHz and 9.5 uVrms at tt (noise bench at that stage, .noise).
