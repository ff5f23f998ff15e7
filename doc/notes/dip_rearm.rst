Power-on pulse after a supply dip
=================================

A dip of the supply to 0.5 V for 20 us, with 1 us edges, stops the beta multiplier and unloads the bias lines, so the chain needs the power-on pulse again when the supply comes back. The previous circuit had no path that discharged ichg, and the timing capacitor kept enough charge through the dip to hold the first inverter past its threshold. At ss_cold ichg stood at 0.748 V when the supply came back, above the 0.59 V at which the first inverter switches, so settle never rose again, and 50 us after the supply was back at 1.62 V the output stood at 0.482 V against 1.296 V (62.8 %). At tt ichg had leaked down to 0.645 V, which gave a pulse of 1.5 us only, and the output was 34 mV (3.2 %) low. These figures come from the brownout bench run on the previous puncap_bias and puncap_settle in a scratch deck (extracted core).

The ready detector that holds ichg at vss while the bias reference sinks are out of saturation also clears it on a dip (note "Power-on pulse on a slow supply ramp"). At 0.5 V nothing can drive the discharge nfet, so the capacitor is emptied on the way down, once the supply falls through the trip, and again on the way up, after the core has started and while the replica still reads low. At ss_cold the falling edge empties it, from 1.49 V to 1 mV in 0.3 us. At ff_hot the falling edge leaves 0.47 V, because the detector trips at 1.49 V of a 1.98 V supply and the gate drive runs out 0.3 us later, and the rising edge clears the rest in 0.2 us, while the supply climbs from 0.95 to 1.24 V. These waveforms come from the brownout bench with ichg saved.

The brownout bench then showed settle firing at every corner, falling 19.6 to 20.7 us after the supply is back, and the output within 0.0014 to 0.0065 % of its operating point 50 us after the supply is back.
