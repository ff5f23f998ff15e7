.. Written by tools/datasheet.py (make datasheet) from the run: signoff run signoff/puncap.toml (SIGNOFF PASS), results in /tmp/ci_clone/build/signoff/puncap/spec, values.csv of 2026-12-25 08:56 UTC, commit c85af80.
   Run make datasheet again rather than editing this file.

Every figure here comes from one run: signoff run signoff/puncap.toml (SIGNOFF PASS), results in /tmp/ci_clone/build/signoff/puncap/spec, values.csv of 2026-12-25 08:56 UTC, commit c85af80. Source names the circuit behind each row. Extracted core means the drawn input core from its extraction with the other blocks on their schematics. Note that values.csv labels these rows schematic, because signoff calls a run schematic while any of its cells is. Model means the Python noise model, compared with the transistors of the same corner. Mismatch samples are fixed seeds at the typical corner. Noise figures come from .noise only. A stretch row gates nothing, and a missed figure is printed in bold. Rows marked project are the project's own, and the others are the specification's.

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res high, cap high), ss_hot (ss, 1.62 V, 105 C, res high, cap high), ff_cold (ff, 1.98 V, -40 C, res low, cap low), ff_hot (ff, 1.98 V, 105 C, res low, cap low).

.. list-table:: Rows of the specification and the project, by corner
   :header-rows: 1
   :widths: 14 26 9 6 9 8 8 8 8 8

   * - Row
     - Description
     - Limit
     - Unit
     - Source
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
     - 7.133 met
     - 6.877 met
     - 8.286 met
     - 6.246 met
     - 7.52 met
   * - noise_band
     - Integrated noise from 150 kHz to 1.7 MHz referred to the antenna EMF (.noise)
     - ≤ 15
     - uVrms
     - extracted core
     - 9.719 met
     - 9.394 met
     - 11.13 met
     - 8.67 met
     - 10.24 met
   * - gain
     - Closed-loop gain at 1 MHz, antenna EMF to output
     - ≥ 4.5 and ≤ 7.5
     - dB
     - extracted core
     - 5.734 met
     - 4.66 met
     - 4.733 met
     - 6.788 met
     - 6.797 met
   * - flatness
     - Gain flatness from 150 kHz to 1.7 MHz
     - ≤ 0.5
     - dB
     - extracted core
     - 0.01515 met
     - 0.0244 met
     - 0.023 met
     - 0.006622 met
     - 0.006319 met
   * - hp_corner
     - High-pass corner set by the feedback network
     - ≤ 20
     - kHz
     - extracted core
     - 3.919 met
     - 3.259 met
     - 3.027 met
     - 5.16 met
     - 4.784 met
   * - phase_margin
     - Loop phase margin
     - ≥ 50
     - deg
     - extracted core
     - 67.14 met
     - 69.43 met
     - 67.49 met
     - 66.37 met
     - 65.69 met
   * - bias_settle
     - Bias current error 20 us after a 10 us supply ramp
     - ≤ 10
     - %
     - extracted core
     - 0.02288 met
     - 0.0699 met
     - 0.05236 met
     - 0.005198 met
     - 0.01432 met
   * - supply_current
     - Supply current at 1.8 V, 27 C, typical
     - ≤ 7
     - mA
     - extracted core
     - 6.083 met
     -
     -
     -
     -
   * - input_cap
     - Gate capacitance of the input array at its operating point
     - ≥ 27.5 and ≤ 82.5
     - pF
     - extracted core
     - 58.98 met
     - 57.99 met
     - 56.51 met
     - 62.91 met
     - 65.15 met
   * - tone_tt
     - Gain of a 1 MHz tone through the antenna capacitance, whole chain from power-up, typical
     - ≥ 4.5 and ≤ 7.5
     - dB
     - extracted core
     - 5.731 met
     -
     -
     -
     -
   * - tone
     - Gain of a 1 MHz tone through the antenna capacitance, whole chain from power-up
     - ≥ 4.5 and ≤ 7.5
     - dB
     - extracted core
     - 5.731 met
     - 4.651 met
     - 4.722 met
     - 6.785 met
     - 6.772 met
   * - model_agreement
     - Model band noise against transistor .noise, absolute difference
     - ≤ 1.5
     - dB
     - model
     - 0.00257 met
     - 0.002717 met
     - 0.002156 met
     - 0.003008 met
     - 0.00181 met
   * - bias_mismatch
     - Bias current spread under mismatch, sigma over mean
     - ≤ 0.05
     -
     - mismatch samples, extracted core
     - 0.01248 met (sigma/mean of 20 samples)
     -
     -
     -
     -
   * - out_dc_mismatch
     - Output DC level spread under mismatch, sigma
     - ≤ 0.01
     - V
     - mismatch samples, extracted core
     - 0.001681 met (sigma of 20 samples)
     -
     -
     -
     -
   * - hd3 (stretch)
     - HD3 at 0.3 Vpp output, 1 MHz
     - ≤ -60
     - dBc
     - extracted core
     - -79.5 met
     -
     -
     -
     -
   * - noise_1mhz_typical (stretch)
     - Noise at 1 MHz referred to the antenna EMF, typical goal (.noise)
     - ≤ 7
     - nV/rtHz
     - extracted core
     - 7.133 **missed**
     -
     -
     -
     -
   * - gain_band_min (project)
     - Lowest closed-loop gain from 150 kHz to 1.7 MHz, which the gain row at 1 MHz alone does not bound
     - ≥ 4.5
     - dB
     - extracted core
     - 5.728 met
     - 4.651 met
     - 4.726 met
     - 6.784 met
     - 6.794 met
   * - gain_band_max (project)
     - Highest closed-loop gain from 150 kHz to 1.7 MHz
     - ≤ 7.5
     - dB
     - extracted core
     - 5.743 met
     - 4.676 met
     - 4.749 met
     - 6.79 met
     - 6.8 met
   * - tone_headroom (project)
     - Smallest vds - vdsat of the input, its cascode, the load, its cascode, the follower and its source over the rated 0.3 Vpp output
     - ≥ 0
     - mV
     - extracted core
     - 102.2 met
     - 82.18 met
     - 121.9 met
     - 85.7 met
     - 49 met
   * - tone_headroom_low_supply (project), vdd=1.62
     - Smallest of the six tone-bench margins at 1.62 V
     - ≥ 0
     - mV
     - extracted core
     - 99.96 met
     -
     -
     - 81.52 met
     - 55.92 met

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
     - 7.13
     - 6.874
     - 8.283
     - 6.243
     - 7.518
   * - Noise at 1 MHz, transistors
     - nV/rtHz
     - 7.133
     - 6.877
     - 8.286
     - 6.246
     - 7.52
   * - Band noise, model
     - uVrms
     - 9.717
     - 9.392
     - 11.13
     - 8.667
     - 10.24
   * - Band noise, transistors
     - uVrms
     - 9.72
     - 9.395
     - 11.13
     - 8.67
     - 10.24
   * - Band noise, model against transistors
     - dB
     - 0.00257
     - 0.002717
     - 0.002156
     - 0.003008
     - 0.00181
   * - Gain at 1 MHz, model
     - dB
     - 5.773
     - 4.703
     - 4.766
     - 6.838
     - 6.84
   * - Gain at 1 MHz, transistors
     - dB
     - 5.734
     - 4.66
     - 4.733
     - 6.788
     - 6.797
   * - Drain noise factor gamma of an input unit
     -
     - 1.718
     - 1.49
     - 1.814
     - 1.58
     - 1.905
   * - Flicker corner of an input unit
     - kHz
     - 800.2
     - 951.5
     - 559.8
     - 1298
     - 730.6
   * - Cin, input units' gate capacitance
     - pF
     - 50.2
     - 51.74
     - 48.37
     - 52.86
     - 49.45
   * - Cin at the thermal optimum, (Ca + Cp + Cf)/3
     - pF
     - 28.59
     - 28.89
     - 28.89
     - 28.3
     - 28.3
   * - Cin at the flicker optimum, Ca + Cp + Cf
     - pF
     - 85.76
     - 86.68
     - 86.68
     - 84.89
     - 84.9
   * - Cin of least band noise
     - pF
     - 43.68
     - 43.51
     - 38.64
     - 48.02
     - 43.15
