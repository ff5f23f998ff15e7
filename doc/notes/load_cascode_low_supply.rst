Load cascode at the fast, hot, low-supply case
==============================================

At ff, 105 C and 1.62 V the load cascode kept 3.1 mV of vds - vdsat at the positive peak of the rated output, and HD3 was -58.6 dBc (`signoff sim signoff/puncap.toml tone --corner ff_hot --at vdd=1.62`, schematic). The five corners gave it 96 mV or more. The stage runs at 6.9 mA there, so the four lvt cascodes of 500/0.5 um reached 0.29 V of VDsat. The load itself holds a fixed VSD set by the pcasc replica, so the cascode takes the whole loss of supply.

The cascode now has eight units, and its replica copy in puncap_bias went from 4 to 8 um so that both keep the same current density and the load's VSD is unchanged. VDsat at that case fell to 0.21 V, and the same run reads 69 mV for the load cascode. The project row tone_headroom_low_supply holds the six margins at 1.62 V at tt, ff_cold and ff_hot.

HD3 at that case stays near -58 dBc. It follows the input cascode's room at the trough rather than the load cascode's: a replica shift that gave the input cascode 93 mV at ff_hot moved HD3 there from -60.4 to -63.2 dBc, but cost the input's own room and 0.02 dB of gain at ss_cold, so the shift was kept. HD3 is a stretch row at tt alone, where it reads -79.6 dBc.
