Design review
=============

The plan was reviewed before design by reading the specification, the limits, the plan, the reference paper and the kit's model cards, with hand calculation (R1 to R11). A second reading of the plan found four more cases (S1 to S4). After the first transistor cut, the changed plan was given with the specification alone to a reviewer who had no part in it (C1 to C4). Runs of the whole circuit on a clean clone found four more cases (F1 to F4), the crossing runs two (X1 and X2) and the drawn core one (L1). The plan changed again when the cascode gate replica left the drawn cell, and that plan was given with the specification alone to another reviewer who had no part in it (P1 and P2). The model bench's first runs and the width sweep found three more (M1 to M3). The landed project was then re-run on a clean clone and read for the model against its equations, the datasheet as a new user reads it, the drawn core's layout and stress cases on the whole chain (M1, S1 to S3, D1 to D5, L1 to L5, O1, and P1 to P5 for the work planned from them). The power-on pulse, the cascode gate replica and the rated output changed in answer, and the changed plan was given with the specification alone to a reviewer who had no part in it (N1 onwards). The project was then re-run and read once more for the model's honesty, supply events and distortion (M2, M3, S4, S5, D6 to D8, E1 and C1 of the section "Review of the model that predicts and the rows at every corner"), and the plan changed in answer was given with the specification alone to another reviewer who had no part in it (V1 to V4). Identifiers count within their own section, so cite one with its section. Each finding is listed with its failing case, its severity, the fix or the reason for none, and the test or run that covers it.

In the plan review table and in the sections from the review of the drawn core on, a figure in the last column comes from the sign-off run ``signoff run signoff/puncap.toml`` at all five corners that the README's results table was typed from, unless the row says otherwise. The other sections give the figures of the runs at the time of each finding. That run simulates the drawn core from its extraction and the other blocks from their schematics. Noise figures come from ``.noise`` only.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figure
   * - R1
     - serious
     - The noise budget used textbook figures. The kit's nfet_01v8 has thermal noise of 1.6 to 2 times 4kT gm and about twice the assumed flicker, so at 3 mA ss_hot reached 11 nV/rtHz.
     - The input runs at 5 mA (5.03 mA at tt, 64 units of 140/1 um, gm/ID 18.9, 95 mS). Sizes come from ``make tables``, which gives gamma 1.68 to 2.0 and 5.0e-8 V/rtHz·um of gate flicker at 1 MHz for nfet_01v8 at L = 1 um, tt.
     - noise bench: 7.13 nV/rtHz at tt, 8.29 at ss_hot (limit 10); band 9.72 and 11.13 uVrms. The contrib bench (``make contributions``) gives 6.72 nV/rtHz at 1 MHz for the input array at tt, against 7.0 by hand from the tables (gamma 1.75, flicker 0.53 nV/rtHz at the gate, noise gain 9.2).
   * - R2
     - serious
     - A cascode gate at VGS_in would leave the input no VDS.
     - The cascode gate comes from a replica in puncap_cascode_bias: 80 uA of iref through a res_high_po shift of 6 and 4 squares into four input units, with an lvt pfet limiter across the 6 squares that takes part of the current at hot corners. The replica node feeds the cascode gates through a 1 MOhm filter with 360 pF.
     - tone bench at a true 0.3 Vpp, every corner: input 51 to 112 mV and cascode 113 to 305 mV of vds - vdsat at the worse peak, read from probe fingers driven by the extracted core's nets. The smallest is 51 mV (input, ff_hot).
   * - R3
     - serious
     - Through R alone the input node needs 100 to 180 us to reach VGS_in after power-up.
     - puncap_settle holds settle high until the bias core has charged its timing capacitor, which the bias block's ready detector holds at vss while the references are out of saturation. The bypasses make the input a diode and short every filter resistor meanwhile. settle falls 28.2 to 29.2 us after the start of a 10 us ramp (row release).
     - startup bench, every corner: worse of core and stage current error at 30 us against the full-supply .op, 0.074 % at most (limit 10 %), and the output within 0.0075 % 50 us after the ramp (row power_up_recovery). The tone and dc benches fail unless so moves under 1 mV in 10 us, lies within 2 mV of its .op value, and the output lies within 0.5 % of its own.
   * - R4
     - serious
     - Unfiltered bias lines put 10 to 20 nV/rtHz on the load and the follower source.
     - Three lines (pload, pcasc, pfol), each with 3.7 MOhm and 61 to 244 pF of lvt gate capacitance and its own settle bypass. The cascode gate has its own 1 MOhm filter with 360 pF.
     - contrib bench (``make contributions``): bias core, mirrors, filters and ready detector 2.21 nV/rtHz at 150 kHz and 0.35 at 1 MHz at tt (2.35 and 0.40 at ss_hot); follower source 0.65 and 0.58 (0.79 and 0.72). startup bench above for the filtered lines.
   * - R5
     - serious
     - The top of the stack at ss_cold and 1.62 V left the load's line at 0 to 0.1 V and the follower's source without room.
     - Input at gm/ID 19, follower 32 lvt units of 500/1.5 um in their own n-well at 0.4 to 1.2 mA, load near 0.34 V of VDsat with a replica-set cascode gate, every headroom checked at that corner's own current.
     - tone bench at a true 0.3 Vpp, every corner, project row tone_headroom (0 mV or more): smallest 51 mV (input, ff_hot), follower source 101 mV at ss_cold. Crossings: see the page "Crossing corners".
   * - R6
     - serious
     - A single injection at the capacitor's top plate cannot measure the phase margin.
     - The loop bench breaks puncap_core between so and fb with a 0 V and a 0 A source (double injection). Its post fails when the loop gain is not positive and real at the first point or does not cross 0 dB.
     - loop bench, every corner: 64.4 to 68.8 degrees. The comparison with single injections and with the ac bench's peaking has not been run.
   * - R7
     - serious (model)
     - A model applying 4kT(2/3)gm reads the band noise 1.5 to 1.7 dB low.
     - The model takes gamma, the flicker level and its slope from a .noise run of one input unit at the chain's operating point, and every other term from its block's own runs (puncap/model.py, the model bench). A test checks that doubling gamma moves the thermal part of the band noise by exactly 3 dB.
     - Closed. model bench: gamma 1.72 at tt and 1.81 at ss_hot, and the band noise within 0.0011 dB of the whole chain's .noise at every corner (model_agreement, limit 1.5 dB). With gamma set to 2/3 and every other term kept, the block runs gave a band noise 1.24 dB low at tt and 1.52 dB low at ss_hot, with the model before it was rebuilt from stated quantities (not repeated).
   * - R8
     - minor
     - With 1.5 MOhm the high-pass corner reaches 19.6 kHz at ff_cold.
     - R is 5.0 MOhm (10 units of res_high_po 0.35/538 um).
     - ac bench: 5.16 kHz at ff_cold, 3.03 to 5.16 kHz over the corners (limit 20).
   * - R9
     - minor
     - At cap high the ideal gain is 4.9 to 5.0 dB, and the losses can take it to 4.6 dB.
     - Cf from four 30.5 um MIM squares, follower loss cut by a large pfol line capacitance, and the stage's output resistance raised (F2).
     - ac bench 4.664 dB and tone bench 4.651 dB at ss_cold (limit 4.5); 6.79 dB at ff_cold (limit 7.5).
   * - R10
     - minor
     - The follower's gate-drain overlap lowers the unity-gain frequency at ss_hot.
     - Counted by simulation, not by estimate.
     - loop bench: 28.7 MHz and 66.5 degrees at ss_hot, with the 32 follower units and the extracted core.
   * - R11
     - minor
     - About 78 ngspice runs might not fit the CI time.
     - 64 unit instances, and the start-up fault on the short startup bench. The tone bench keeps its 4 ns step from power-up (note "Tone bench step"). The extracted core's fingers are gathered into the schematic's 88 units before simulation, because one device a finger took a tone run from 20 s to 8.5 min (note "Extracted core in the full-chain benches").
     - The timed CI run is recorded in the README.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figure
   * - S1
     - serious
     - At ff_hot a low VGS_in leaves the cascode out of saturation at the trough, and no row holds the margins.
     - The input is at L = 1 um (VGS_in 0.590 V at ff_hot from an .op print of the ac bench), and the replica shift was set so that both devices keep 50 mV or more. The project row tone_headroom holds the smallest margin of six devices at 0 mV or more at every corner.
     - Fixed. tone bench: 49 mV for the cascode and 123 mV for the input at ff_hot.
   * - S2
     - serious
     - A start-up error taken against the end of a run that has not settled reads 9 % where the true error is 20 %.
     - The startup bench takes its references from an .op at full supply with settle low. The dc and tone benches compare so with its .op value too (within 2 mV) as well as checking its drift.
     - Fixed. startup, dc and tone benches, every corner.
   * - S3
     - serious
     - One pbias line cannot give the load 0.3 V of overdrive and the follower source 0.1 V.
     - The follower source has its own filtered line pfol, from its own reference (pfet_01v8 80/1 um at 30 uA), with its own bypass.
     - Fixed. tone bench: the source keeps 123 to 855 mV, the load 105 to 185 mV.
   * - S4
     - serious
     - The extracted-netlist rows sit in a configuration that judges schematics.
     - The drawn core is simulated from its extraction in every bench of signoff/puncap.toml. The ac, noise and loop benches probe a unit that only the extracted core has, so a run on the schematic is void.
     - Fixed. noise_1mhz, noise_band and phase_margin are met on the extracted core at every corner. values.csv labels them schematic because the other blocks are schematic (pending, tool: extracted_label).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figure
   * - C1
     - serious
     - The first cut built Cf as 7.2 pF to centre the gain, where the specification states 7.5 pF. With 7.5 pF the ss_cold gain fell to 4.50 dB.
     - Cf is 7.5 pF again. The losses were cut instead: the pfol line went from 26 to 122 pF (the source's Cgd had moved the line with out) and the cascode gate decoupling from 60 to 120 pF.
     - Fixed. ac bench 4.660 dB and tone bench 4.651 dB at ss_cold on the extracted core.
   * - C2
     - serious
     - The follower runs at VSG 0.70 V at ss_cold, so its source keeps only about 30 to 50 mV at the positive peak. At the crossing ss, -40 C, 1.62 V with res and cap low the bias current is 1.3 to 1.65 times higher, and a hand estimate gives -2 to -31 mV there.
     - The follower current went from 1.2 to 0.8 mA at tt, and the follower from 16 to 32 units after the crossing runs (X1).
     - Fixed. tone bench: 123 mV at ss_cold. Crossings: 49.6 mV at ss, -40 C, 1.62 V with res and cap low.
   * - C3
     - minor
     - The gate-line filter capacitors were 26 pF each, not 60 pF, so R·C² was 2.6e-15 F²·Ohm.
     - 8 lvt gates of 1000 um² on pload and pcasc (61 pF), 32 on pfol (244 pF).
     - Fixed. contrib bench: bias group 2.22 nV/rtHz at 150 kHz at tt, down from 3.63 in the first cut with 26 pF filters.
   * - C4
     - minor
     - The noise budget was not updated for Cin of 52 to 58 pF and the built Cf. The hand estimate at ss_hot rose to 9.4 nV/rtHz and 14.6 uVrms.
     - The rows are judged by .noise on the built circuit.
     - Fixed by simulation. noise bench at ss_hot: 8.29 nV/rtHz and 11.13 uVrms.

Runs of the whole circuit
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figure
   * - F1
     - serious
     - At ff, 105 C and 1.62 V the load cascode kept 3.1 mV of vds - vdsat at the positive peak (HD3 -58.6 dBc), where the five corners gave it 96 mV or more. Four lvt cascodes at 6.9 mA reached 0.29 V of VDsat.
     - Eight cascode units, and the pcasc replica copy from 4 to 8 um so that the load's VSD stays (note "Load cascode at the fast, hot, low-supply case").
     - Project row tone_headroom_low_supply (tone bench at 1.62 V at tt, ff_cold and ff_hot): 55.9 mV at ff_hot, where the load cascode keeps 69 mV and the input cascode is the smallest. HD3 there is -57.6 dBc and follows the input cascode's room; HD3 is a stretch row at tt alone (-79.5 dBc).
   * - F2
     - serious
     - The gain at ss_cold was 4.61 dB (ac) and 4.59 dB (tone), 0.09 to 0.11 dB above the limit, and 75 fF of extracted coupling from the gate line to so or fb would cost 0.09 dB.
     - The input cascodes at L = 1 um, the cascode gate decoupling from 120 to 360 pF with a replica of four units so that it charges within the power-on pulse, the pfol line from 122 to 244 pF, and the follower from 16 to 32 units (notes "Gain loss at ss_cold" and "Cascode gate settling with 360 pF"). The gate line runs between a vss trunk and the array, and each MIM top plate is contacted at one corner so that no met4 lies over the fb plate.
     - ac bench at ss_cold on the extracted core: 4.660 dB (the aim was 4.65), tone bench 4.651 dB, project row gain_band_min 4.651 dB. Magic extracts no gate-so coupling and 1.7 fF of gate-fb coupling.
   * - F3
     - minor
     - puncap_input held the cascode gate replica, its filter, 120 pF of decoupling and the bypass switch beside the core, so the drawn cell was not the core.
     - The replica, filter, decoupling and switch are a schematic cell of their own, puncap_cascode_bias (iref settle_n ncg vss). The changed plan was reviewed (P1 and P2).
     - signoff run signoff/puncap_input.toml: LVS match of the drawn core against circuit/puncap_input.sp, DRC clean in both decks, SIGNOFF PASS.
   * - F4
     - minor
     - On a fresh machine make test stopped at No module named pytest.
     - tools/setup.sh installs make and patch from Debian where they are missing and the packages of requirements.txt from PyPI. make and make test call it first, and .ci/run calls it too.
     - .ci/run on a clean clone with an empty HOME (README, continuous integration).

Crossings
---------

Each bench ran once at the four crossings (``make crossings``, page "Crossing corners").

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figure
   * - X1
     - serious
     - At ss, -40 C, 1.62 V with res and cap low the follower source kept 15 mV at the positive peak, and HD3 was -49 dBc.
     - The follower went from 16 to 32 units, which lowers its VSG (note "Follower source at the low-resistor crossing").
     - Crossings: 49.6 mV and -57.9 dBc there. tone bench: 123 mV at ss_cold.
   * - X2
     - minor
     - At ff, 105 C, 1.62 V the supply current is 8.27 mA and at ss, 105 C, 1.62 V with res low 8.19 mA, against the 7 mA that the specification states at 1.8 V, 27 C, typical. The constant-gm bias raises every current with temperature.
     - None. The specification states the supply current at typical only, where it is 6.08 mA.
     - Crossings table, which judges the row there for information.

Drawn core
----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figure
   * - L1
     - minor
     - The extracted coupling from the gate net to dn is 620 fF, where the aim for the gate line was far below 75 fF. About 500 fF comes from the drain strips beside every finger, 80 fF from the dn rails along the finger ends and 40 fF from the met3 over the gate straps.
     - None. dn is the cascode's source, a low-impedance node, so the coupling adds about 1.2 pF of input capacitance but almost no gain error: 620 fF added from gate to dn in a scratch deck of the schematic moved the ss_cold gain by 0.005 dB. Contacting the drains only near the top of each finger would cut the strips' part to 140 fF at 4 to 9 mV of IR drop.
     - input_cap row on the extracted core: 58.98 pF at tt against 55.63 pF on the schematic; the noise and gain rows above.

Review of the split
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figure
   * - P1
     - serious
     - At ss_cold the gain margin was about 93 fF of gate-fb or gate-so coupling (0.001 dB per fF), and the lowest gain in the band (4.594 dB at 1.7 MHz in the reviewer's run) lies below the figure at 1 MHz that the gain row judges.
     - A budget of 30 fF for gate-fb and gate-so coupling, which the layout keeps with no met4 over the fb plates (F2). Cf stays at the specification's 7.5 pF. Two project rows, gain_band_min and gain_band_max, hold the gain over the whole band.
     - Extraction: 1.7 fF gate-fb, none gate-so. gain_band_min 4.651 dB at ss_cold, gain_band_max 6.80 dB at ff_hot.
   * - P2
     - serious
     - An extracted core with one device a finger (2,624) took the reviewer's longest bench at ss_cold from 29 s to 753 s and 2.1 GB, which puts five corners past the 30-minute aim. Merging with m= would give each unit the mismatch of a single finger.
     - layout/merge_fingers.py gathers the fingers into the schematic's 88 units (w=140 nf=28 and so on), each with its own mismatch draw, and fails unless the counts match the schematic. Every extracted capacitor is kept (note "Extracted core in the full-chain benches").
     - At tt the units read 7.1076 nV/rtHz and 67.00 degrees against 7.1047 and 66.99 on Magic's per-finger netlist, with the same gain. out_dc_mismatch 1.68 mV over 20 seeds on the extracted core. The whole CI run time is in the README.

The reviewer worked through these cases too and found that they held: a phase margin of 67 to 70 degrees and 25 to 28 dB of gain margin with up to 2 pF added on dn, 1 pF on so, 2 pF on gate and 1 pF on ncg; up to 1 kOhm of wiring between the decoupling and the cascode gates (0.002 dB); the supply current within 0.1 % at 30 us at the corners and two crossings, with settle falling at 23.0 us (ff, 105 C, 1.62 V) and 36.3 us (ss, -40 C, 1.98 V); 15 uV of charge injection on ncg; the replica against the array (0.9 mV from the kit's width term, 3.2 mV sigma of input room over 20 seeds); 9.9 nV/rtHz at ss_hot even with 30 pF more on the gate; 0.0003 dB from the gate and fb wire estimates, which are kept for the wiring outside the core. These figures come from the reviewer's own runs on the plan's netlists, before the replica grew to four units, and were not repeated.

Model
-----

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figure
   * - M1
     - serious (model)
     - The first cut of the model read the band noise 0.25 dB above the chain at tt (10.002 against 9.720 uVrms). It referred the input's drain noise through the whole gate node admittance, Miller part included, and missed the cascodes' noise that reaches the gate through the drain node (note "Model and the input's drain node").
     - The input deck drives ncg alone to find the gate's coupling to the drain node, the model takes the Miller admittance from it, and a source at the drain node is referred with Cin of Cgs and Cgd alone. The cascodes' channel noise comes from a deck of one cascode.
     - Superseded. These figures held for a model that rebuilt the chain from the core's own admittances, which agreed by construction (M1 of the review of the drawn core, the model and the datasheet, below).
   * - M2
     - minor (model)
     - The model's gain was 0.085 dB above the chain's at tt, because it left out the coupling from so to the gate through the drain node and the motion of the bias lines with so (10.1 against 16.0 uS on so).
     - The coupling adds to the feedback admittance, and the bias deck drives so with the lines free.
     - model bench at tt: 5.773 dB against the chain's 5.734 dB. Most of the rest is the cascode gate's motion, which the input deck holds still (5.762 dB from the chain with an ideal source on ncg, scratch run). The gain is a model figure and no row judges it.
   * - M3
     - minor (model)
     - make width stopped at 32 units: a count taken from an end of the unit sweep divided back to a current just outside it.
     - The unit sweep accepts a current within a rounding error of its ends.
     - tests/test_model.py (test_unit_at_the_sweep_ends) and make width at nine counts.


Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The figures in the failing cases were measured in the reviewers' runs on a clean clone of the landed project unless marked as by hand. The figures in the last column come from the sign-off run that the README's results table was typed from, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figure
   * - M1
     - serious (model)
     - model_agreement read 0.002 to 0.003 dB by construction: the model built the units' capacitance as the core's gate admittance less the other terms and added it back, and took the cascodes' transfer from the core's gm. Scaling the unit's Cgg by 1.2 or 0.8 left the band noise at 9.7170 uVrms, and the wiring came out at -6.79 pF with no error. Equation (17) by hand at tt gave 7.02 nV/rtHz and 9.56 uVrms against 7.133 and 9.720.
     - The model is built from stated quantities (note "Model agreement by construction"): one unit's gm, gds, capacitances and drain noise fit, N, Ca, Cp, Cf of the MIM units alone, Cw read from the extracted netlist, the cascodes' own two-port, the resistor as an RC line from its block, and each other block's own noise. Cin means N Cgg at the operating point everywhere. A negative capacitance is an error. The drawn core's own admittances are kept as a bookkeeping check only.
     - model_agreement, every corner: 0.0002 to 0.0011 dB. Scaling Cgg by 1.2 at tt raises Cin from 50.1 to 60.2 pF, the noise gain from 9.06 to 9.73 and the model's band noise from 9.718 to 10.407 uVrms (+0.60 dB, the model bench re-evaluated with ``--cgg-scale`` on the tt run). tests/test_model.py solves a three-node network with Miller and a finite cascode, checks the Cgg step against equation (17), the thermal optimum at (Ca + Cp + Cf + Cw)/3 and a negative Cw. The shorted feedback resistor fault moves the model's band noise from 9.719 to 10.134 uVrms at tt (scratch copy, model bench).
   * - S1
     - serious
     - The datasheet promised a valid output 30 us after the start of a 10 us ramp, but at ss, -40 C, 1.98 V with res high settle fell at 37.9 us, and no row watched it.
     - The startup bench prints release_us, and the project row release bounds it at 40 us, which the datasheet promises.
     - release, every corner: 28.2 to 29.2 us. Crossings: 35.1 us (ff, -40 C, 1.98 V, res high) and 36.1 us (ss, -40 C, 1.98 V, res and cap high).
   * - S2
     - serious
     - On a 1 ms supply ramp the pulse ended mid-ramp (vdd 0.84 V at tt, 0.99 V at ss_cold), and 50 us after the ramp the output was 351 mV (tt) and 772 mV (ss_cold) from its operating point.
     - A ready detector in puncap_bias (a replica of the pload reference and a current comparator) holds the timing capacitor at vss while the replica is out of saturation, so the pulse runs from the moment the references are valid (note "Power-on pulse on a slow supply ramp").
     - ramp bench (1 ms), row ramp_recovery, every corner: 0.005 to 0.104 % (limit 1 %). Ramps of 1 us, 100 us and 10 ms run once: 0.002 to 0.146 % (note "Power-on pulse over dips and ramps"). Crossings: 0.046 to 0.198 %.
   * - S3
     - serious
     - After a 20 us dip to 0.5 V at ss_cold, settle did not fire again (ichg held 0.75 V), and the stage carried 6 uA instead of 3.4 mA 20 us later.
     - The same detector empties the timing capacitor on the way down and again on the way up, while the replica still reads low (note "Power-on pulse after a supply dip").
     - brownout bench, rows brownout_refire and brownout_recovery, every corner: the pulse fires, and the output is 0.0032 to 0.0060 % off 50 us after the supply is back (limit 1 %). Dips to 0 to 1.4 V for 2 and 20 us, a 1 ms dip, and dips 20 mV either side of the trip at ss_cold and ff_hot, run once (note "Power-on pulse over dips and ramps").
   * - D1
     - moderate
     - Supply current and output DC level were published at tt only (4.06 mA and 1.296 V at ss_cold, 8.89 mA and 0.830 V at ff_hot).
     - Project rows supply_current_corners and out_dc_level at every corner, and the datasheet gives minimum, typical and maximum.
     - dc bench: 4.07 to 8.91 mA and 0.83 to 1.30 V over the corners. The specification's 7 mA row stays at tt (6.09 mA).
   * - D2
     - moderate
     - The tone bench's fixed 0.15 Vpp EMF gave 0.256 Vpp at ss_cold, so headroom and HD3 were not at the rated output. At a true 0.3 Vpp ff_hot gave HD3 -60.8 and HD2 -51.9 dBc.
     - The tone bench sizes its EMF from a one-point .ac at each corner and runs at reltol 1e-5 (note "Tone level at the slow corners"). HD2 and HD3 are project rows at every corner. The cascode gate replica's shift is partly shunted by an lvt pfet, so that it grows less at hot corners (note "Cascode gate at the hot corners").
     - tone_level, every corner: 0.2995 to 0.3001 Vpp. HD3 -65.8 (ff_hot) to -85.9 dBc, HD2 -53.6 (ff_hot) to -74.6 dBc. The aim of -66 dBc for both at every corner is not met at ff_hot (HD2 and HD3), ss_cold (HD2 -57.4 dBc, from the follower's source) and ss_hot (HD2 -65.6 dBc), after three attempts on the cascode gate and three on the follower (notes "Cascode gate at the hot corners" and "Follower second harmonic at ss_cold"), and stands in signoff/pending.
   * - D3
     - moderate
     - No supply rejection figure: -38.7 dB from vdd to out in the band at tt, -38.0 dB at ss_hot.
     - bench/psrr.sp gives vdd to out and the same referred to the EMF, with project rows at every corner.
     - supply_rejection: -35.6 (ss_cold) to -39.3 dB. supply_rejection_emf: -40.2 (ss_cold) to -46.0 dB.
   * - D4
     - minor
     - Four input capacitances in the documents (50.2, 54, 56.5 to 65.2 and "56 to 65 pF").
     - Cin is N Cgg at the operating point everywhere. The input_cap row is named as the gate node's capacitance with the Miller part and the drawn wiring, and Cw is given apart.
     - README and datasheet. Cin 48.6 to 52.7 pF, Cw 3.18 pF (model bench), input_cap 57.1 to 71.0 pF (incap bench).
   * - D5
     - minor
     - extracted_label stood in signoff/pending as a fault of the tool, but six of seven blocks have no layout, so the schematic label is right.
     - A design item in signoff/pending until every block is drawn.
     - signoff/pending.
   * - P1
     - serious
     - A threshold stack as a supply detector moves by about +0.2 and -0.25 V over the corners, while at ss, -40 C only about 0.1 V lies between the reference sinks leaving saturation and 1.62 V.
     - The detector is a replica of the pload reference, the first sink to fail, at the same current densities, so it follows the corners. Its trip lies 25 to 45 mV above the sinks in the whole chain on a slow fall, and 21 mV or more above them over 20 mismatch seeds a corner, and never above 1.508 V at ss, -40 C (DC sweeps of puncap_bias).
     - Rows settle_level (0.007 to 0.32 mV from vss), sink_load_room, sink_follower_room, sink_cascode_room (154 mV or more) and replica_room (117 mV or more) at every corner. Dips 20 mV either side of the trip at ss_cold and ff_hot run once: the pulse fires below it, and above it the output stays within 0.034 and 0.113 %.
   * - L1 to L5
     - serious to minor
     - Findings on the drawn core's rails, substrate ties, so and dn straps, gate-node capacitance and the scope of its DRC.
     - Open. They are repaired with the layout of the signal-path blocks, which comes next.
     - Not covered yet.
   * - O1
     - later
     - 1.2 dB of compression at ff_hot for a 1.0 Vpp target.
     - Open, for the gain bank with its AGC steps.
     - Not covered yet.
   * - P2 to P5
     - serious
     - Findings on the work planned next: trimming the bias-line filters against supply rejection, planted faults on drawn blocks, per-finger RC checks of the rails and the CI time of drawn blocks.
     - Open, with that work. The supply rejection rows that the trims must hold are in place (D3).
     - Not covered yet.

Review of the changed power-on pulse and cascode gate replica
-------------------------------------------------------------

The changed plan (the bias-qualified power-on pulse, the cascode gate replica's shift limiter, the follower's well estimate and the new benches) was given with the specification alone to a reviewer who had no part in it. The reviewer ran its own cases on the plan's netlists with the extracted core, with the kit's mismatch on at fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figure
   * - N1
     - serious
     - At ss_hot with mismatch seed 11, a 10 us ramp left pfol 30 mV above pfol_raw when settle fell, and the output 3.0 % low 50 us after the ramp and 1.26 % low after 1 ms. The pfol bypass nfet's VGS is only the reference's VSG, so it runs near threshold at hot corners. No row read the output after power-up.
     - An lvt pfet driven by settle_n beside the nfet (note "pfol bypass at hot corners"). The startup bench prints the output's error 50 us after the ramp.
     - Rows power_up_recovery (every corner) and power_up_mismatch (20 seeds at ss_hot), limit 1 %. Before the fix the same 20 seeds read 0.032 to 3.0 %, after it 0.0040 to 0.0053 % (``signoff sim`` of the startup bench at ss_hot).
   * - N2
     - minor
     - The tone and dc benches checked only so before they reported. At ss_hot seed 11 the dc bench gave an output level 2.75 % low as settled.
     - Both benches also refuse an output more than 0.5 % from its operating point.
     - tone and dc benches, every corner.

The reviewer found that these held: the ready detector's trip at 1.439 to 1.520 V over the corners and 1.425 to 1.591 V over 20 seeds at each of five process and temperature cases, always 21 mV or more above the pload sinks; no chatter or stuck pulse at 1.62 V or with the supply held near the trip; dips from 0 to 1.4 V, of 2 and 20 us and with edges of 50 ns to 1 us, including dips during the first pulse, all within 0.006 %; 1 us, 1 ms and 10 ms ramps within 0.14 %; the cascode gate replica's limiter currents, and the input's room at ff_hot over 6 seeds (45.4 to 57.1 mV). It also noted, outside the specification's corners, that at the kit's fs corner at 105 C the output was 41 to 47 % low after power-up for the same cause as N1 (0.010 % with the pfet), that at fs, -40 C, 1.62 V the load enters triode at the tone's peak, and that at sf, 105 C, 1.62 V HD3 is -59.2 dBc. These figures come from the reviewer's own runs before the fix of N1 and were not repeated.

Review of the model that predicts and the rows at every corner
--------------------------------------------------------------

The landed project was re-run on a clean clone with an empty HOME and read for the model's honesty, supply events outside the project's own benches, and the circuit with the distortion and supply-rejection decks. The figures in the failing cases were measured in those runs unless marked by hand. The figures in the last column come from the sign-off run that the README's results table was typed from (commit 7831c61), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figure
   * - M2
     - moderate
     - The model bench printed its consistency pairs (the core's gate capacitance, gm, gout and drain gain against the model's, and two noise ratios) without judging them. With Cgg 20 % high in the unit deck it printed 65.02 against 75.05 pF, and model_agreement read 0.594 dB against its 1.5 dB limit.
     - The bench fails when a pair differs by more than 0.5 % or a noise ratio leaves 0.99 to 1.01, naming the pair. A project row model_agreement_tight holds the band noise within 0.1 dB. A test reruns the unit deck with a capacitor of 0.2 Cgg on its gate and checks that the bench refuses it and that the model moves as equation (17) says. The check caught the level shift's sink, which the model first counted as feedback resistor (resistor noise ratio 1.019 at ff_hot), and the sink is now a term of its own.
     - model bench, every corner: pairs within 0.0002 %, noise ratios 0.9988 to 1.0036, model_agreement_tight 0.0010 dB at worst (ss_hot). tests/test_model.py on the schematics at tt: +0.606 dB from the model against +0.609 dB by equation (17).
   * - M3
     - moderate
     - input_cap read the gate node with its Miller part on a core biased by ideal sources: 70.95 pF at ff_hot against N Cgg = 51.6 pF, with the gate at 0.575 V against the chain's 0.593 V.
     - The incap bench biases the core from its own load, bias and cascode gate blocks, and gives N Cgg from a copy of one unit held at the core's gate and drain voltages. The gate node with its Miller part is printed beside it as gate_node_pf. The stage current over one unit's current must give the array's 64 units within 5 %.
     - incap bench: N Cgg 48.5 to 52.7 pF, the model's Cin at each corner, with the gate at 0.592 V at ff_hot. The gate node with its Miller part reads 56.6 to 62.1 pF. The drawn core's own configuration (per-finger extraction) reads N Cgg within 0.2 % of these (input_cap, signoff/puncap_input.toml).
   * - S4
     - moderate
     - After a 1 ms supply ramp at tt the stage current was 9.7 % low when settle fell and 6.2 % low 50 us after the ramp, within 1 % only 1.7 ms after it (15.5 % and 9.2 % at ss, -40 C, 1.98 V). The output read correct throughout, so no row saw it.
     - The ready detector was rebuilt with a larger replica and hysteresis (S5, V2), and the pload line's filter is four times faster at the same filter noise (0.93 MOhm and 122 pF for 3.7 MOhm and 61 pF, note "Stage current after a slow supply ramp"), because the reference keeps rising with the supply after any release below 1.62 V. A project row ramp_stage_current holds the stage current within 2 % of its operating point 200 us after the end of a 1 ms ramp. The fix first built, a release at 90 % of the replica's current, met neither the row nor V2 on its own.
     - ramp bench, every corner: 0.89 to 1.29 % (ff_cold), with the stage current 3.7 to 13.8 % low when settle falls and the output within 0.62 % 50 us after the ramp (ramp_recovery). Missed at the two cold crossings with 1.98 V and res and cap high (2.34 % at ff and 2.09 % at ss, ``make crossings`` at commit 2c85326), listed in signoff/pending.
   * - S5
     - minor
     - The ready detector had no hysteresis: with 20 mV of 100 kHz ripple on a 5 ms ramp it chattered 10 to 12 times around its trip. ichg was released with ready at 38 to 46 % of vdd, 6 to 10 mV of supply below the trip that the comments gave.
     - Two hysteresis halves, two squares under the replica that a switch shorts once ichg is released, and a mirror finger that adds part of the replica's current to the comparator after release. The release is marked by a buffered node, and the trip is quoted as the supply at which ichg is released (trip bench).
     - trip bench, every corner: hysteresis 23.2 to 28.5 mV; 20 seeds at ss_cold 21.95 to 24.31 mV and at ff_hot 27.35 to 29.27 mV (rows ready_hysteresis and ready_hysteresis_mismatch, 20 to 30 mV). ripple bench: the pulse fires once at every corner (ripple_pulses).
   * - D6
     - serious
     - HD3 -60.5 dBc at ss, -40 C, 1.62 V with res and cap low against the -62 dBc row, and HD2 -57.5 dBc at ss_cold. The follower's source swung across its knee with 62 mV of room while tone_headroom passed.
     - The follower is 64 units of pfet_01v8_lvt w=504 l=1.15 in 3 um fingers instead of 32 of w=500 l=1.5 in 5 um fingers, which lowers its VSG at ss, -40 C from 627 to 557 mV at the same gain (note "Follower distortion at the low-resistor crossing"). Its gate area grew from 24,000 to 37,094 um². A project row tone_source_room holds the source's room at 100 mV or more.
     - tone bench: source room 171 mV at ss_cold (lowest), HD2 -66.9 and HD3 -75.5 dBc there. Crossings: HD3 -71.4 dBc and source room 132 mV at ss, -40 C, 1.62 V with res and cap low (``make crossings`` at commit 2c85326).
   * - D7
     - serious against the goal
     - Supply rejection -35.6 dB at ss_cold against the -50 dB goal. The pload line alone was worth 2.9 dB and the filter resistors' body 2.3 dB.
     - The 30 line filter resistors sit over an n-well on vdd (0.8 dB at ss_cold on the changed design, -35.8 to -36.5 dB, psrr bench). More of pload's capacitance to vdd and the follower's and the stage's own paths were not tried, so the goal stays open.
     - psrr bench, every corner: -36.85 dB at ss_cold (worst) to -40.07 dB (supply_rejection, limit -33 dB), and -41.51 dB referred to the EMF.
   * - D8
     - serious
     - At ff_hot HD2 -53.5 dBc from the stage, and at ff_hot with 1.62 V HD3 -62.5 dBc against the -62 dBc row, which CI did not judge. The room under so, which sits at the input's VGS, was short.
     - A level shift in puncap_feedback lifts so above the gate at the hot corners: a sink of 0 to 2.2 uA, near zero when cold, pulls from so through 45 kOhm in series with the feedback resistor (note "Room under so at the fast corners"). The load cascode grew from 8 to 16 units and the cascode gate replica's limiter from 2000 to 1000 um. Project rows tone_hd2_low_supply and tone_hd3_low_supply judge HD2 and HD3 at 1.62 V at ff_cold and ff_hot.
     - tone bench: HD2 -60.8 dBc at ff_hot; HD3 -65.8 dBc at ff_hot and 1.62 V, with the input at 66 mV and the load cascode at 62 mV of room there.
   * - E1
     - moderate
     - On a machine whose python3 is the distribution's (Debian's 3.13, externally managed), tools/setup.sh stopped at pip, so make and .ci/run failed within 5 s.
     - tools/setup.sh makes a virtual environment in build/venv from the first python3 on PATH, installing Debian's python3-venv where the venv module is missing, and the Makefile, the benches' scripts and the model bench run from it.
     - .ci/run on a clean clone of 7831c61 with an empty HOME and /usr/bin first on PATH (Python 3.13.5): exit status 0 in 569 s.
   * - C1
     - minor
     - Comments that the runs did not bear out: 5 uA in the start-up sense device, 68 pF of timing capacitance, and 15, 16 and 49 mV of follower source room.
     - Restated from runs: the sense device carries 0.28 to 0.88 uA (operating point of the bias block at the five corners), the pulse sees 25.8 to 41.6 pF (charge from ichg over the first inverter's switch point, 10 us ramp, schematic), and the follower's comments quote the tone bench.
     - Reading of circuit/puncap_bias.sp, puncap_settle.sp and puncap_follower.sp.

Review of the changed plan for the margins
------------------------------------------

The changed plan (the wider follower, the level shift in the feedback block with the larger load cascode, the ready detector at 90 % with hysteresis, and the line resistors over an n-well) was given with the specification alone to a reviewer who had no part in it. The reviewer read the plan's netlists and benches and ran its own cases with the extracted core, with the kit's mismatch on at fixed seeds where stated.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figure
   * - V1
     - serious
     - The trip and ripple benches still gave the feedback block four ports after it gained iref, so ngspice stopped and five of the new rows had no figure (note "Trip and ripple benches after the feedback block's new port").
     - The benches give the feedback block its iref port, so its level shift's draw on iref loads the bias as in the chain.
     - trip and ripple benches, every corner: every row has its figure.
   * - V2
     - serious
     - At ss, -40 C, 1.62 V with res and cap low the release stood at 1.5845 V, and at 1.568 to 1.611 V over 20 seeds, six of them over the 1.59 V row. About 0.05 % of parts (normal fit, an estimate) would release above 1.62 V and keep settle high, with the feedback resistor and every filter bypassed. The release drifted about 95 mV above the reference sinks' saturation when cold and 27 mV when hot, and the mismatch row sat at ss_cold while ff_cold released higher.
     - The replica's sink is at the reference sinks' length and carries 10 uA, its pfet sits behind a fixed 62-square drop that carries the core current, and the comparator takes 14 of 20 parts, so the release stands 47 to 66 mV above the sinks' saturation at every corner and crossing (note "Ready detector trip and hysteresis"). A replica pfet at the reference's length alone drifted the same way. The release mismatch row runs at ff_cold and ff_hot, where it is highest.
     - trip bench: release 1.473 to 1.521 V at the five corners; 20 seeds at ff_cold 1.507 to 1.535 V and at ff_hot 1.507 to 1.535 V (ready_release_mismatch, 1.59 V). Over 20 seeds at ss_cold 1.482 to 1.512 V, and at the crossing ss, -40 C, 1.62 V with res low 1.537 V nominal and 1.524 to 1.553 V (detector runs in a scratch worktree at commit 92e44e2, note "Ready detector trip and hysteresis").
   * - V3
     - serious
     - ramp_stage_current missed at four corners (tt 3.13 %, ss_hot 2.22 %, ff_hot 3.41 %, ff_cold 4.04 %). After release the pload reference still rises with the supply, about 2 % per 100 mV at ff_hot, and the line followed through about 0.3 ms.
     - The pload filter is four times faster (S4).
     - ramp bench, every corner: 0.89 to 1.29 %.
   * - V4
     - minor
     - Hysteresis over 20 seeds of 20.67 to 28.01 mV at ss_cold and 20.12 to 25.95 mV at ss, -40 C, 1.62 V with res and cap low, close to the 20 mV that 20 mV of ripple needs.
     - The hysteresis was rebuilt with the detector (V2). It is not centred: it runs from about 22 mV when cold to 29 mV at ff_hot, because both halves grow with temperature.
     - trip bench, 20 seeds: 21.95 to 24.31 mV at ss_cold and 27.35 to 29.27 mV at ff_hot (ready_hysteresis_mismatch, 20 to 30 mV). Not centred near 25 mV, so the margin is 1.95 mV at ss_cold and 0.73 mV at ff_hot over these seeds.

The reviewer found that these held: every tone margin at the five corners and five crossings, with the follower's source at 132 mV or more; the level shift over 20 seeds at ff_hot and 1.62 V (72.3 to 93.5 mV, with the load cascode's DC room 168.9 to 216.4 mV); phase margins of 64.2 to 69.6 degrees; supply rejection; model agreement at ff_hot; one pulse under ripple at ss, -40 C with res low; start-up and brown-out at that crossing. These figures come from the reviewer's own runs on the plan before V2 and V3 were fixed.
