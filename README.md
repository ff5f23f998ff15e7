# puncap

puncap is a low-noise preamplifier IP for the capacitive antenna of an AM car-radio tuner, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 105 C). The antenna EMF reaches the input through the 15 pF antenna capacitance Ca, with 60 pF of cable and pad parasitic Cp on the input node. A 7.5 pF MIM capacitor Cf from the input stage's output closes the loop, so the gain is set by the capacitor ratio (about 2). The input nfet array is sized by capacitive noise matching. Its gate capacitance Cin = N Cgg (64 units of Cgg at the operating point, 48.6 to 52.7 pF over the corners) lies between the thermal and the flicker optimum, so the noise referred to the EMF is the stage's voltage noise times (Ca + Cp + Cf + Cin + Cw)/Ca, as in equation (17) of section 4.2 of "Low-Noise Monolithic Amplifier Design: Bipolar versus CMOS". Cw is the wiring on the gate node (3.18 pF, drawn and estimated). The input_cap row gives N Cgg at the core's operating point, with the core biased by its own load and bias blocks, and the incap bench prints the whole gate node with its Miller part and wiring beside it as gate_node_pf (56.6 to 62.1 pF in the sign-off run below).

A Python model (`puncap/model.py`) evaluates equations (17) to (20) from stated quantities: one unit's gm, capacitances and drain noise, N, Ca, Cp, Cf, Cw, and each other block's own noise from its own run at the same corner. It gives the gain error, the band noise and the noise against input width, and it is compared with the whole chain's `.noise` without taking anything from it. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide: pins, operating conditions, power-up and supply dips, every figure at every corner with its source and run, and the main curves.

Every block is a hand-written SPICE subcircuit under `circuit/`, except `circuit/puncap_input.sp`, which `circuit/gen_input.py` types out because the array is 64 repeated units. The input core (puncap_input: the array, its dummies, its cascodes and Cf) is drawn by `layout/puncap_input.py`, and every full-chain bench simulates it from its extraction. The other six blocks (puncap_cascode_bias, puncap_load, puncap_feedback, puncap_follower, puncap_bias and puncap_settle) have no layout yet and are simulated from their schematics, with estimated wire loads for the nets between them and the core and an estimated junction for the follower's n-well on out.

## Block diagram

```
 EMF --||-- in ---+------------+----------------------+ fb ----- (so and fb joined in puncap)
      Ca 15p      | Cp 60p     +---- Cf 7.5p ---------+
                 ---           +---- R 5 MOhm -+- 45k -+  (puncap_feedback, bypassed while settle is high;
                 vss           |               |          a sink that grows with temperature pulls from so
                               |          level shift     through 45k, so so sits above the gate when hot)
                               |
                        gate --+ 64 x nfet -- cascode -- so --+-- follower --- out --+-- 10p || 10k
                                          (gate ncg from      |   (64 x lvt pfet,    |
                                           puncap_cascode_    |    body on out)      |
                                           bias)              |                      |
                                               cascoded pfet load (pload, pcasc)   source (pfol)

 puncap_bias: beta multiplier with start-up; filtered lines pload, pcasc, pfol; iref to the replica;
              ready detector that holds ichg at vss until the supply is 47 to 66 mV past the point where the
              reference sinks saturate, with 23 to 29 mV of hysteresis
 puncap_cascode_bias: replica of four input units under a shift with an lvt limiter, 1 MOhm filter and 360 pF on ncg
 puncap_settle: power-on pulse (settle, settle_n) timed by a current from the bias (ichg)
```

The loop is closed around the input stage. R carries no DC current, so the gate sits at `so` less the level shift's step, which is zero when cold and reaches 90 mV at ff_hot, where the input and its cascode need the room. The follower buffers `so` into the load. While `settle` is high, nfet switches short R and the three gate-line filter resistors, and lvt pfet switches (driven by `settle_n`) short the cascode gate filter and, beside its nfet, the pfol filter, so the chain is at its operating point when the pulse ends. The beta multiplier's current charges the pulse's timing capacitor, so the pulse cannot end before the bias runs, and a ready detector in puncap_bias (a replica of the pload reference with a current comparator) holds that capacitor at vss until the replica, whose pfet sits behind a fixed drop that carries the core current, reaches 70 % of its sink's current. That puts the release 47 to 66 mV above the supply at which the reference sinks saturate at every corner and crossing, at 1.47 to 1.52 V over the corners. The detector has 23 to 29 mV of supply hysteresis, so ripple near its trip fires the pulse once. The pulse therefore runs from the moment the bias lines' references are valid, on any supply ramp from 1 us to 10 ms, and it fires again after a supply dip that takes them out of saturation. With a 10 us supply ramp `settle` falls 28.4 to 29.5 us after the ramp starts at the five corners and 36.3 us at the slowest crossing, and the chain carries no signal before then.

## Results

Every row at every corner, as the sign-off run inside the CI run on a clean clone at commit 7831c61 gave it (`signoff run signoff/puncap.toml`). That run ended SIGNOFF OPEN, because the control logic's seven rows are not built yet and stand in `signoff/pending`. Every other row is met. The datasheet's tables and curves come from the same run. The table was typed out by `tools/results_table.py` from that run's values.csv. Source says which netlist of the input core the row's runs simulated, read from each run's cells file. Every full-chain row simulates the extracted input core with the other six blocks on their schematics, which is why values.csv labels these rows schematic (the design item extracted_label in `signoff/pending`, until every block is drawn). The trip and ripple benches hold the bias, cascode gate replica, feedback and pulse blocks alone, so their rows read schematic. model_agreement compares the model with the whole chain's `.noise` on that netlist. Noise figures come from `.noise` only. The mismatch rows use 20 fixed seeds at tt, power_up_mismatch 20 at ss_hot, and the ready detector's rows 20 at the corners named in the table.

| Row | Limit | Unit | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| noise_1mhz | ≤ 10 | nV/rtHz | extracted core | 7.129 met | 6.871 met | 8.282 met | 6.246 met | 7.569 met |
| noise_band | ≤ 15 | uVrms | extracted core | 9.737 met | 9.407 met | 11.15 met | 8.695 met | 10.33 met |
| gain | ≥ 4.5 and ≤ 7.5 | dB | extracted core | 5.728 met | 4.667 met | 4.723 met | 6.773 met | 6.743 met |
| flatness | ≤ 0.5 | dB | extracted core | 0.008267 met | 0.01703 met | 0.01519 met | 0.003911 met | 0.004815 met |
| hp_corner | ≤ 20 | kHz | extracted core | 3.888 met | 3.234 met | 2.997 met | 5.123 met | 4.686 met |
| phase_margin | ≥ 50 | deg | extracted core | 66.54 met | 69.6 met | 66.76 met | 66.48 met | 64.2 met |
| bias_settle | ≤ 10 | % | extracted core | 0.04786 met | 0.1366 met | 0.07125 met | 0.02403 met | 0.02275 met |
| supply_current | ≤ 7 | mA | extracted core | 6.099 met |  |  |  |  |
| input_cap | ≥ 27.5 and ≤ 82.5 | pF | extracted core | 50.14 met | 51.63 met | 48.49 met | 52.73 met | 50.97 met |
| tone_tt | ≥ 4.5 and ≤ 7.5 | dB | extracted core | 5.724 met |  |  |  |  |
| tone | ≥ 4.5 and ≤ 7.5 | dB | extracted core | 5.724 met | 4.659 met | 4.715 met | 6.771 met | 6.738 met |
| model_agreement | ≤ 1.5 | dB | model against the extracted core | 0.0001906 met | 0.0002969 met | 0.001019 met | 0.0007787 met | 0.0007569 met |
| bias_mismatch | ≤ 0.05 |  | extracted core | 0.0121 met, sigma/mean of 20 samples |  |  |  |  |
| out_dc_mismatch | ≤ 0.01 | V | extracted core | 0.002005 met, sigma of 20 samples |  |  |  |  |
| hd3 (stretch) | ≤ -60 | dBc | extracted core | -77.63 met |  |  |  |  |
| noise_1mhz_typical (stretch) | ≤ 7 | nV/rtHz | extracted core | 7.129 **missed** |  |  |  |  |
| logic_failures | ≤ 0 |  |  | not built | not built | not built | not built | not built |
| logic_unknowns | ≤ 0 |  |  | not built | not built | not built | not built | not built |
| flow_violations | ≤ 0 |  |  | not built | not built | not built | not built | not built |
| setup_slack_slow | ≥ 0 | ns |  | not built | not built | not built | not built | not built |
| hold_slack_slow | ≥ 0 | ns |  | not built | not built | not built | not built | not built |
| setup_slack_fast | ≥ 0 | ns |  | not built | not built | not built | not built | not built |
| hold_slack_fast | ≥ 0 | ns |  | not built | not built | not built | not built | not built |
| gain_band_min | ≥ 4.5 | dB | extracted core | 5.726 met | 4.663 met | 4.721 met | 6.771 met | 6.74 met |
| gain_band_max | ≤ 7.5 | dB | extracted core | 5.734 met | 4.68 met | 4.737 met | 6.775 met | 6.745 met |
| tone_headroom | ≥ 0 | mV | extracted core | 104.4 met | 84.65 met | 116.5 met | 89.34 met | 66.14 met |
| tone_headroom_low_supply, vdd=1.62 | ≥ 0 | mV | extracted core | 102.2 met |  |  | 77.99 met | 61.53 met |
| tone_source_room | ≥ 100 | mV | extracted core | 559.8 met | 170.9 met | 436.6 met | 676.6 met | 860.3 met |
| tone_level | ≥ 0.291 and ≤ 0.309 | V | extracted core | 0.2999 met | 0.2997 met | 0.2997 met | 0.3 met | 0.2999 met |
| tone_hd2 | ≤ -50 | dBc | extracted core | -67.24 met | -66.88 met | -63.97 met | -70 met | -60.82 met |
| tone_hd3 | ≤ -62 | dBc | extracted core | -77.63 met | -75.54 met | -69.42 met | -85.68 met | -74.91 met |
| tone_hd2_low_supply, vdd=1.62 | ≤ -50 | dBc | extracted core |  |  |  | -80.4 met | -71.5 met |
| tone_hd3_low_supply, vdd=1.62 | ≤ -62 | dBc | extracted core |  |  |  | -81.08 met | -65.83 met |
| supply_rejection | ≤ -33 | dB | extracted core | -39.27 met | -36.85 met | -38.06 met | -40.07 met | -39.44 met |
| supply_rejection_emf | ≤ -38 | dB | extracted core | -45 met | -41.51 met | -42.79 met | -46.85 met | -46.19 met |
| supply_current_corners | ≥ 3.5 and ≤ 10 | mA | extracted core | 6.099 met | 4.072 met | 6.225 met | 6.151 met | 8.914 met |
| out_dc_level | ≥ 0.7 and ≤ 1.45 | V | extracted core | 0.9922 met | 1.226 met | 0.9167 met | 1.07 met | 0.839 met |
| release | ≤ 40 | us | extracted core | 28.88 met | 28.42 met | 29.52 met | 28.63 met | 28.51 met |
| power_up_recovery | ≤ 1 | % | extracted core | 0.1174 met | 0.01255 met | 0.008365 met | 0.004028 met | 0.005143 met |
| power_up_mismatch | ≤ 1 | % | extracted core |  |  | 0.0102 met, worst of 20 samples |  |  |
| ramp_recovery | ≤ 1 | % | extracted core | 0.5059 met | 0.2333 met | 0.377 met | 0.3363 met | 0.617 met |
| ramp_stage_current | ≤ 2 | % | extracted core | 1.246 met | 1.044 met | 0.8925 met | 1.293 met | 1.001 met |
| ready_release | ≤ 1.59 | V | schematic | 1.499 met | 1.495 met | 1.473 met | 1.52 met | 1.521 met |
| ready_release_mismatch | ≤ 1.59 | V | schematic |  |  |  | 1.535 met, worst of 20 samples | 1.535 met, worst of 20 samples |
| ready_hysteresis | ≥ 20 and ≤ 30 | mV | schematic | 24.89 met | 23.24 met | 24.05 met | 24.87 met | 28.5 met |
| ready_hysteresis_mismatch | ≥ 20 and ≤ 30 | mV | schematic |  | 24.31 met, worst of 20 samples |  |  | 29.27 met, worst of 20 samples |
| ripple_pulses | ≥ 1 and ≤ 1 |  | schematic | 1 met | 1 met | 1 met | 1 met | 1 met |
| brownout_recovery | ≤ 1 | % | extracted core | 0.005969 met | 0.004154 met | 0.002758 met | 0.005617 met | 0.002699 met |
| brownout_refire | ≥ 1 |  | extracted core | 1 met | 1 met | 1 met | 1 met | 1 met |
| settle_level | ≤ 10 | mV | extracted core | 0.1646 met | 0.146 met | 0.1992 met | 0.02942 met | 0.3379 met |
| sink_load_room | ≥ 0 | mV | extracted core | 322.2 met | 153.9 met | 181.5 met | 469.5 met | 471.4 met |
| sink_follower_room | ≥ 0 | mV | extracted core | 674.2 met | 413.8 met | 587.9 met | 772.8 met | 936.9 met |
| sink_cascode_room | ≥ 0 | mV | extracted core | 672.6 met | 472.3 met | 412.1 met | 914.8 met | 841.9 met |
| replica_room | ≥ 0 | mV | extracted core | 174.6 met | 53.79 met | 23.64 met | 344.9 met | 273.5 met |
| model_agreement_tight | ≤ 0.1 | dB | model against the extracted core | 0.0001906 met | 0.0002969 met | 0.001019 met | 0.0007787 met | 0.0007569 met |

The corners are those of the specification: tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, -40 and 105 C, res and cap high), ff_cold and ff_hot (ff, 1.98 V, -40 and 105 C, res and cap low). The rows from gain_band_min down are the project's own:

| Row | What it holds |
|---|---|
| gain_band_min, gain_band_max | The gain over the whole band of 150 kHz to 1.7 MHz, which the gain row at 1 MHz does not bound |
| tone_headroom, tone_headroom_low_supply | The smallest vds - vdsat of the six devices below over the rated 0.3 Vpp output, at each corner's own bias current, and at 1.62 V at tt, ff_cold and ff_hot |
| tone_level | The tone bench's output within 3 % of 0.3 Vpp, because the bench sizes its EMF from the gain at each corner |
| tone_hd2, tone_hd3 | HD2 and HD3 at 0.3 Vpp and 1 MHz at every corner, bounded at the design's own figures (the specification's HD3 stretch row stands at tt) |
| supply_rejection, supply_rejection_emf | The highest gain from vdd to the output over the band, direct and referred to the EMF |
| supply_current_corners, out_dc_level | Supply current and output DC level at every corner, bounded at the design's own spread (the specification's 7 mA row stands at tt) |
| release | The fall of `settle` after the start of a 10 us ramp, which the datasheet promises at 40 us |
| power_up_recovery, power_up_mismatch | The output's error 50 us after the end of a 10 us ramp, at every corner and over 20 seeds at ss_hot |
| ramp_recovery | The output's error 50 us after the end of a 1 ms supply ramp |
| brownout_refire, brownout_recovery | After a 20 us dip of the supply to 0.5 V with 1 us edges, the pulse fires again and the output is within 1 % 50 us after the supply is back |
| settle_level, sink_*_room, replica_room | `settle` at vss, and the bias block's reference sinks and the ready detector's replica in saturation, at the operating point |
| tone_source_room | The follower's source keeps 100 mV of vds - vdsat over the rated output, because its gds and Cgd set the distortion well before it leaves saturation |
| tone_hd2_low_supply, tone_hd3_low_supply | HD2 and HD3 at 0.3 Vpp at 1.62 V at ff_cold and ff_hot, where the room under and over `so` is least |
| ramp_stage_current | The stage current within 2 % of its operating point 200 us after the end of a 1 ms supply ramp |
| ready_release, ready_release_mismatch | The supply at which the ready detector releases the pulse, 1.59 V or less at every corner and over 20 seeds where it is highest |
| ready_hysteresis, ready_hysteresis_mismatch | The detector's supply hysteresis between release and clamp, 20 to 30 mV, at every corner and over 20 seeds |
| ripple_pulses | The pulse fires exactly once on a 5 ms supply ramp that carries 20 mV of 100 kHz ripple |
| model_agreement_tight | The model's band noise within 0.1 dB of the chain's `.noise`, beside the specification's 1.5 dB. The model bench also fails when the drawn core's own runs and the model's sums of its blocks differ by more than 0.5 % |

The gain margin is smallest at ss_cold, where the cap-high Cf of 8.42 pF alone takes the ideal gain to 5.02 dB and the stage's finite loop gain and the follower's loss into 10 kOhm take about 0.35 dB more. The stretch row noise_1mhz_typical misses by 0.13 nV/rtHz, mainly because the drawn core and its wiring put 3.2 pF on the input node beyond Cin and Cf. A stage current of 5.75 mA met it at tt (6.967 nV/rtHz) but took the ss_cold gain from 4.651 to 4.629 dB, so it was not kept (note "Typical noise goal at 1 MHz", with the other two attempts).

HD2 and HD3 at the rated output reach the project's aim of -66 dBc at tt, ss_cold and ff_cold. At ff_hot the level shift lifts `so` 90 mV above the gate, which gives the input 66 mV and its cascode 213 mV of room and took HD2 from -53.6 to -60.8 dBc (note "Room under so at the fast corners"). At 1.62 V the load cascode then has 62 mV left at ff_hot, where HD3 is -65.8 dBc against the -62 dBc row. At ss_hot HD2 is -64.0 dBc, from the stage. At ss_cold the follower's source no longer limits: the wider follower in 3 um fingers lowers its VSG, so the source keeps 171 mV and HD2 is -66.9 dBc (note "Follower distortion at the low-resistor crossing"). The follower's gate area grew from 24,000 to 37,094 um² for this.

### Headroom

vds - vdsat in mV at the worse peak of the rated output, from the tone bench of the same run (extracted core; `tools/results_table.py --headroom`). The input and cascode figures come from probe fingers in the bench, driven by the core's own nets, because the extracted core has no device of the schematic's name.

| Device | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_cold at 1.62 V | ff_hot at 1.62 V | tt at 1.62 V |
|---|---|---|---|---|---|---|---|---|
| Input unit | 104 | 85 | 116 | 89 | 66 | 85 | 65 | 102 |
| Input cascode | 191 | 305 | 123 | 269 | 213 | 274 | 207 | 193 |
| Load | 139 | 96 | 161 | 129 | 175 | 78 | 127 | 114 |
| Load cascode | 435 | 385 | 165 | 666 | 355 | 371 | 62 | 286 |
| Follower | 790 | 1040 | 704 | 878 | 616 | 869 | 600 | 785 |
| Follower source | 560 | 171 | 437 | 677 | 860 | 330 | 521 | 387 |

### Noise by block

Density referred to the EMF in nV/rtHz, from `.noise` with per-device contributions (`make contributions` at commit 7831c61, extracted core, the same circuit as the sign-off run). Groups add in power. The feedback resistor's group holds the level shift's 45 kOhm, which is in series with it, and the level shift's group holds its sink and the sink's bias.

| Group | tt 150 kHz | tt 1 MHz | ss_hot 150 kHz | ss_hot 1 MHz |
|---|---|---|---|---|
| Input array | 11.20 | 6.72 | 12.24 | 7.76 |
| Feedback resistor | 3.96 | 0.75 | 4.17 | 0.87 |
| Bias, its mirrors, line filters and ready detector | 3.11 | 0.41 | 3.21 | 0.43 |
| Load and its cascode | 2.53 | 2.07 | 3.03 | 2.55 |
| Input cascodes | 0.77 | 0.42 | 0.75 | 0.44 |
| Follower source | 0.58 | 0.52 | 0.73 | 0.67 |
| Follower | 0.42 | 0.41 | 0.57 | 0.56 |
| Replica and cascode gate filter | 0.16 | 0.02 | 0.16 | 0.02 |
| Level shift | 0.09 | 0.02 | 0.31 | 0.07 |

The bias group rose from 2.21 to 3.11 nV/rtHz at 150 kHz at tt when the pload filter was made four times faster, so that the stage current follows the supply after a slow ramp (note "Stage current after a slow supply ramp"). That cost 0.3 % of band noise.

### Noise model

The model bench (`puncap/model_bench.py`, decks in `bench/model/`) first runs the whole chain's `.op`, which biases every block deck, and the chain's `.ac` and `.noise`, which are used for the comparison alone. Each block then runs on its own: one input unit (gm, gds, Cgg, Cgd and its drain noise fitted as 4kT gamma gm plus K/f^af, at the chain's gate voltage and at steps around it for the width curve), one cascode (its two-port and channel noise), the MIM units alone (Cf), the feedback block (the resistor and the level shift's series resistor fitted as a uniform RC line, and the level shift's sink as one noise current drawn from the gate node and from `so`), the load, the follower into the rated load, and the bias lines with the blocks that they drive. Cw and the core's other wiring capacitors are read from the extracted netlist. No device figure is typed in. The model solves the gate node, the units' drain node and `so` for each source. The drawn core is run with each port driven, and the bench fails when its gate capacitance, drain gain, gm or output conductance differs from the model's sum of the blocks by more than 0.5 %, or when the array's or the resistor's noise leaves 0.99 to 1.01 of the model's, so that a block deck that no longer describes the drawn circuit stops the bench. `tools/results_table.py --model` typed the table below from the model.json files of the same sign-off run as the results table (extracted core).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Band noise, model (uVrms) | 9.738 | 9.409 | 11.146 | 8.697 | 10.327 |
| Band noise, chain .noise (uVrms) | 9.738 | 9.408 | 11.148 | 8.696 | 10.327 |
| Difference (dB) | 0.0002 | 0.0003 | 0.0010 | 0.0008 | 0.0008 |
| Noise at 1 MHz, model (nV/rtHz) | 7.127 | 6.870 | 8.280 | 6.245 | 7.566 |
| Noise at 1 MHz, chain .noise (nV/rtHz) | 7.129 | 6.871 | 8.282 | 6.246 | 7.569 |
| Gain at 1 MHz, model (dB) | 5.734 | 4.673 | 4.728 | 6.781 | 6.753 |
| Gain at 1 MHz, chain .ac (dB) | 5.728 | 4.667 | 4.723 | 6.773 | 6.743 |
| Model gain against 20 log(Ca/Cf) (dB) | -0.286 | -0.348 | -0.293 | -0.305 | -0.333 |
| Loop gain at 1 MHz (dB) | 32.8 | 31.3 | 31.8 | 33.6 | 32.7 |
| gamma of one unit | 1.72 | 1.49 | 1.81 | 1.58 | 1.86 |
| Flicker corner of one unit (kHz) | 801 | 953 | 558 | 1301 | 700 |
| Cin = N Cgg (pF) | 50.1 | 51.6 | 48.5 | 52.7 | 50.9 |
| Cw, wiring on the gate node (pF) | 3.18 | 3.18 | 3.18 | 3.18 | 3.18 |
| Resistor and bypass on the gate node (pF) | 0.10 | 0.12 | 0.12 | 0.07 | 0.07 |
| Cf (pF) | 7.50 | 8.42 | 8.42 | 6.63 | 6.63 |
| Noise gain (Ca + Cp + Cf + Cin + Cw)/Ca | 9.061 | 9.223 | 9.013 | 9.174 | 9.055 |
| Thermal optimum, a third of the rest of the gate node (pF) | 28.6 | 28.9 | 28.9 | 28.3 | 28.3 |
| Cin of least band noise (pF) | 43.6 | 43.5 | 39.3 | 47.7 | 43.5 |
| Units of least band noise | 55.1 | 53.3 | 51.1 | 57.5 | 53.8 |

The model's band noise lies within 0.0010 dB of the chain's at every corner (model_agreement_tight holds it at 0.1 dB), and its gain 0.005 to 0.010 dB above the chain's. The agreement is close because every term is solved on the same small-signal network that the chain holds, from its blocks' own runs, and it is not built in. Scaling the unit's Cgg by 1.2 at tt raises Cin from 50.1 to 60.2 pF, the noise gain from 9.06 to 9.73 and the band noise from 9.738 to 10.429 uVrms (`build/venv/bin/python3 -m puncap.model_bench --again FOLDER --cgg-scale 1.2` on the tt model run of the same sign-off run), and the bench then refuses the model, because its gate capacitance no longer matches the drawn core's. tests/test_model.py reruns the unit deck of a schematic model run with a capacitor of 0.2 Cgg on the unit's gate and checks that the bench refuses it and that the model's band noise moves as equation (17) gives (+0.606 against +0.609 dB), and it checks the model against a three-node network with a known answer (note "Model agreement by construction"). The Cin of least band noise is 39 to 48 pF, inside the 27.5 to 82.5 pF window and below the drawn array's 48.5 to 52.7 pF. `make width` checks the model's width curve against the whole chain at nine unit counts on the schematics ([doc/width.rst](doc/width.rst)).

### Crossings

Each bench ran once, outside CI, at the five crossings that the specification's ranges allow (ss, -40 C, 1.62 V with res and cap low; ff, 105 C, 1.62 V; ff, -40 C, 1.98 V with res and cap high; ss, 105 C, 1.62 V with res low; ss, -40 C, 1.98 V with res and cap high). `make crossings` writes the table in doc/crossings.rst (run at commit 2c85326, whose circuits are those of the sign-off run). Every binding row is met there, and the model comes within 0.0023 dB of the chain's band noise. The follower's source keeps 132 mV at ss, -40 C, 1.62 V with res and cap low, where HD3 is now -71.4 dBc against the -60.6 dBc that had missed the tone_hd3 row. `settle` falls at 35.3 and 36.3 us at the two cold, high-supply crossings, inside the release row's 40 us, and the ready detector releases at 1.48 to 1.54 V. Two project rows miss there, and both stand in `signoff/pending`: ramp_stage_current at the two cold, high-supply crossings (2.34 and 2.09 % against 2 %), and replica_room at the two hot, low-supply crossings (-5.6 and -12.4 mV), where the detector still releases at 1.52 and 1.54 V. The other misses are in rows that the specification states at tt alone: the supply current reaches 8.29 mA at ff, 105 C, 1.62 V and 8.27 mA at ss, 105 C, 1.62 V with res low, and the noise at 1 MHz exceeds the stretch goal at the hot crossings.

### Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the tree, and the named row must then fail at some corner. Both configurations ended with every fault caught.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/dead_startup.patch` | The start-up device's gate tied to vss, so the beta multiplier can stay at zero current | bias_settle |
| `tests/faults/short_feedback_resistor.patch` | Eight of the ten feedback resistor units with both ends on one node (5.0 to about 1 MOhm). In a scratch copy of an earlier design the model bench read 10.134 uVrms of band noise at tt against 9.719, from the resistor's term (not repeated since) | hp_corner (24.9 kHz at ff_cold in a scratch run with the level shift in place) |
| `tests/faults/open_drain.patch` (layout) | A drain strip of every input row left off its rail | LVS of puncap_input |

## Layout

![The drawn input core](doc/puncap_input_layout.png)

The core is 376.0 by 135.6 um (signoff's figure puncap_input.area_um2 = 50,971 um²). Eight input rows of 224 fingers (8 units of 28 at W = 5 um, L = 1 um) share one continuous diffusion each, in one orientation, with two dummy fingers at each row end and a p-tap strip under every row. The four cascode rows of 200 fingers sit above them, and one vss guard ring holds both. The dn, ncg and so trunks run on met3 at the left. At the right the gate trunk runs beside a vss trunk, and beyond that the four Cf units stand in a column, their top plates reached by met4 bridges over the vss trunk. Each top plate is contacted at one corner only, because Magic counts met4 over the met3 bottom plate as coupling to fb (an extraction of a variant with a full met4 cover added 310 fF).

`signoff run signoff/puncap_input.toml` checks the core alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against `circuit/puncap_input.sp`, the input_cap row on the extraction at all five corners, and the planted layout fault, which LVS catches. The review of the drawn core found that this DRC runs no antenna or density rules, so the core has not been checked against them. The extraction is capacitance only, so no rail drop or gate resistance reaches a bench (findings L1 to L5 in doc/design_review.rst, open). It puts 2.05 pF from the gate net to vss, 1.7 fF to fb, none to so and 620 fF to dn.

Magic extracts each finger as its own transistor (2,624), which took a tone run from 20 s to 8.5 minutes. `make extract` therefore gathers the fingers into the schematic's 88 units with `layout/merge_fingers.py`, keeping every extracted capacitor, and signoff/puncap.toml simulates that netlist. At tt it read 7.1076 nV/rtHz and 67.00 degrees against 7.1047 and 66.99 on the per-finger netlist, with the same gain, before the cascode gate replica changed.

## Using it

The project was built and signed off with these tools, which must be on the machine:

| Tool | Version | Where to get it |
|---|---|---|
| ngspice | 45 | ngspice.sourceforge.io, or your distribution's package |
| SKY130 PDK | open_pdks 1.0.493 (commit 3e0e31dc), sky130_fd_pr at afc63d29 | Build sky130A with open_pdks and point `$PDK_ROOT` at the folder that holds it (here /opt/pdk) |
| Magic | 8.3.629 | opencircuitdesign.com/magic |
| netgen | 1.5.321 | opencircuitdesign.com/netgen |
| KLayout | 0.30.8, with its Python module | klayout.de (the kit's DRC deck runs in it) |
| signoff | 1.6c | The sign-off command of this project's build machines, installed under /opt/signoff with the command on PATH. It is not part of this repository and is not on a package registry. |
| GNU make, patch, Python | make 4.4, Python 3.11 or 3.13 | Your distribution. `tools/setup.sh` installs patch, make and python3-venv from Debian where they are missing, makes a virtual environment in `build/venv` from the first python3 on PATH, and installs the Python packages of `requirements.txt` (numpy, scipy, matplotlib, gdstk, pytest) into it from PyPI. A distribution's own python3 refuses pip outside a virtual environment, so every Python step runs from `build/venv`, the benches' scripts in `signoff/puncap.toml` included. |

`signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. `make` and `make test` run `tools/setup.sh` first.

| Command | What it does |
|---|---|
| `make` | Draws and extracts the core, then runs every bench at tt (ac, noise, loop, startup, ramp, brownout, tone, psrr, incap, dc and model) and prints its figures and the rows it judges. |
| `make test` | Runs the Python tests, then `signoff run` on each configuration in `signoff/`. |
| `make gds` | Writes `build/gds/puncap_input.gds` from `layout/puncap_input.py`. |
| `make extract` | Extracts the core and writes `build/extracted/puncap_input_merged.spice`. |
| `make layout-png` | Redraws `doc/puncap_input_layout.png` from the GDS. |
| `make crossings` | Runs every bench once at the five crossings and rewrites doc/crossings.rst (outside CI, about 20 minutes, two runs at a time). |
| `make width` | Runs the model bench on the schematics at nine input unit counts (24 to 128) at tt and rewrites doc/width.rst and doc/width.png with the whole chain's `.noise` against the model's width curve (outside CI). |
| `make datasheet` | Redraws the datasheet's curves and rewrites doc/datasheet_figures.rst from the sign-off run in `build/signoff/puncap/spec` (`RUN=folder` for another run's spec folder). |
| `make contributions` | Prints the noise of each block referred to the EMF at tt and ss_hot. |
| `make tables` | Writes the device tables (gm/ID, fT, VGS, VDsat, gamma, flicker at 150 kHz and 1 MHz) to `build/tables/`. |
| `make input` | Rewrites `circuit/puncap_input.sp` from `circuit/gen_input.py`. |
| `signoff sim signoff/puncap.toml BENCH --corner C` | Runs one bench at one corner while you design. The ac, noise and loop benches refuse to run on the schematic (`--schematic`), so run `make extract` first. |

## Ports

| Cell | Ports | Contents |
|---|---|---|
| puncap | vdd vss in out | puncap_core with so and fb joined |
| puncap_core | vdd vss in out so fb | The blocks and their estimated wire loads. The loop bench breaks it between so and fb. |
| puncap_input | gate so fb ncg vss | The drawn core: 64 input units in eight rows with two dummy fingers at each row end, 8 cascodes, and Cf |
| puncap_cascode_bias | iref settle_n ncg vss | The cascode gate replica (four input units at 80 uA under a res_high_po shift of 6 and 4 squares, with an lvt pfet limiter across the 6), its 1 MOhm filter with 360 pF of decoupling, and the filter's bypass switch |
| puncap_load | vdd so pload pcasc | Cascoded pfet_01v8 load (4 units) with an lvt cascode (16 units) |
| puncap_feedback | gate so settle iref vss | 5 MOhm of res_high_po and its bypass nfet, and the level shift: 45 kOhm from the port so (the core's fb) to the top of the 5 MOhm, with a sink from that node whose current, set from iref by an lvt pfet, is near zero when cold and 2.2 uA at ff_hot, behind a filtered gate that settle bypasses |
| puncap_follower | vdd vss so out pfol | 64 pfet_01v8_lvt follower units in 3 um fingers (body on out), the estimated junction of their n-well, and their 0.8 mA source |
| puncap_bias | vdd vss settle settle_n pload pcasc pfol iref ichg | Beta multiplier with start-up, mirrors, the pcasc replica, three filtered gate lines with their bypass switches (pload with 0.93 MOhm and 122 pF, pcasc and pfol with 3.7 MOhm), and the ready detector that holds ichg at vss until its replica, behind a fixed drop, reaches 70 % of its sink's current, with its hysteresis |
| puncap_settle | vdd vss ichg settle settle_n | Power-on pulse from a timing capacitor of nine nfet gates (25.8 to 41.6 pF as the pulse sees it over its swing) charged by ichg |

Compared with the plan, the cascode gate replica and its filter sit in puncap_cascode_bias, which takes settle_n for the filter's bypass, the follower's source takes its own line pfol, the load's cascode takes its own line pcasc, puncap_settle takes ichg from the bias and gives settle_n, puncap_bias takes settle_n for the pfol line's pfet bypass, and puncap_feedback takes iref for its level shift.

## Open items

`signoff/pending` lists what is not met or not built, and CI prints it. It holds the stretch row noise_1mhz_typical, with its best figure and three attempts, the distortion aim of -66 dBc at every corner with its attempts, the crossing misses of ramp_stage_current and replica_room, the design item extracted_label (six blocks have no layout yet), and the parts of the specification that are not built: the gain bank for FM-band use, its control logic's seven rows and the logic's planted fault. doc/design_review.rst holds the review findings and how each is covered; the layout findings L1 to L5, the planned work's P2 to P5 and the supply rejection goal (D7) are open. Design failures met on the way are under doc/notes/.

## Continuous integration

`.ci/run` installs make, patch and python3-venv from Debian, runs `tools/setup.sh` for the virtual environment, the Python packages and the tool checks (ngspice, Magic, netgen, `signoff` and the PDK), runs `make test` and prints `signoff/pending`. It passes with an empty HOME. The run on a clean clone at commit 7831c61, with an empty HOME and Debian's python3 (3.13.5) first on PATH, took 569 s of wall time (42.6 CPU-minutes of user time) on an 8-core machine, against the 30-minute aim, while a crossing run used two of the cores. It ran 206 tests and ended with SIGNOFF OPEN for puncap (46 of 53 items met, the seven open ones being the control logic's rows that `signoff/pending` lists as not built, and both planted circuit faults caught) and SIGNOFF PASS for puncap_input. The results, headroom and model tables above and the datasheet were typed from that run. A second run on a clean clone of commit 8da7dae, after the documents, the datasheet tool and `signoff/pending` had changed, also passed with the same verdicts, in 524 s of wall time (45.4 CPU-minutes) with nothing else running.
