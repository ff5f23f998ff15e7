Level shift settling
====================

The tone bench at ff_hot refused to measure (``signoff sim signoff/puncap.toml tone --corner ff_hot``, extracted core) with "the stage output has not settled before the tone": so drifted 0.79 mV from 40 to 50 us and sat 2.4 mV below its operating point at 50 us.

The sink that lifts so above the gate has a 740 kOhm and 6.8 pF filter on its gate (5 us). The sink starts only once the bias runs, and its gate was still 3 mV short of its final level when settle fell at 28.3 us (scratch transient of the same deck). After the pulse a change of the sink current reaches so only through the loop's high-pass corner, so the output crept for tens of microseconds.

A minimum nfet driven by settle now shorts the filter resistor during the pulse, as on the bias block's gate lines. The same bench reads 0.065 mV of drift and 0.04 mV of offset at ff_hot.
