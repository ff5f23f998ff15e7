.. Written by tools/datasheet.py (make datasheet) from the run: signoff run signoff/puncap.toml (SIGNOFF PASS) at commit 0aa5972, values.csv of 2026-12-25 15:06 UTC.
   Run make datasheet again rather than editing this file.

Every figure here comes from one run: signoff run signoff/puncap.toml (SIGNOFF PASS) at commit 0aa5972, values.csv of 2026-12-25 15:06 UTC. Source names the circuit behind each row. Extracted core means the drawn input core from its extraction with the other blocks on their schematics. Note that values.csv labels these rows schematic, because signoff calls a run schematic while any of its cells is. Model means the Python noise model, compared with the transistors of the same corner. Mismatch samples are fixed seeds at the typical corner. Noise figures come from .noise only. A stretch row gates nothing, and a missed figure is printed in bold. Worst corner names the corner of least margin to the row's limits, with that margin in the row's unit. Rows marked project are the project's own, and the others are the specification's.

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
     - ss_hot, margin 1.71
     - 7.132 met
     - 6.874 met
     - 8.29 met
     - 6.245 met
     - 7.612 met
   * - noise_band
     - Integrated noise from 150 kHz to 1.7 MHz referred to the antenna EMF (.noise)
     - ≤ 15
     - uVrms
     - extracted core
     - ss_hot, margin 3.87
     - 9.718 met
     - 9.391 met
     - 11.13 met
     - 8.668 met
     - 10.34 met
   * - gain
     - Closed-loop gain at 1 MHz, antenna EMF to output
     - ≥ 4.5 and ≤ 7.5
     - dB
     - extracted core
     - ss_cold, margin 0.164
     - 5.736 met
     - 4.664 met
     - 4.728 met
     - 6.793 met
     - 6.701 met
   * - flatness
     - Gain flatness from 150 kHz to 1.7 MHz
     - ≤ 0.5
     - dB
     - extracted core
     - ss_cold, margin 0.476
     - 0.01409 met
     - 0.02357 met
     - 0.02144 met
     - 0.005899 met
     - 0.00425 met
   * - hp_corner
     - High-pass corner set by the feedback network
     - ≤ 20
     - kHz
     - extracted core
     - ff_cold, margin 14.8
     - 3.92 met
     - 3.26 met
     - 3.026 met
     - 5.163 met
     - 4.729 met
   * - phase_margin
     - Loop phase margin
     - ≥ 50
     - deg
     - extracted core
     - ff_hot, margin 14.4
     - 66.33 met
     - 68.81 met
     - 66.53 met
     - 65.65 met
     - 64.44 met
   * - bias_settle
     - Bias current error 20 us after a 10 us supply ramp
     - ≤ 10
     - %
     - extracted core
     - ss_cold, margin 9.93
     - 0.02539 met
     - 0.07379 met
     - 0.05291 met
     - 0.006996 met
     - 0.01439 met
   * - supply_current
     - Supply current at 1.8 V, 27 C, typical
     - ≤ 7
     - mA
     - extracted core
     - tt, margin 0.907
     - 6.093 met
     -
     -
     -
     -
   * - input_cap
     - Gate capacitance of the input array at its operating point
     - ≥ 27.5 and ≤ 82.5
     - pF
     - extracted core
     - ff_hot, margin 11.6
     - 58.78 met
     - 57.86 met
     - 57.13 met
     - 62.43 met
     - 70.95 met
   * - tone_tt
     - Gain of a 1 MHz tone through the antenna capacitance, whole chain from power-up, typical
     - ≥ 4.5 and ≤ 7.5
     - dB
     - extracted core
     - tt, margin 1.23
     - 5.733 met
     -
     -
     -
     -
   * - tone
     - Gain of a 1 MHz tone through the antenna capacitance, whole chain from power-up
     - ≥ 4.5 and ≤ 7.5
     - dB
     - extracted core
     - ss_cold, margin 0.151
     - 5.733 met
     - 4.651 met
     - 4.719 met
     - 6.791 met
     - 6.688 met
   * - model_agreement
     - Model band noise against transistor .noise, absolute difference
     - ≤ 1.5
     - dB
     - model
     - ss_hot, margin 1.5
     - 0.0008731 met
     - 0.0002218 met
     - 0.001128 met
     - 0.0004774 met
     - 0.0002608 met
   * - bias_mismatch
     - Bias current spread under mismatch, sigma over mean
     - ≤ 0.05
     -
     - mismatch samples, extracted core
     - tt, margin 0.038
     - 0.012 met (sigma/mean of 20 samples)
     -
     -
     -
     -
   * - out_dc_mismatch
     - Output DC level spread under mismatch, sigma
     - ≤ 0.01
     - V
     - mismatch samples, extracted core
     - tt, margin 0.00811
     - 0.00189 met (sigma of 20 samples)
     -
     -
     -
     -
   * - hd3 (stretch)
     - HD3 at 0.3 Vpp output, 1 MHz
     - ≤ -60
     - dBc
     - extracted core
     - tt, margin 18.6
     - -78.55 met
     -
     -
     -
     -
   * - noise_1mhz_typical (stretch)
     - Noise at 1 MHz referred to the antenna EMF, typical goal (.noise)
     - ≤ 7
     - nV/rtHz
     - extracted core
     - tt, margin -0.132
     - 7.132 **missed**
     -
     -
     -
     -
   * - gain_band_min (project)
     - Lowest closed-loop gain from 150 kHz to 1.7 MHz, which the gain row at 1 MHz alone does not bound
     - ≥ 4.5
     - dB
     - extracted core
     - ss_cold, margin 0.156
     - 5.731 met
     - 4.656 met
     - 4.723 met
     - 6.789 met
     - 6.699 met
   * - gain_band_max (project)
     - Highest closed-loop gain from 150 kHz to 1.7 MHz
     - ≤ 7.5
     - dB
     - extracted core
     - ff_cold, margin 0.705
     - 5.745 met
     - 4.679 met
     - 4.744 met
     - 6.795 met
     - 6.703 met
   * - tone_headroom (project)
     - Smallest vds - vdsat of the input, its cascode, the load, its cascode, the follower and its source over the rated 0.3 Vpp output
     - ≥ 0
     - mV
     - extracted core
     - ff_hot, margin 51.1
     - 104.5 met
     - 85.15 met
     - 111.7 met
     - 89.9 met
     - 51.13 met
   * - tone_headroom_low_supply (project), vdd=1.62
     - Smallest of the six tone-bench margins at 1.62 V
     - ≥ 0
     - mV
     - extracted core
     - ff_hot, margin 50.6
     - 102.3 met
     -
     -
     - 85.53 met
     - 50.6 met
   * - tone_level (project)
     - Peak-to-peak output of the tone bench, whose EMF is sized from the gain at each corner, so that its distortion and headroom rows stand at the rated 0.3 Vpp within 3 %
     - ≥ 0.291 and ≤ 0.309
     - V
     - extracted core
     - ss_cold, margin 0.00846
     - 0.2999 met
     - 0.2995 met
     - 0.2996 met
     - 0.3001 met
     - 0.2996 met
   * - tone_hd2 (project)
     - HD2 at 0.3 Vpp output, 1 MHz, at every corner. Guards the design's own figures, whose worst is at ff_hot
     - ≤ -50
     - dBc
     - extracted core
     - ff_hot, margin 3.57
     - -70.91 met
     - -57.41 met
     - -65.62 met
     - -74.62 met
     - -53.57 met
   * - tone_hd3 (project)
     - HD3 at 0.3 Vpp output, 1 MHz, at every corner. Guards the design's own figures, whose worst is at ff_hot
     - ≤ -62
     - dBc
     - extracted core
     - ff_hot, margin 3.8
     - -78.55 met
     - -67.02 met
     - -67.56 met
     - -85.89 met
     - -65.8 met
   * - supply_rejection (project)
     - Highest gain from vdd to the output from 150 kHz to 1.7 MHz, with the EMF at zero. Guards the design's own figures, whose worst is at ss_cold, against trims of the bias-line filters
     - ≤ -33
     - dB
     - extracted core
     - ss_cold, margin 2.56
     - -38.74 met
     - -35.56 met
     - -37.94 met
     - -39.06 met
     - -39.26 met
   * - supply_rejection_emf (project)
     - The same referred to the EMF: vdd to output over EMF to output, highest from 150 kHz to 1.7 MHz
     - ≤ -38
     - dB
     - extracted core
     - ss_cold, margin 2.24
     - -44.48 met
     - -40.24 met
     - -42.69 met
     - -45.85 met
     - -45.96 met
   * - supply_current_corners (project)
     - Supply current at every corner, from the transient. The specification's 7 mA holds at tt alone, so these bounds only guard the design's own spread (lowest at ss_cold, highest at ff_hot) against a change in the bias or its mirrors
     - ≥ 3.5 and ≤ 10
     - mA
     - extracted core
     - ss_cold, margin 0.567
     - 6.093 met
     - 4.067 met
     - 6.22 met
     - 6.143 met
     - 8.908 met
   * - out_dc_level (project)
     - Output DC level at every corner, from the transient. The bounds guard the design's own spread (lowest at ff_hot, highest at ss_cold) against a shift of the follower or its source, which would take the room of the load or of the follower's source
     - ≥ 0.7 and ≤ 1.45
     - V
     - extracted core
     - ff_hot, margin 0.132
     - 1.066 met
     - 1.296 met
     - 0.9741 met
     - 1.147 met
     - 0.8315 met
   * - release (project)
     - Fall of the power-on pulse (settle), from the start of a 10 us supply ramp. The bound is the datasheet's promise, which covers the slowest crossing (ss, -40 C, 1.98 V)
     - ≤ 40
     - us
     - extracted core
     - ss_hot, margin 10.8
     - 28.67 met
     - 28.24 met
     - 29.19 met
     - 28.51 met
     - 28.28 met
   * - power_up_recovery (project)
     - Output error 50 us after the end of a 10 us supply ramp from 0 V, against the operating point at full supply
     - ≤ 1
     - %
     - extracted core
     - ss_cold, margin 0.992
     - 0.006802 met
     - 0.007514 met
     - 0.004514 met
     - 0.006314 met
     - 0.006075 met
   * - power_up_mismatch (project)
     - Output error 50 us after the end of a 10 us supply ramp under mismatch, every sample
     - ≤ 1
     - %
     - mismatch samples, extracted core
     - ss_hot, margin 0.995
     -
     -
     - 0.005293 met (worst of 20 samples)
     -
     -
   * - ramp_recovery (project)
     - Output error 50 us after the end of a 1 ms supply ramp from 0 V, against the operating point at full supply
     - ≤ 1
     - %
     - extracted core
     - ss_hot, margin 0.896
     - 0.01891 met
     - 0.004968 met
     - 0.104 met
     - 0.09235 met
     - 0.07116 met
   * - brownout_recovery (project)
     - Output error 50 us after the supply is back at 1.62 V from a 20 us dip to 0.5 V with 1 us edges, against the operating point at full supply
     - ≤ 1
     - %
     - extracted core
     - ff_cold, margin 0.994
     - 0.005676 met
     - 0.004814 met
     - 0.003221 met
     - 0.005965 met
     - 0.005341 met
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
     - ff_hot, margin 9.68
     - 0.1456 met
     - 0.1264 met
     - 0.1814 met
     - 0.007628 met
     - 0.3168 met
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
     - ss_hot, margin 343
     - 611.7 met
     - 425.9 met
     - 342.5 met
     - 863 met
     - 762.3 met
   * - replica_room (project)
     - vds - vdsat of the bias ready detector's replica sink at the operating point
     - ≥ 0
     - mV
     - extracted core
     - ss_cold, margin 117
     - 270.1 met
     - 117.3 met
     - 124.9 met
     - 423.2 met
     - 402.8 met

The model bench runs each block at the corner, builds the model from those runs, and runs the whole chain's own .ac and .noise on the extracted core for comparison (transistors below). Cin is the model's, the number of input units times one unit's Cgg at 1 MHz. The input_cap row measures the drawn core as a whole at its gate net, which adds the Miller part (the drain node swings with the gate through Cgd) and the wiring, so it reads higher.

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
     - 7.131
     - 6.874
     - 8.288
     - 6.243
     - 7.61
   * - Noise at 1 MHz, transistors
     - nV/rtHz
     - 7.132
     - 6.874
     - 8.29
     - 6.245
     - 7.612
   * - Band noise, model
     - uVrms
     - 9.718
     - 9.392
     - 11.13
     - 8.668
     - 10.34
   * - Band noise, transistors
     - uVrms
     - 9.719
     - 9.392
     - 11.14
     - 8.669
     - 10.35
   * - Band noise, model against transistors
     - dB
     - 0.0008731
     - 0.0002218
     - 0.001128
     - 0.0004774
     - 0.0002608
   * - Gain at 1 MHz, model
     - dB
     - 5.742
     - 4.669
     - 4.733
     - 6.8
     - 6.713
   * - Gain at 1 MHz, transistors
     - dB
     - 5.736
     - 4.664
     - 4.728
     - 6.793
     - 6.701
   * - Drain noise factor gamma of an input unit
     -
     - 1.72
     - 1.493
     - 1.807
     - 1.583
     - 1.852
   * - Flicker corner of an input unit
     - kHz
     - 801.1
     - 953.4
     - 557.1
     - 1302
     - 687.1
   * - Cin = N Cgg, the input units' gate capacitance
     - pF
     - 50.14
     - 51.61
     - 48.57
     - 52.71
     - 51.59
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
     - 28.29
     - 28.29
   * - Cin at the flicker optimum, Ca + Cp + Cf + Cw with the resistor's part
     - pF
     - 85.77
     - 86.71
     - 86.71
     - 84.88
     - 84.88
   * - Cin of least band noise
     - pF
     - 43.71
     - 43.66
     - 39.34
     - 47.91
     - 44.16
