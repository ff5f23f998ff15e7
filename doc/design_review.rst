Design review
=============

The plan was reviewed before design by reading the specification, the limits, the plan, the reference paper and the kit's model cards, with hand calculation (R1 to R11). A second reading of the plan found four more cases (S1 to S4). After the first transistor cut, the changed plan was given with the specification alone to a reviewer who had no part in it (C1 to C4). Each finding is listed with its failing case, its severity, the fix or the reason for none, and the test or run that covers it.

Unless a row says otherwise, a figure comes from the schematic through the sign-off run ``signoff run signoff/puncap.toml`` at all five corners, the same run as the README's results table. Noise figures come from ``.noise`` only.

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
     - noise bench: 7.00 nV/rtHz at tt, 8.13 at ss_hot (limit 10); band 9.54 and 10.93 uVrms. The contrib bench gives 6.59 nV/rtHz at 1 MHz for the input array at tt, against 7.0 by hand from the tables (gamma 1.75, flicker 0.53 nV/rtHz at the gate, noise gain 9.2).
   * - R2
     - serious
     - A cascode gate at VGS_in would leave the input no VDS.
     - The cascode gate comes from a replica: iref through 15.6 kOhm of res_high_po into one input unit. The replica node feeds the cascode gates through a 1 MOhm filter with 120 pF (see C-notes below).
     - tone bench, every corner: input 85 to 145 mV and cascode 59 to 343 mV of vds - vdsat at the worse peak. The smallest are 85 mV (input, ss_cold) and 59 mV (cascode, ff_hot). The dc bench prints no margins; the tone bench is the one that swings the output.
   * - R3
     - serious
     - Through R alone the input node needs 100 to 180 us to reach VGS_in after power-up.
     - puncap_settle holds settle high until the bias core has charged its timing capacitor. The bypasses make the input a diode and short every filter resistor meanwhile. settle falls 28.4 to 29.3 us after the start of the ramp (the startup deck with a crossing measure added, run once at each corner), so the chain carries signal from about 30 us.
     - startup bench, every corner: worse of core and stage current error at 30 us against the full-supply .op, 0.06 % at most (limit 10 %). The tone and dc benches fail unless so moves under 1 mV in 10 us and lies within 2 mV of its .op value. The crossing ss, -40 C, res low has not been run (pending).
   * - R4
     - serious
     - Unfiltered bias lines put 10 to 20 nV/rtHz on the load and the follower source.
     - Three lines (pload, pcasc, pfol), each with 3.7 MOhm and 61 to 122 pF of lvt gate capacitance and its own settle bypass. The cascode gate has its own 1 MOhm filter.
     - contrib bench: bias core, mirrors and filters 2.10 nV/rtHz at 150 kHz and 0.34 at 1 MHz at tt (2.23 and 0.39 at ss_hot); follower source 0.72 and 0.64 (0.88 and 0.80). startup bench above for the filtered lines.
   * - R5
     - serious
     - The top of the stack at ss_cold and 1.62 V left the load's line at 0 to 0.1 V and the follower's source without room.
     - Input at gm/ID 19, follower 16 lvt units of 500/1.5 um in their own n-well at 0.4 to 0.9 mA, load near 0.34 V of VDsat with a replica-set cascode gate, every headroom checked at that corner's own current.
     - tone bench, every corner, project row tone_headroom (0 mV or more): smallest 59 mV (input cascode, ff_hot), follower source 89 mV at ss_cold. One tone run at the crossing ss, -40 C, 1.62 V, res and cap low: source 16 mV, load 69 mV. The other crossings have not been run (pending).
   * - R6
     - serious
     - A single injection at the capacitor's top plate cannot measure the phase margin.
     - The loop bench breaks puncap_core between so and fb with a 0 V and a 0 A source (double injection). Its post fails when the loop gain is not positive and real at the first point or does not cross 0 dB.
     - loop bench, every corner: 67.3 to 70.3 degrees. The comparison with single injections and with the ac bench's peaking has not been run.
   * - R7
     - serious (model)
     - A model applying 4kT(2/3)gm reads the band noise 1.5 to 1.7 dB low.
     - The model must take gamma and the flicker terms from block .noise runs.
     - Open: the model is not built (pending, model and puncap:spec:model_agreement).
   * - R8
     - minor
     - With 1.5 MOhm the high-pass corner reaches 19.6 kHz at ff_cold.
     - R is 5.0 MOhm (10 units of res_high_po 0.35/538 um).
     - ac bench: 5.12 kHz at ff_cold, 3.0 to 5.1 kHz over the corners (limit 20).
   * - R9
     - minor
     - At cap high the ideal gain is 4.9 to 5.0 dB, and the losses can take it to 4.6 dB.
     - Cf from four 30.5 um MIM squares, follower loss cut by a large pfol line capacitance, cascode gate held by 120 pF.
     - ac bench 4.61 dB and tone bench 4.59 dB at ss_cold (limit 4.5); 6.73 dB at ff_cold (limit 7.5).
   * - R10
     - minor
     - The follower's gate-drain overlap lowers the unity-gain frequency at ss_hot.
     - Counted by simulation, not by estimate.
     - loop bench: 38.5 MHz and 69.0 degrees at ss_hot.
   * - R11
     - minor
     - About 78 ngspice runs might not fit the CI time.
     - 64 unit instances, and the start-up fault on the short startup bench. The tone bench keeps its 4 ns step from power-up, because a 50 ns step while settling left an integration error of 5.4 mV on so at tt (doc/notes/tone_step.rst). It takes about 16 s a corner.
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
     - Fixed. tone bench: 59 mV for the cascode and 145 mV for the input at ff_hot.
   * - S2
     - serious
     - A start-up error taken against the end of a run that has not settled reads 9 % where the true error is 20 %.
     - The startup bench takes its references from an .op at full supply with settle low. The dc and tone benches compare so with its .op value too (within 2 mV) as well as checking its drift.
     - Fixed. startup, dc and tone benches, every corner.
   * - S3
     - serious
     - One pbias line cannot give the load 0.3 V of overdrive and the follower source 0.1 V.
     - The follower source has its own filtered line pfol, from its own reference (pfet_01v8 80/1 um at 30 uA), with its own bypass.
     - Fixed. tone bench: the source keeps 89 to 803 mV, the load 104 to 177 mV.
   * - S4
     - serious
     - The extracted-netlist rows sit in a configuration that judges schematics.
     - The layout is not built. The analog configuration of puncap_input must hold noise_1mhz, noise_band and phase_margin with full-chain benches that fail unless the extracted netlist is loaded.
     - Not built yet, listed in signoff/pending (extracted_rows).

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
     - Fixed. ac bench 4.61 dB and tone bench 4.59 dB at ss_cold.
   * - C2
     - serious
     - The follower runs at VSG 0.70 V at ss_cold, so its source keeps only about 30 to 50 mV at the positive peak. At the crossing ss, -40 C, 1.62 V with res and cap low the bias current is 1.3 to 1.65 times higher, and a hand estimate gives -2 to -31 mV there.
     - The follower current went from 1.2 to 0.8 mA at tt, which cost 0.02 dB at ss_cold. A follower at L = 0.5 um gave 160 mV of source margin but lost 0.4 dB of gain, and L = 1 um gave 54 mV at the crossing but left 4.55 dB at ss_cold.
     - Fixed for this crossing. tone bench: 89 mV at ss_cold. One tone run at the crossing (the ss_cold deck with its res and cap includes changed to low, schematic): 16 mV, against -18.5 mV at 1.2 mA. The other crossings are pending.
   * - C3
     - minor
     - The gate-line filter capacitors were 26 pF each, not 60 pF, so R·C² was 2.6e-15 F²·Ohm.
     - 8 lvt gates of 1000 um² on pload and pcasc (61 pF), 16 on pfol (122 pF).
     - Fixed. contrib bench: bias group 2.10 nV/rtHz at 150 kHz at tt, down from 3.63 in the first cut with 26 pF filters.
   * - C4
     - minor
     - The noise budget was not updated for Cin of 52 to 58 pF and the built Cf. The hand estimate at ss_hot rose to 9.4 nV/rtHz and 14.6 uVrms.
     - The rows are judged by .noise on the built circuit.
     - Fixed by simulation. noise bench at ss_hot: 8.13 nV/rtHz and 10.93 uVrms.
