# puncap

puncap is a low-noise preamplifier IP for the capacitive antenna of an AM car-radio tuner, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 105 C). The antenna EMF reaches the input through the 15 pF antenna capacitance, with 60 pF of cable and pad parasitic on the input node. A 7.5 pF MIM capacitor from the input stage's output closes the loop, so the gain is set by the capacitor ratio (about 2). The input nfet array is sized by capacitive noise matching: its 52 to 58 pF of gate capacitance lies between the thermal and the flicker optimum, so the noise referred to the EMF is the stage's voltage noise times (Ca + Cp + Cf + Cin)/Ca, as in section 4.2 of "Low-Noise Monolithic Amplifier Design: Bipolar versus CMOS".

Every block is a hand-written SPICE subcircuit under `circuit/`, except `circuit/puncap_input.sp`, which `circuit/gen_input.py` types out because the array is 64 repeated units. No block is drawn yet.

## Block diagram

```
 EMF --||-- in ---+------------+----------------------+ fb ----- (so and fb joined in puncap)
      Ca 15p      | Cp 60p     +---- Cf 7.5p ---------+
                 ---           +---- R 5 MOhm --------+  (puncap_feedback, bypassed while settle is high)
                 vss           |
                        gate --+ 64 x nfet -- cascode -- so --+-- follower --- out --+-- 10p || 10k
                                          (gate ncg from a    |   (16 x lvt pfet,    |
                                           filtered replica)  |    body on out)      |
                                               cascoded pfet load (pload, pcasc)   source (pfol)

 puncap_bias: beta multiplier with start-up; filtered lines pload, pcasc, pfol; iref to the replica
 puncap_settle: power-on pulse (settle, settle_n) timed by a current from the bias (ichg)
```

The loop is closed around the input stage. The stage output `so` sits at the input's VGS because R carries no DC current, and the follower buffers `so` into the load. While `settle` is high after power-up, nfet switches short R and the three gate-line filter resistors, and an lvt pfet switch (driven by `settle_n`) shorts the cascode gate filter, so the chain is at its operating point when the pulse ends. The beta multiplier's current charges the pulse's timing capacitor, so the pulse cannot end before the bias runs. With a 10 us supply ramp the pulse ends 28.4 to 29.3 us after the ramp starts, and the chain carries no signal before then.

## Results

Every row of the specification at every corner, from the schematic, as the sign-off run inside the last CI run on a clean clone gave it (`signoff run signoff/puncap.toml`, SIGNOFF OPEN, with model_agreement open because the model is not built yet). The table was typed out by `tools/results_table.py` from that run's `build/signoff/puncap/spec/values.csv`. Noise figures come from `.noise` only. Mismatch rows use 20 fixed seeds at tt.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| noise_1mhz | ≤ 10 | nV/rtHz | 7 met | 6.753 met | 8.133 met | 6.132 met | 7.379 met |
| noise_band | ≤ 15 | uVrms | 9.542 met | 9.229 met | 10.93 met | 8.516 met | 10.06 met |
| gain | ≥ 4.5 and ≤ 7.5 | dB | 5.691 met | 4.606 met | 4.692 met | 6.726 met | 6.747 met |
| flatness | ≤ 0.5 | dB | 0.01949 met | 0.02884 met | 0.02834 met | 0.01003 met | 0.0104 met |
| hp_corner | ≤ 20 | kHz | 3.897 met | 3.237 met | 3.012 met | 5.115 met | 4.754 met |
| phase_margin | ≥ 50 | deg | 68.54 met | 70.33 met | 68.98 met | 67.81 met | 67.28 met |
| bias_settle | ≤ 10 | % | 0.01991 met | 0.06007 met | 0.04905 met | 0.00351 met | 0.01297 met |
| supply_current | ≤ 7 | mA | 6.017 met |  |  |  |  |
| input_cap | ≥ 27.5 and ≤ 82.5 | pF | 54.2 met | 54.08 met | 51.83 met | 58.12 met | 58.23 met |
| tone_tt | ≥ 4.5 and ≤ 7.5 | dB | 5.688 met |  |  |  |  |
| tone | ≥ 4.5 and ≤ 7.5 | dB | 5.688 met | 4.59 met | 4.684 met | 6.723 met | 6.729 met |
| model_agreement | ≤ 1.5 | dB | not built | not built | not built | not built | not built |
| bias_mismatch | ≤ 0.05 |  | 0.01352 met, 20 samples |  |  |  |  |
| out_dc_mismatch | ≤ 0.01 | V | 0.002182 met, 20 samples |  |  |  |  |
| hd3 (stretch) | ≤ -60 | dBc | -79.76 met |  |  |  |  |
| noise_1mhz_typical (stretch) | ≤ 7 | nV/rtHz | 6.9996 met |  |  |  |  |
| tone_headroom | ≥ 0 | mV | 114.3 met | 84.52 met | 95.88 met | 92.37 met | 59.29 met |

The corners are those of the specification: tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, -40 and 105 C, res and cap high), ff_cold and ff_hot (ff, 1.98 V, -40 and 105 C, res and cap low). tone_headroom is the project's own row: the smallest vds - vdsat over the rated 0.3 Vpp output of the six devices listed below, at that corner's own bias current.

The gain margin is smallest at ss_cold, where the cap-high corner alone takes the ideal gain to 5.0 dB. The loop's finite gain at 1 MHz (its unity-gain frequency is 37 MHz at ss_cold, loop bench) and the follower's loss into 10 kOhm take 0.4 dB more.

The follower source is the tightest device at the top of the swing. A tone bench run at the crossing ss, -40 C, 1.62 V with res and cap low (the ss_cold deck of this run with its res and cap includes changed, schematic) gave 16 mV for the source, 69 mV for the load and -48 dBc of HD3. The other crossings have not been run.

### Headroom

vds - vdsat in mV at the worse peak of the rated output, from the tone bench of the same run (schematic).

| Device | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Input unit | 114 | 85 | 141 | 92 | 145 |
| Input cascode | 209 | 343 | 130 | 274 | 59 |
| Load | 141 | 104 | 162 | 129 | 177 |
| Load cascode | 352 | 344 | 96 | 578 | 304 |
| Follower | 882 | 1152 | 796 | 952 | 596 |
| Follower source | 448 | 89 | 353 | 549 | 803 |

### Noise by block

Density referred to the EMF in nV/rtHz, from `.noise` with per-device contributions (`signoff sim signoff/puncap.toml contrib --corner tt`, schematic). Groups add in power.

| Group | tt 150 kHz | tt 1 MHz | ss_hot 150 kHz | ss_hot 1 MHz |
|---|---|---|---|---|
| Input array | 11.0 | 6.59 | 12.0 | 7.61 |
| Feedback resistor | 3.97 | 0.75 | 4.19 | 0.87 |
| Load | 2.43 | 1.99 | 2.90 | 2.44 |
| Bias, its mirrors and line filters | 2.10 | 0.34 | 2.23 | 0.39 |
| Input cascodes | 0.85 | 0.42 | 0.74 | 0.38 |
| Follower source | 0.72 | 0.64 | 0.88 | 0.80 |
| Follower | 0.54 | 0.52 | 0.72 | 0.70 |
| Replica and cascode gate filter | 0.39 | 0.06 | 0.35 | 0.05 |

## Using it

You need ngspice 45, GNU make, Python 3.11 with numpy, scipy, matplotlib, gdstk and pytest, the SKY130 PDK under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. It must be installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Runs every bench at tt and prints its figures and the rows it judges. |
| `make test` | Runs the measurement package's tests, then `signoff run` on each configuration in `signoff/`. |
| `make tables` | Writes the device tables (gm/ID, fT, VGS, VDsat, gamma, flicker at 150 kHz and 1 MHz) to `build/tables/`. |
| `make input` | Rewrites `circuit/puncap_input.sp` from `circuit/gen_input.py`. |
| `signoff sim signoff/puncap.toml BENCH --corner C` | Runs one bench at one corner while you design. |


## Ports

| Cell | Ports | Contents |
|---|---|---|
| puncap | vdd vss in out | puncap_core with so and fb joined |
| puncap_core | vdd vss in out so fb | The blocks and their estimated wire loads. The loop bench breaks it between so and fb. |
| puncap_input | gate so fb ncg vss | The drawn core: 64 input units in eight rows with two dummy fingers at each row end, 8 cascodes, and Cf |
| puncap_cascode_bias | iref settle_n ncg vss | The cascode gate replica (one input unit under a res_high_po shift), its 1 MOhm filter with 120 pF of decoupling, and the filter's bypass switch |
| puncap_load | vdd so pload pcasc | Cascoded pfet_01v8 load with an lvt cascode |
| puncap_feedback | gate fb settle vss | 5 MOhm of res_high_po and its bypass nfet |
| puncap_follower | vdd vss so out pfol | 16 pfet_01v8_lvt follower units (body on out) and their 0.8 mA source |
| puncap_bias | vdd vss settle pload pcasc pfol iref ichg | Beta multiplier with start-up, mirrors, the pcasc replica and three filtered gate lines |
| puncap_settle | vdd vss ichg settle settle_n | Power-on pulse from a timing capacitor charged by ichg |

Compared with the plan, the cascode gate replica and its filter sit in puncap_cascode_bias, which takes settle_n for the filter's bypass, the follower's source takes its own line pfol, the load's cascode takes its own line pcasc, and puncap_settle takes ichg from the bias and gives settle_n.

## Open items

`signoff/pending` lists what is not built or not met. Today it holds the model and its agreement row, the drawn and extracted input core (and the three rows that must be met on it), the layout fault, the circuit fault that must move a model figure, the datasheet, and the crossing runs. doc/design_review.rst holds the review findings and how each is covered. Design failures met on the way are under doc/notes/.

## Continuous integration

`.ci/run` installs make and patch from Debian and the Python packages from PyPI, checks that ngspice, `signoff` and the PDK are present, runs `make test` and prints `signoff/pending`. It passes with an empty HOME. Its last run, on a clean clone with an empty HOME, took 37 s of wall time and 3.3 CPU-minutes on an 8-core machine, and ended with SIGNOFF OPEN.
