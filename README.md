# puncap

puncap is a low-noise preamplifier IP for the capacitive antenna of an AM car-radio tuner, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 105 C). The antenna EMF reaches the input through the 15 pF antenna capacitance, with 60 pF of cable and pad parasitic on the input node. A 7.5 pF MIM capacitor from the input stage's output closes the loop, so the gain is set by the capacitor ratio (about 2). The input nfet array is sized by capacitive noise matching: its 56 to 65 pF of gate capacitance (extracted, over the corners) lies between the thermal and the flicker optimum, so the noise referred to the EMF is the stage's voltage noise times (Ca + Cp + Cf + Cin)/Ca, as in section 4.2 of "Low-Noise Monolithic Amplifier Design: Bipolar versus CMOS".

A Python model (`puncap/model.py`) evaluates equation (17) of that section with figures that the model bench takes from block `.noise` and `.ac` runs at each corner, and it gives the gain error, the band noise and the noise against input width. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide: pins, operating conditions, every figure at every corner with its source and run, and the main curves.

Every block is a hand-written SPICE subcircuit under `circuit/`, except `circuit/puncap_input.sp`, which `circuit/gen_input.py` types out because the array is 64 repeated units. The input core (puncap_input: the array, its dummies, its cascodes and Cf) is drawn by `layout/puncap_input.py`, and every full-chain bench simulates it from its extraction. The other blocks stay schematic, with estimated wire loads for the nets between them and the core.

## Block diagram

```
 EMF --||-- in ---+------------+----------------------+ fb ----- (so and fb joined in puncap)
      Ca 15p      | Cp 60p     +---- Cf 7.5p ---------+
                 ---           +---- R 5 MOhm --------+  (puncap_feedback, bypassed while settle is high)
                 vss           |
                        gate --+ 64 x nfet -- cascode -- so --+-- follower --- out --+-- 10p || 10k
                                          (gate ncg from      |   (32 x lvt pfet,    |
                                           puncap_cascode_    |    body on out)      |
                                           bias)              |                      |
                                               cascoded pfet load (pload, pcasc)   source (pfol)

 puncap_bias: beta multiplier with start-up; filtered lines pload, pcasc, pfol; iref to the replica
 puncap_cascode_bias: replica of four input units, 1 MOhm filter and 360 pF on ncg
 puncap_settle: power-on pulse (settle, settle_n) timed by a current from the bias (ichg)
```

The loop is closed around the input stage. The stage output `so` sits at the input's VGS because R carries no DC current, and the follower buffers `so` into the load. While `settle` is high after power-up, nfet switches short R and the three gate-line filter resistors, and an lvt pfet switch (driven by `settle_n`) shorts the cascode gate filter, so the chain is at its operating point when the pulse ends. The beta multiplier's current charges the pulse's timing capacitor, so the pulse cannot end before the bias runs. With a 10 us supply ramp the pulse ends 28.4 to 29.3 us after the ramp starts (the startup deck with a crossing measure added, run at each corner before the core was drawn; the pulse has not changed since), and the chain carries no signal before then.

## Results

Every row of the specification at every corner, as the sign-off run inside the CI run on a clean clone at commit c85af80 gave it (`signoff run signoff/puncap.toml`, SIGNOFF PASS). The datasheet's tables and curves come from the same run. The table was typed out by `tools/results_table.py` from that run's `build/signoff/puncap/spec/values.csv`. Source says which netlist of the input core the row's runs simulated, read from each run's cells file: every row comes from the extracted core with the other blocks on their schematics, and model_agreement compares the model with the whole chain's `.noise` on that netlist. Note that values.csv itself labels these rows schematic, because signoff calls a run schematic while any of its cells is (listed in `signoff/pending` as extracted_label). Noise figures come from `.noise` only. Mismatch rows use 20 fixed seeds at tt.

| Row | Limit | Unit | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| noise_1mhz | ≤ 10 | nV/rtHz | extracted core | 7.133 met | 6.877 met | 8.286 met | 6.246 met | 7.52 met |
| noise_band | ≤ 15 | uVrms | extracted core | 9.719 met | 9.394 met | 11.13 met | 8.67 met | 10.24 met |
| gain | ≥ 4.5 and ≤ 7.5 | dB | extracted core | 5.734 met | 4.66 met | 4.733 met | 6.788 met | 6.797 met |
| flatness | ≤ 0.5 | dB | extracted core | 0.01515 met | 0.0244 met | 0.023 met | 0.006622 met | 0.006319 met |
| hp_corner | ≤ 20 | kHz | extracted core | 3.919 met | 3.259 met | 3.027 met | 5.16 met | 4.784 met |
| phase_margin | ≥ 50 | deg | extracted core | 67.14 met | 69.43 met | 67.49 met | 66.37 met | 65.69 met |
| bias_settle | ≤ 10 | % | extracted core | 0.02288 met | 0.0699 met | 0.05236 met | 0.005198 met | 0.01432 met |
| supply_current | ≤ 7 | mA | extracted core | 6.083 met |  |  |  |  |
| input_cap | ≥ 27.5 and ≤ 82.5 | pF | extracted core | 58.98 met | 57.99 met | 56.51 met | 62.91 met | 65.15 met |
| tone_tt | ≥ 4.5 and ≤ 7.5 | dB | extracted core | 5.731 met |  |  |  |  |
| tone | ≥ 4.5 and ≤ 7.5 | dB | extracted core | 5.731 met | 4.651 met | 4.722 met | 6.785 met | 6.772 met |
| model_agreement | ≤ 1.5 | dB | model against the extracted core | 0.00257 met | 0.002717 met | 0.002156 met | 0.003008 met | 0.00181 met |
| bias_mismatch | ≤ 0.05 |  | extracted core | 0.01248 met, 20 samples |  |  |  |  |
| out_dc_mismatch | ≤ 0.01 | V | extracted core | 0.001681 met, 20 samples |  |  |  |  |
| hd3 (stretch) | ≤ -60 | dBc | extracted core | -79.5 met |  |  |  |  |
| noise_1mhz_typical (stretch) | ≤ 7 | nV/rtHz | extracted core | 7.133 **missed** |  |  |  |  |
| gain_band_min | ≥ 4.5 | dB | extracted core | 5.728 met | 4.651 met | 4.726 met | 6.784 met | 6.794 met |
| gain_band_max | ≤ 7.5 | dB | extracted core | 5.743 met | 4.676 met | 4.749 met | 6.79 met | 6.8 met |
| tone_headroom | ≥ 0 | mV | extracted core | 102.2 met | 82.18 met | 121.9 met | 85.7 met | 49 met |
| tone_headroom_low_supply, vdd=1.62 | ≥ 0 | mV | extracted core | 99.96 met |  |  | 81.52 met | 55.92 met |

The corners are those of the specification: tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, -40 and 105 C, res and cap high), ff_cold and ff_hot (ff, 1.98 V, -40 and 105 C, res and cap low). The project's own rows are gain_band_min and gain_band_max (the gain over the whole band of 150 kHz to 1.7 MHz, which the gain row at 1 MHz does not bound), tone_headroom (the smallest vds - vdsat of the six devices below over the rated 0.3 Vpp output, at that corner's own bias current) and tone_headroom_low_supply (the same at 1.62 V at tt, ff_cold and ff_hot).

The gain margin is smallest at ss_cold, where the cap-high Cf of 8.42 pF alone takes the ideal gain to 5.02 dB. The stage's finite loop gain in the band and the follower's loss into 10 kOhm take 0.36 dB more. The stretch row noise_1mhz_typical misses by 0.13 nV/rtHz, mainly because the drawn core and its wiring put 3.2 pF on the input node beyond Cin and Cf. A stage current of 5.75 mA met it at tt (6.967 nV/rtHz) but took the ss_cold gain from 4.651 to 4.629 dB, so it was not kept (note "Typical noise goal at 1 MHz", with the other two attempts).

### Headroom

vds - vdsat in mV at the worse peak of the rated output, from the tone bench of the same run (extracted core; `tools/results_table.py --headroom`). The input and cascode figures come from probe fingers in the bench, driven by the core's own nets, because the extracted core has no device of the schematic's name.

| Device | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_cold at 1.62 V | ff_hot at 1.62 V | tt at 1.62 V |
|---|---|---|---|---|---|---|---|---|
| Input unit | 102 | 82 | 124 | 86 | 123 | 82 | 119 | 100 |
| Input cascode | 198 | 330 | 122 | 259 | 49 | 264 | 56 | 201 |
| Load | 145 | 105 | 170 | 133 | 185 | 90 | 137 | 123 |
| Load cascode | 398 | 376 | 150 | 617 | 371 | 316 | 69 | 248 |
| Follower | 856 | 1126 | 765 | 929 | 570 | 921 | 563 | 852 |
| Follower source | 490 | 123 | 405 | 585 | 855 | 240 | 510 | 317 |

### Noise by block

Density referred to the EMF in nV/rtHz, from `.noise` with per-device contributions (`make contributions`, extracted core, the same circuit as the sign-off run). Groups add in power.

| Group | tt 150 kHz | tt 1 MHz | ss_hot 150 kHz | ss_hot 1 MHz |
|---|---|---|---|---|
| Input array | 11.20 | 6.72 | 12.25 | 7.76 |
| Feedback resistor | 3.97 | 0.75 | 4.19 | 0.87 |
| Load and its cascode | 2.53 | 2.08 | 3.02 | 2.54 |
| Bias, its mirrors and line filters | 2.22 | 0.35 | 2.34 | 0.40 |
| Input cascodes | 0.78 | 0.43 | 0.71 | 0.41 |
| Follower source | 0.65 | 0.58 | 0.79 | 0.72 |
| Follower | 0.47 | 0.46 | 0.64 | 0.63 |
| Replica and cascode gate filter | 0.16 | 0.02 | 0.15 | 0.02 |

### Noise model

`puncap/model.py` adds up, at the EMF, the input array's voltage noise times (Ca + Cp + Cf + Cin)/Ca (equation (17)) and the other blocks' noise, each referred through the node admittances, and gives the closed-loop gain from Ca/Cf, the loop gain and the follower's loss. The model bench (`puncap/model_bench.py`, decks in `bench/model/`) first runs the whole chain's `.op`, `.ac` and `.noise`, then biases each block at that operating point and runs it alone: one input unit (gm, Cgg, and its drain noise fitted as 4kT gamma gm plus K/f^af, at the chain's gate voltage and at eleven steps around it for the width curve), one cascode, the drawn core with each port driven in turn, the feedback resistor, the load, the follower into the rated load, and the bias lines with the blocks that they drive. No device figure is typed in. `tools/results_table.py --model` typed the table below from the model.json files of the same sign-off run as the results table (extracted core).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Band noise, model (uVrms) | 9.717 | 9.392 | 11.130 | 8.667 | 10.240 |
| Band noise, chain .noise (uVrms) | 9.720 | 9.395 | 11.133 | 8.670 | 10.242 |
| Difference (dB) | 0.0026 | 0.0027 | 0.0022 | 0.0030 | 0.0018 |
| Noise at 1 MHz, model (nV/rtHz) | 7.130 | 6.874 | 8.283 | 6.243 | 7.518 |
| Noise at 1 MHz, chain .noise (nV/rtHz) | 7.133 | 6.877 | 8.286 | 6.246 | 7.520 |
| Gain at 1 MHz, model (dB) | 5.773 | 4.703 | 4.766 | 6.838 | 6.840 |
| Gain at 1 MHz, chain .ac (dB) | 5.734 | 4.660 | 4.733 | 6.788 | 6.797 |
| Model gain against 20 log(Ca/Cf) (dB) | -0.232 | -0.301 | -0.238 | -0.227 | -0.216 |
| Loop gain at 1 MHz (dB) | 34.4 | 32.9 | 33.5 | 35.2 | 35.0 |
| gamma of one unit | 1.72 | 1.49 | 1.81 | 1.58 | 1.90 |
| Flicker corner of one unit (kHz) | 800 | 952 | 560 | 1298 | 731 |
| Cin, the units alone (pF) | 50.2 | 51.7 | 48.4 | 52.9 | 49.5 |
| Gate node on chip beyond Cin and Cf (pF) | 3.25 | 3.25 | 3.25 | 3.24 | 3.24 |
| Cf (pF) | 7.51 | 8.43 | 8.43 | 6.65 | 6.66 |
| Thermal optimum, (Ca + Cp + Cf)/3 (pF) | 28.6 | 28.9 | 28.9 | 28.3 | 28.3 |
| Cin of least band noise (pF) | 43.7 | 43.5 | 38.6 | 48.0 | 43.1 |
| Units of least band noise | 55.1 | 53.1 | 50.3 | 57.7 | 55.3 |

The model's band noise lies within 0.003 dB of the chain's at every corner. Its gain reads 0.03 to 0.05 dB above the chain's, mainly because the input deck holds the cascode gate still (note "Model and the input's drain node"). The Cin of least band noise is 39 to 48 pF, inside the 27.5 to 82.5 pF window and below the drawn array's 48 to 53 pF, which costs 0.01 to 0.05 dB of band noise. `make width` checks the model's width curve against the whole chain at nine unit counts on the schematics ([doc/width.rst](doc/width.rst)): the points lie within 0.02 dB of the curve, and the lowest is at 56 units.

### Crossings

Each bench ran once, outside CI, at the four crossings that the specification's ranges allow (ss, -40 C, 1.62 V with res and cap low; ff, 105 C, 1.62 V; ff, -40 C, 1.98 V with res and cap high; ss, 105 C, 1.62 V with res low). `make crossings` writes the table in doc/crossings.rst. Every binding row is met there, and the model comes within 0.0033 dB of the chain's band noise. The misses are all in rows that the specification states at tt alone: the supply current reaches 8.27 mA at ff, 105 C, 1.62 V, HD3 is -57.6 to -57.9 dBc at two crossings, and the noise at 1 MHz exceeds the stretch goal at the hot ones.

### Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the tree, and the named row must then fail at some corner. Both configurations ended with every fault caught.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/dead_startup.patch` | The start-up device's gate tied to vss, so the beta multiplier can stay at zero current | bias_settle |
| `tests/faults/short_feedback_resistor.patch` | Eight of the ten feedback resistor units with both ends on one node (5.0 to about 1 MOhm). In a scratch copy the model bench read 10.136 uVrms of band noise at tt against 9.717, from the resistor's term | hp_corner: 25.9 kHz at ff_cold and 19.7 kHz at tt in a scratch copy (limit 20) |
| `tests/faults/open_drain.patch` (layout) | A drain strip of every input row left off its rail | LVS of puncap_input |

## Layout

![The drawn input core](doc/puncap_input_layout.png)

The core is 376.0 by 135.6 um (signoff's figure puncap_input.area_um2 = 50,971 um²). Eight input rows of 224 fingers (8 units of 28 at W = 5 um, L = 1 um) share one continuous diffusion each, in one orientation, with two dummy fingers at each row end and a p-tap strip under every row. The four cascode rows of 200 fingers sit above them, and one vss guard ring holds both. The dn, ncg and so trunks run on met3 at the left. At the right the gate trunk runs beside a vss trunk, and beyond that the four Cf units stand in a column, their top plates reached by met4 bridges over the vss trunk. Each top plate is contacted at one corner only, because Magic counts met4 over the met3 bottom plate as coupling to fb (an extraction of a variant with a full met4 cover added 310 fF).

`signoff run signoff/puncap_input.toml` checks the core alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against `circuit/puncap_input.sp`, the input_cap row on the extraction at all five corners, and the planted layout fault (`tests/faults/open_drain.patch`, a drain strip of every row left off its rail), which LVS catches. It ended SIGNOFF PASS in the last CI run. The extraction (capacitance only) puts 2.05 pF from the gate net to vss, 1.7 fF to fb, none to so and 620 fF to dn. The gate-dn part adds input capacitance but almost no gain error, because dn is the cascode's low-impedance source.

Magic extracts each finger as its own transistor (2,624), which took a tone run from 20 s to 8.5 minutes. `make extract` therefore gathers the fingers into the schematic's 88 units with `layout/merge_fingers.py`, keeping every extracted capacitor, and signoff/puncap.toml simulates that netlist. At tt it reads 7.1076 nV/rtHz and 67.00 degrees against 7.1047 and 66.99 on the per-finger netlist, with the same gain.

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
| GNU make, patch, Python | make 4.4, Python 3.11 | Your distribution. `tools/setup.sh` installs patch and make from Debian where they are missing, and the Python packages of `requirements.txt` (numpy, scipy, matplotlib, gdstk, pytest) from PyPI. |

`signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. `make` and `make test` run `tools/setup.sh` first.

| Command | What it does |
|---|---|
| `make` | Draws and extracts the core, then runs every bench at tt and prints its figures and the rows it judges. |
| `make test` | Runs the Python tests, then `signoff run` on each configuration in `signoff/`. |
| `make gds` | Writes `build/gds/puncap_input.gds` from `layout/puncap_input.py`. |
| `make extract` | Extracts the core and writes `build/extracted/puncap_input_merged.spice`. |
| `make layout-png` | Redraws `doc/puncap_input_layout.png` from the GDS. |
| `make crossings` | Runs every bench once at the four crossings and rewrites doc/crossings.rst (outside CI, about 5 minutes). |
| `make width` | Runs the model bench on the schematics at nine input unit counts (24 to 128) at tt and rewrites doc/width.rst and doc/width.png with the whole chain's `.noise` against the model's width curve (outside CI, about 20 s). |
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
| puncap_cascode_bias | iref settle_n ncg vss | The cascode gate replica (four input units at 80 uA under a res_high_po shift), its 1 MOhm filter with 360 pF of decoupling, and the filter's bypass switch |
| puncap_load | vdd so pload pcasc | Cascoded pfet_01v8 load (4 units) with an lvt cascode (8 units) |
| puncap_feedback | gate fb settle vss | 5 MOhm of res_high_po and its bypass nfet |
| puncap_follower | vdd vss so out pfol | 32 pfet_01v8_lvt follower units (body on out) and their 0.8 mA source |
| puncap_bias | vdd vss settle pload pcasc pfol iref ichg | Beta multiplier with start-up, mirrors, the pcasc replica and three filtered gate lines |
| puncap_settle | vdd vss ichg settle settle_n | Power-on pulse from a timing capacitor charged by ichg |

Compared with the plan, the cascode gate replica and its filter sit in puncap_cascode_bias, which takes settle_n for the filter's bypass, the follower's source takes its own line pfol, the load's cascode takes its own line pcasc, and puncap_settle takes ichg from the bias and gives settle_n.

## Open items

`signoff/pending` lists what is not met. It holds the stretch row noise_1mhz_typical, with its best figure and three attempts, and one tool item: values.csv labels the extracted core's rows schematic. Every part that the specification asks for is built. doc/design_review.rst holds the review findings and how each is covered. Design failures met on the way are under doc/notes/.

## Continuous integration

`.ci/run` installs make and patch from Debian, runs `tools/setup.sh` for the Python packages and the tool checks (ngspice, Magic, netgen, `signoff` and the PDK), runs `make test` and prints `signoff/pending`. It passes with an empty HOME. The run on a clean clone at commit c85af80, with an empty HOME, took 171 s of wall time on an 8-core machine (its CPU time was not measured) and ended with SIGNOFF PASS for puncap, with both planted circuit faults caught, and SIGNOFF PASS for puncap_input. The results, headroom and model tables above were typed out again from that run and are the same as those of the sign-off run in the work tree before it.
