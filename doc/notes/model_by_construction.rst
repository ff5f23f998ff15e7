Model agreement by construction
===============================

The model bench read the band noise within 0.002 to 0.003 dB of the whole chain's .noise at every corner (the sign-off run at commit c85af80, extracted core), but that agreement showed nothing about the model. It took the gate node's capacitance beyond Cin from the drawn core's own gate admittance, with N Cgg, Cf and the Miller part subtracted, and then added N Cgg back. It took the cascodes' transfer as the core's gm over N times one unit's gm. Whatever the unit's Cgg or gm read, the core's own figures came back out. In the review of the drawn core and the model, the unit's Cgg scaled by 1.2 or 0.8 left the band noise at 9.7170 uVrms at tt, a wiring capacitance that came out at -6.79 pF raised no error, and only the width curve's optimum moved (from 55 to 45 or 69 units). The model tests checked an ideal stage alone, with no Miller part and a cascode transfer of 1, so they could not catch it.

Fix
---

The model now evaluates equation (17) of section 4.2 of "Low-Noise Monolithic Amplifier Design: Bipolar versus CMOS" from stated quantities. Each comes from a run of its own block at the chain's operating point, and the chain's .op only biases those runs.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Source
   * - gm, gds, Cgg, Cgd and the drain's capacitance of one unit, gamma and the flicker terms of its drain noise
     - unit deck (one input device copied from the netlist that signoff gives), at the chain's gate voltage and eleven steps around it
   * - N and the cascode count
     - the core's netlist
   * - Ca and Cp
     - bench/model/source.spice
   * - Cf
     - capacitor deck (the core's MIM units alone)
   * - Cw, the gate node's wiring
     - the capacitors on the gate net of the core's netlist and the estimated wire cwire_in of puncap_core
   * - gm, gmb, gds and the capacitances of the cascodes, and their channel noise
     - cascode deck, with each terminal driven in turn
   * - R, the resistor's capacitance to the substrate and the bypass switch's parasitics
     - feedback deck, from its two-port at 1 kHz and its transfer up to 2 MHz
   * - Noise current of the load into so
     - load deck
   * - so's load with the bias lines free, the follower's gain, the cascode gate line's admittance and the bias lines' noise
     - bias deck
   * - Noise of the follower, its source and the output load
     - follower deck

The input array's noise is v_ia² = (4kT gamma gm + K/f^af)/(N gm²), referred to the EMF by (Ca + Cp + Cf + Cin + Cw)/Ca with Cin = N Cgg, where the resistor's and its bypass switch's 0.07 to 0.12 pF on the gate node are counted with Cw. The other sources are referred by solving the node equations of the gate node, the units' drain node dn and so, with the Miller part of Cgd through the drain node's gain, the cascodes' finite gm and gds and their gate on its own line, and the resistor as a uniform RC line whose noise is 4kT Re(Y), which is 4kT/R at low frequency. A negative wiring capacitance is an error. The drawn core's own runs stay in the bench as a bookkeeping check only (the check_core and check_model figures), and every figure of the model is built without them.

Results
-------

`signoff sim signoff/puncap.toml model --corner C` at each corner on the extracted core, at commit 9d177e5:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - error_db
     - 0.0008
     - 0.0003
     - 0.0011
     - 0.0004
     - 0.0013
   * - Band noise, model (uVrms)
     - 9.719
     - 9.395
     - 11.131
     - 8.670
     - 10.241
   * - Band noise, chain (uVrms)
     - 9.720
     - 9.395
     - 11.133
     - 8.670
     - 10.242
   * - Noise at 1 MHz, model (nV/rtHz)
     - 7.132
     - 6.877
     - 8.285
     - 6.245
     - 7.518
   * - Noise at 1 MHz, chain (nV/rtHz)
     - 7.133
     - 6.877
     - 8.286
     - 6.246
     - 7.520
   * - Gain at 1 MHz, model (dB)
     - 5.740
     - 4.666
     - 4.737
     - 6.795
     - 6.803
   * - Gain at 1 MHz, chain (dB)
     - 5.734
     - 4.660
     - 4.733
     - 6.788
     - 6.797

The model now answers to its inputs. From the same tt run (`python3 -m puncap.model_bench --again FOLDER --cgg-scale S`), the unit's Cgg scaled by 1.2 gives 10.408 uVrms (+0.595 dB) and by 0.8 gives 9.031 uVrms (-0.637 dB). Equation (17) with the so-node terms scaled by the same noise gain predicts 10.415 and 9.030 uVrms. The planted fault that shorts eight of the ten resistor units moves the model from 9.719 to 10.134 uVrms at tt and the chain from 9.720 to 10.139 uVrms (a scratch copy of the tree with the patch applied, the same command before and after), and the resistor's line fit then misses its transfer by 0.90 dB, against 0.19 dB without the fault.

The remaining gap is smaller than any term's own error against the chain's per-device .noise (contrib bench at tt, extracted core). The table gives each group at the EMF in nV/rtHz.

.. list-table::
   :header-rows: 1

   * - Group
     - Model, 150 kHz
     - Chain, 150 kHz
     - Model, 1 MHz
     - Chain, 1 MHz
   * - Input array
     - 11.195
     - 11.198
     - 6.717
     - 6.719
   * - Input cascodes
     - 0.782
     - 0.783
     - 0.428
     - 0.429
   * - Feedback resistor
     - 3.971
     - 3.971
     - 0.754
     - 0.754
   * - Load
     - 2.533
     - 2.529
     - 2.079
     - 2.076
   * - Load cascode
     - 0.027
     - 0.038
     - 0.018
     - 0.025
   * - Bias lines, replica and pulse
     - 2.267
     - 2.222
     - 0.358
     - 0.355
   * - Follower
     - 0.474
     - 0.474
     - 0.461
     - 0.463
   * - Follower source
     - 0.647
     - 0.646
     - 0.575
     - 0.577

The bias group is 2 % high at 150 kHz because the model adds the lines' noise at so, at the output and on the cascode gate in power, while the same devices drive all three. The load cascode reads low because the load deck holds pcasc, which moves a little in the chain. Both are under 0.1 % of the noise power.
