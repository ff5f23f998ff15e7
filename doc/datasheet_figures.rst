.. Written by tools/datasheet.py (make datasheet) from the run: signoff run signoff/puncap.toml (SIGNOFF OPEN) at commit 7831c61, values.csv of 2026-12-25 21:05 UTC.
   Run make datasheet again rather than editing this file.

Every figure here comes from one run: signoff run signoff/puncap.toml (SIGNOFF OPEN) at commit 7831c61, values.csv of 2026-12-25 21:05 UTC. Source names the circuit behind each row. Extracted core means the drawn input core from its extraction with the other blocks on their schematics. Note that values.csv labels these rows schematic, because signoff calls a run schematic while any of its cells is. Model means the Python noise model, compared with the transistors of the same corner. Mismatch samples are fixed seeds at the typical corner. Noise figures come from .noise only. A stretch row gates nothing, and a missed figure is printed in bold. Worst corner names the corner of least margin to the row's limits, with that margin in the row's unit. Rows marked project are the project's own, and the others are the specification's.

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res high, cap high), ss_hot (ss, 1.62 V, 105 C, res high, cap high), ff_cold (ff, 1.98 V, -40 C, res low, cap low), ff_hot (ff, 1.98 V, 105 C, res low, cap low).

.. list-table:: Rows of the specification and the project, by corner
   :header-rows: 1
   :widths: 12 24 8 5 8 9 7 7 7 7 7

   * - Row
     - Description
     - Limit
     - Unit
     - Source
     - Worst corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - noise_1mhz
     - Noise at 1 MHz referred to the antenna EMF (.noise)
     - ≤ 10
     - nV/rtHz
     - extracted core
     - ss_hot, margin 1.72
     - 7.129 met
     - 6.871 met
     - 8.282 met
     - 6.246 met
     - 7.569 met
   * - noise_band
     - Integrated noise from 150 kHz to 1.7 MHz referred to the antenna EMF (.noise)
     - ≤ 15
     - uVrms
     - extracted core
     - ss_hot, margin 3.85
     - 9.737 met
     - 9.407 met
     - 11.15 met
     - 8.695 met
     - 10.33 met
   * - gain
     - Closed-loop gain at 1 MHz, antenna EMF to output
     - ≥ 4.5 and ≤ 7.5
     - dB
     - extracted core
     - ss_cold, margin 0.167
     - 5.728 met
     - 4.667 met
     - 4.723 met
     - 6.773 met
     - 6.743 met
   * - flatness
     - Gain flatness from 150 kHz to 1.7 MHz
     - ≤ 0.5
     - dB
     - extracted core
     - ss_cold, margin 0.483
     - 0.008267 met
     - 0.01703 met
     - 0.01519 met
     - 0.003911 met
     - 0.004815 met
   * - hp_corner
     - High-pass corner set by the feedback network
     - ≤ 20
     - kHz
     - extracted core
     - ff_cold, margin 14.9
     - 3.888 met
     - 3.234 met
     - 2.997 met
     - 5.123 met
     - 4.686 met
   * - phase_margin
     - Loop phase margin
     - ≥ 50
     - deg
     - extracted core
     - ff_hot, margin 14.2
     - 66.54 met
     - 69.6 met
     - 66.76 met
     - 66.48 met
     - 64.2 met
   * - bias_settle
     - Bias current error 20 us after a 10 us supply ramp
     - ≤ 10
     - %
     - extracted core
     - ss_cold, margin 9.86
     - 0.04786 met
     - 0.1366 met
     - 0.07125 met
     - 0.02403 met
     - 0.02275 met
   * - supply_current
     - Supply current at 1.8 V, 27 C, typical
     - ≤ 7
     - mA
     - extracted core
     - tt, margin 0.901
     - 6.099 met
     -
     -
     -
     -
   * - input_cap
     - Gate capacitance of the input array at its operating point
     - ≥ 27.5 and ≤ 82.5
     - pF
     - extracted core
     - ss_hot, margin 21
     - 50.14 met
     - 51.63 met
     - 48.49 met
     - 52.73 met
     - 50.97 met
   * - tone_tt
     - Gain of a 1 MHz tone through the antenna capacitance, whole chain from power-up, typical
     - ≥ 4.5 and ≤ 7.5
     - dB
     - extracted core
     - tt, margin 1.22
     - 5.724 met
     -
     -
     -
     -
   * - tone
     - Gain of a 1 MHz tone through the antenna capacitance, whole chain from power-up
     - ≥ 4.5 and ≤ 7.5
     - dB
     - extracted core
     - ss_cold, margin 0.159
     - 5.724 met
     - 4.659 met
     - 4.715 met
     - 6.771 met
     - 6.738 met
   * - model_agreement
     - Model band noise against transistor .noise, absolute difference
     - ≤ 1.5
     - dB
     - model
     - ss_hot, margin 1.5
     - 0.0001906 met
     - 0.0002969 met
     - 0.001019 met
     - 0.0007787 met
     - 0.0007569 met
   * - bias_mismatch
     - Bias current spread under mismatch, sigma over mean
     - ≤ 0.05
     -
     - mismatch samples, extracted core
     - tt, margin 0.0379
     - 0.0121 met (sigma/mean of 20 samples)
     -
     -
     -
     -
   * - out_dc_mismatch
     - Output DC level spread under mismatch, sigma
     - ≤ 0.01
     - V
     - mismatch samples, extracted core
     - tt, margin 0.008
     - 0.002005 met (sigma of 20 samples)
     -
     -
     -
     -
   * - hd3 (stretch)
     - HD3 at 0.3 Vpp output, 1 MHz
     - ≤ -60
     - dBc
     - extracted core
     - tt, margin 17.6
     - -77.63 met
     -
     -
     -
     -
   * - noise_1mhz_typical (stretch)
     - Noise at 1 MHz referred to the antenna EMF, typical goal (.noise)
     - ≤ 7
     - nV/rtHz
     - extracted core
     - tt, margin -0.129
     - 7.129 **missed**
     -
     -
     -
     -
   * - logic_failures
     - Failed checks of the control logic's self-checking bench against its reference model
     - ≤ 0
     -
     - not built
     -
     - not built (signoff/pending)
     -
     -
     -
     -
   * - logic_unknowns
     - Outputs of the control logic that are unknown after reset, in Icarus
     - ≤ 0
     -
     - not built
     -
     - not built (signoff/pending)
     -
     -
     -
     -
   * - flow_violations
     - Routing, antenna and design-rule violations of the control logic after the stock OpenROAD flow
     - ≤ 0
     -
     - not built
     -
     - not built (signoff/pending)
     -
     -
     -
     -
   * - setup_slack_slow
     - Worst setup slack of the routed control logic at the slow corner with a 5 % derate
     - ≥ 0
     - ns
     - not built
     -
     - not built (signoff/pending)
     -
     -
     -
     -
   * - hold_slack_slow
     - Worst hold slack of the routed control logic at the slow corner with a 5 % derate
     - ≥ 0
     - ns
     - not built
     -
     - not built (signoff/pending)
     -
     -
     -
     -
   * - setup_slack_fast
     - Worst setup slack of the routed control logic at the fast corner with a 5 % derate
     - ≥ 0
     - ns
     - not built
     -
     - not built (signoff/pending)
     -
     -
     -
     -
   * - hold_slack_fast
     - Worst hold slack of the routed control logic at the fast corner with a 5 % derate
     - ≥ 0
     - ns
     - not built
     -
     - not built (signoff/pending)
     -
     -
     -
     -
   * - gain_band_min (project)
     - Lowest closed-loop gain from 150 kHz to 1.7 MHz, which the gain row at 1 MHz alone does not bound
     - ≥ 4.5
     - dB
     - extracted core
     - ss_cold, margin 0.163
     - 5.726 met
     - 4.663 met
     - 4.721 met
     - 6.771 met
     - 6.74 met
   * - gain_band_max (project)
     - Highest closed-loop gain from 150 kHz to 1.7 MHz
     - ≤ 7.5
     - dB
     - extracted core
     - ff_cold, margin 0.725
     - 5.734 met
     - 4.68 met
     - 4.737 met
     - 6.775 met
     - 6.745 met
   * - tone_headroom (project)
     - Smallest vds - vdsat of the input, its cascode, the load, its cascode, the follower and its source over the rated 0.3 Vpp output
     - ≥ 0
     - mV
     - extracted core
     - ff_hot, margin 66.1
     - 104.4 met
     - 84.65 met
     - 116.5 met
     - 89.34 met
     - 66.14 met
   * - tone_headroom_low_supply (project), vdd=1.62
     - Smallest of the six tone-bench margins at 1.62 V
     - ≥ 0
     - mV
     - extracted core
     - ff_hot, margin 61.5
     - 102.2 met
     -
     -
     - 77.99 met
     - 61.53 met
   * - tone_source_room (project)
     - vds - vdsat of the follower's source at the worse peak of the rated 0.3 Vpp output. Saturation alone is not enough, because the source's gds and Cgd climb well before the kit's vdsat: with 62 mV at ss, -40 C, 1.62 V and res and cap low, its own distortion set HD3 at -60.6 dBc while tone_headroom was met
     - ≥ 100
     - mV
     - extracted core
     - ss_cold, margin 70.9
     - 559.8 met
     - 170.9 met
     - 436.6 met
     - 676.6 met
     - 860.3 met
   * - tone_level (project)
     - Peak-to-peak output of the tone bench, whose EMF is sized from the gain at each corner, so that its distortion and headroom rows stand at the rated 0.3 Vpp within 3 %
     - ≥ 0.291 and ≤ 0.309
     - V
     - extracted core
     - ss_hot, margin 0.00868
     - 0.2999 met
     - 0.2997 met
     - 0.2997 met
     - 0.3 met
     - 0.2999 met
   * - tone_hd2 (project)
     - HD2 at 0.3 Vpp output, 1 MHz, at every corner. Guards the design's own figures, whose worst is at ff_hot
     - ≤ -50
     - dBc
     - extracted core
     - ff_hot, margin 10.8
     - -67.24 met
     - -66.88 met
     - -63.97 met
     - -70 met
     - -60.82 met
   * - tone_hd3 (project)
     - HD3 at 0.3 Vpp output, 1 MHz, at every corner. Guards the design's own figures, whose worst is at ff_hot
     - ≤ -62
     - dBc
     - extracted core
     - ss_hot, margin 7.42
     - -77.63 met
     - -75.54 met
     - -69.42 met
     - -85.68 met
     - -74.91 met
   * - tone_hd2_low_supply (project), vdd=1.62
     - HD2 at 0.3 Vpp output, 1 MHz, at 1.62 V
     - ≤ -50
     - dBc
     - extracted core
     - ff_hot, margin 21.5
     -
     -
     -
     - -80.4 met
     - -71.5 met
   * - tone_hd3_low_supply (project), vdd=1.62
     - HD3 at 0.3 Vpp output, 1 MHz, at 1.62 V
     - ≤ -62
     - dBc
     - extracted core
     - ff_hot, margin 3.83
     -
     -
     -
     - -81.08 met
     - -65.83 met
   * - supply_rejection (project)
     - Highest gain from vdd to the output from 150 kHz to 1.7 MHz, with the EMF at zero. Guards the design's own figures, whose worst is at ss_cold, against trims of the bias-line filters
     - ≤ -33
     - dB
     - extracted core
     - ss_cold, margin 3.85
     - -39.27 met
     - -36.85 met
     - -38.06 met
     - -40.07 met
     - -39.44 met
   * - supply_rejection_emf (project)
     - The same referred to the EMF: vdd to output over EMF to output, highest from 150 kHz to 1.7 MHz
     - ≤ -38
     - dB
     - extracted core
     - ss_cold, margin 3.51
     - -45 met
     - -41.51 met
     - -42.79 met
     - -46.85 met
     - -46.19 met
   * - supply_current_corners (project)
     - Supply current at every corner, from the transient. The specification's 7 mA holds at tt alone, so these bounds only guard the design's own spread (lowest at ss_cold, highest at ff_hot) against a change in the bias or its mirrors
     - ≥ 3.5 and ≤ 10
     - mA
     - extracted core
     - ss_cold, margin 0.572
     - 6.099 met
     - 4.072 met
     - 6.225 met
     - 6.151 met
     - 8.914 met
   * - out_dc_level (project)
     - Output DC level at every corner, from the transient. The bounds guard the design's own spread (lowest at ff_hot, highest at ss_cold) against a shift of the follower or its source, which would take the room of the load or of the follower's source
     - ≥ 0.7 and ≤ 1.45
     - V
     - extracted core
     - ff_hot, margin 0.139
     - 0.9922 met
     - 1.226 met
     - 0.9167 met
     - 1.07 met
     - 0.839 met
   * - release (project)
     - Fall of the power-on pulse (settle), from the start of a 10 us supply ramp. The bound is the datasheet's promise, which covers the slowest crossing (ss, -40 C, 1.98 V)
     - ≤ 40
     - us
     - extracted core
     - ss_hot, margin 10.5
     - 28.88 met
     - 28.42 met
     - 29.52 met
     - 28.63 met
     - 28.51 met
   * - power_up_recovery (project)
     - Output error 50 us after the end of a 10 us supply ramp from 0 V, against the operating point at full supply
     - ≤ 1
     - %
     - extracted core
     - tt, margin 0.883
     - 0.1174 met
     - 0.01255 met
     - 0.008365 met
     - 0.004028 met
     - 0.005143 met
   * - power_up_mismatch (project)
     - Output error 50 us after the end of a 10 us supply ramp under mismatch, every sample
     - ≤ 1
     - %
     - mismatch samples, extracted core
     - ss_hot, margin 0.99
     -
     -
     - 0.0102 met (worst of 20 samples)
     -
     -
   * - ramp_recovery (project)
     - Output error 50 us after the end of a 1 ms supply ramp from 0 V, against the operating point at full supply
     - ≤ 1
     - %
     - extracted core
     - ff_hot, margin 0.383
     - 0.5059 met
     - 0.2333 met
     - 0.377 met
     - 0.3363 met
     - 0.617 met
   * - ramp_stage_current (project)
     - Stage current (the load's) 200 us after the end of a 1 ms supply ramp from 0 V, against the operating point at full supply. The output reads correct long before, but gm and noise follow this current
     - ≤ 2
     - %
     - extracted core
     - ff_cold, margin 0.707
     - 1.246 met
     - 1.044 met
     - 0.8925 met
     - 1.293 met
     - 1.001 met
   * - ready_release (project)
     - Supply at which the bias block releases the pulse's timing capacitor on a slow rise. The bound keeps 30 mV under the lowest rated supply of 1.62 V, so that the pulse always runs and ends
     - ≤ 1.59
     - V
     - schematic
     - ff_hot, margin 0.0694
     - 1.499 met
     - 1.495 met
     - 1.473 met
     - 1.52 met
     - 1.521 met
   * - ready_release_mismatch (project)
     - The same release under mismatch, every sample
     - ≤ 1.59
     - V
     - mismatch samples, schematic
     - ff_hot, margin 0.0547
     -
     -
     -
     - 1.535 met (worst of 20 samples)
     - 1.535 met (worst of 20 samples)
   * - ready_hysteresis (project)
     - Release less clamp of the bias ready detector on a slow supply sweep. The bounds are the design's: 20 mV or more holds the detector still under 20 mV of supply ripple, and 30 mV or less keeps the clamp above the supply at which the reference sinks leave saturation (32 mV under the clamp at ff_cold, the closest corner)
     - ≥ 20 and ≤ 30
     - mV
     - schematic
     - ff_hot, margin 1.5
     - 24.89 met
     - 23.24 met
     - 24.05 met
     - 24.87 met
     - 28.5 met
   * - ready_hysteresis_mismatch (project)
     - The same hysteresis under mismatch, every sample
     - ≥ 20 and ≤ 30
     - mV
     - mismatch samples, schematic
     - ff_hot, margin 0.726
     -
     - 24.31 met (worst of 20 samples)
     -
     -
     - 29.27 met (worst of 20 samples)
   * - ripple_pulses (project)
     - Number of power-on pulses on a 5 ms supply ramp carrying 20 mV peak-to-peak of 100 kHz ripple, counted as falls of settle above 1 V of supply
     - ≥ 1 and ≤ 1
     -
     - schematic
     - tt, margin 0
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
   * - brownout_recovery (project)
     - Output error 50 us after the supply is back at 1.62 V from a 20 us dip to 0.5 V with 1 us edges, against the operating point at full supply
     - ≤ 1
     - %
     - extracted core
     - tt, margin 0.994
     - 0.005969 met
     - 0.004154 met
     - 0.002758 met
     - 0.005617 met
     - 0.002699 met
   * - brownout_refire (project)
     - The power-on pulse fires again after the 20 us dip to 0.5 V (1 when it does)
     - ≥ 1
     -
     - extracted core
     - tt, margin 0
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
   * - settle_level (project)
     - Distance of settle from vss at the operating point, from the transient
     - ≤ 10
     - mV
     - extracted core
     - ff_hot, margin 9.66
     - 0.1646 met
     - 0.146 met
     - 0.1992 met
     - 0.02942 met
     - 0.3379 met
   * - sink_load_room (project)
     - vds - vdsat of the pload reference sinks in the bias block at the operating point
     - ≥ 0
     - mV
     - extracted core
     - ss_cold, margin 154
     - 322.2 met
     - 153.9 met
     - 181.5 met
     - 469.5 met
     - 471.4 met
   * - sink_follower_room (project)
     - vds - vdsat of the pfol reference sinks in the bias block at the operating point
     - ≥ 0
     - mV
     - extracted core
     - ss_cold, margin 414
     - 674.2 met
     - 413.8 met
     - 587.9 met
     - 772.8 met
     - 936.9 met
   * - sink_cascode_room (project)
     - vds - vdsat of the pcasc reference sink in the bias block at the operating point
     - ≥ 0
     - mV
     - extracted core
     - ss_hot, margin 412
     - 672.6 met
     - 472.3 met
     - 412.1 met
     - 914.8 met
     - 841.9 met
   * - replica_room (project)
     - vds - vdsat of the bias ready detector's replica sink at the operating point
     - ≥ 0
     - mV
     - extracted core
     - ss_hot, margin 23.6
     - 174.6 met
     - 53.79 met
     - 23.64 met
     - 344.9 met
     - 273.5 met
   * - model_agreement_tight (project)
     - The model's band noise against the chain's .noise, within 0.1 dB at every corner. The model is solved on the network that the chain holds from its blocks' own runs, so a gap above a tenth of a dB means a block run or a term has gone wrong, long before the specification's 1.5 dB shows it
     - ≤ 0.1
     - dB
     - model
     - ss_hot, margin 0.099
     - 0.0001906 met
     - 0.0002969 met
     - 0.001019 met
     - 0.0007787 met
     - 0.0007569 met

The model bench runs each block at the corner, builds the model from those runs, and runs the whole chain's own .ac and .noise on the extracted core for comparison (transistors below). Cin is the model's, the number of input units times one unit's Cgg at 1 MHz. The input_cap row gives the same N Cgg from a copy of one unit held at the drawn core's operating point, with the core biased by its own load and bias blocks.

.. list-table:: The noise model against the transistors, by corner
   :header-rows: 1
   :widths: 30 8 8 8 8 8 8

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Noise at 1 MHz, model
     - nV/rtHz
     - 7.127
     - 6.87
     - 8.28
     - 6.245
     - 7.566
   * - Noise at 1 MHz, transistors
     - nV/rtHz
     - 7.129
     - 6.871
     - 8.282
     - 6.246
     - 7.569
   * - Band noise, model
     - uVrms
     - 9.738
     - 9.409
     - 11.15
     - 8.697
     - 10.33
   * - Band noise, transistors
     - uVrms
     - 9.738
     - 9.408
     - 11.15
     - 8.696
     - 10.33
   * - Band noise, model against transistors
     - dB
     - 0.0001906
     - 0.0002969
     - 0.001019
     - 0.0007787
     - 0.0007569
   * - Gain at 1 MHz, model
     - dB
     - 5.734
     - 4.673
     - 4.728
     - 6.781
     - 6.753
   * - Gain at 1 MHz, transistors
     - dB
     - 5.728
     - 4.667
     - 4.723
     - 6.773
     - 6.743
   * - Drain noise factor gamma of an input unit
     -
     - 1.72
     - 1.492
     - 1.81
     - 1.583
     - 1.864
   * - Flicker corner of an input unit
     - kHz
     - 801
     - 952.9
     - 558.1
     - 1301
     - 700.2
   * - Cin = N Cgg, the input units' gate capacitance
     - pF
     - 50.14
     - 51.63
     - 48.49
     - 52.73
     - 50.94
   * - Cw, wiring on the gate node
     - pF
     - 3.177
     - 3.177
     - 3.177
     - 3.177
     - 3.177
   * - Cin at the thermal optimum, (Ca + Cp + Cf + Cw)/3 with the resistor's part
     - pF
     - 28.59
     - 28.9
     - 28.9
     - 28.3
     - 28.3
   * - Cin at the flicker optimum, Ca + Cp + Cf + Cw with the resistor's part
     - pF
     - 85.77
     - 86.71
     - 86.71
     - 84.89
     - 84.89
   * - Cin of least band noise
     - pF
     - 43.6
     - 43.53
     - 39.29
     - 47.71
     - 43.45
