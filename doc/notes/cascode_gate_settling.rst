Cascode gate settling with 360 pF
=================================

When the ncg decoupling went from 120 to 360 pF, the tone bench at ss_cold refused to measure: so moved 5.8 mV between 40 and 50 us and sat 14 mV from its operating point (`signoff sim signoff/puncap.toml tone --corner ss_cold`, schematic). The decoupling charges through the replica node while settle is high, and one replica unit under 15.6 kOhm gave that node about 19 kOhm, a time constant of 7 us. The gate was still short of the replica when the pulse ended at 28 us, and then crept back through the 1 MOhm filter.

The replica is now four input units at 80 uA under a shift of 3.95 kOhm, which gives the same voltage from a node of 4.8 kOhm, and the bypass pfet is four times wider. The same run now reads 0.18 mV of drift and 0.1 mV of offset. iref costs 60 uA more, and the supply current at tt went from 6.02 to 6.08 mA (dc bench).
