Load cascode replica
====================

The first pcasc replica stacked a diode-connected copy of the load, a 35 kOhm shift and a copy of the cascode. The load copy alone takes about 1.4 V of VSG, so the stack could not fit under 1.8 V: pcasc fell to 5 mV, the replica's sink went into triode, and the tone bench showed the load cascode 170 mV out of saturation at tt with the load holding 580 mV it did not need.

The load copy was taken out. pcasc is now vdd less 10 uA through 46 kOhm less the VSG of a cascode copy at the cascode's current density, so the load keeps about 0.46 V of VSD against its 0.34 V of VDsat. The shift scales with the core current, as the load's overdrive does. The tone bench reads 96 to 578 mV for the load cascode and 104 to 177 mV for the load over the corners.
