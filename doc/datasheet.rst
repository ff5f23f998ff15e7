puncap datasheet
================

puncap is a low-noise preamplifier for the capacitive antenna of an AM car-radio tuner, on SKY130 at 1.8 V. The antenna's EMF reaches the input through the antenna's own capacitance Ca (15 pF), and the cable and pad add Cp (60 pF) from the input to ground. A 7.5 pF MIM capacitor Cf from the input stage's output back to the input closes the loop, so the gain from the EMF to the output is set by the ratio Ca/Cf (about 2, or 6.0 dB, inverting). The input array of 64 nfet units is sized by capacitive noise matching. Its gate capacitance Cin lies between the thermal optimum, (Ca + Cp + Cf)/3, and the flicker optimum, Ca + Cp + Cf, and the noise referred to the EMF is the stage's voltage noise times (Ca + Cp + Cf + Cin)/Ca, as in section 4.2 of "Low-Noise Monolithic Amplifier Design: Bipolar versus CMOS". A PMOS source follower buffers the stage into the load. The IP holds its own bias (a constant-gm beta multiplier with start-up) and has no trim.

Using puncap
------------

Connect the antenna cable straight to ``in``. No coupling capacitor is needed, because the antenna is itself a capacitor. The input node is biased through the 5 MOhm feedback resistor, which carries no DC current, so ``in`` must have no DC path to ground or to a supply. Any leakage on ``in`` flows through that resistor and moves the operating point of the stage. Note that the gain scales with your antenna's capacitance and the noise with the total capacitance on ``in``, so the figures below hold for the source of the operating conditions.

Supply ``vdd`` against ``vss`` from 1.62 to 1.98 V. puncap needs no reference, enable or clock.

``out`` drives the load directly. The rated load is 10 kOhm in parallel with 10 pF to ground, DC-coupled, and the rated output is 0.3 Vpp at 1 MHz. ``out`` sits at the follower's DC level, which depends on the corner (row out_dc_level in the table below).

Power-up and supply dips
~~~~~~~~~~~~~~~~~~~~~~~~

After power-up an internal pulse (``settle``) holds the loop at its operating point while the bias starts. It shorts the feedback resistor and the filters of the bias lines. A detector in the bias block holds the pulse's timing capacitor empty until the supply has risen 47 to 66 mV past the point where the bias lines' reference sinks saturate, so the pulse runs from the moment the bias is valid, whatever the supply's ramp rate. The pulse is timed by the bias current, so it cannot end before the bias runs. The detector releases at 1.47 to 1.52 V of rising supply over the corners and clamps again 23 to 29 mV lower (trip testbench), so ripple near the trip fires the pulse once. The output carries no signal while ``settle`` is high.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Behaviour
   * - Supply ramp of 10 us from 0 V
     - ``settle`` falls 28.4 to 29.5 us after the start of the ramp at the five corners, and 36.3 us at the slowest crossing (ss, -40 C, 1.98 V, res and cap high). ``settle`` falls by 40 us at every corner (row release), and the output is within 1 % of its DC level 50 us after the end of the ramp (rows power_up_recovery at every corner and power_up_mismatch over 20 mismatch seeds at ss_hot). Treat the output as valid from 60 us after the start of the ramp. This holds at the five corners and at the crossings of the page "Crossing corners". It does not hold on a die with slow nfets and fast pfets (the kit's fs corner), most of all at low supply and cold: there the filter of the bias line to the load's cascode gate (pcasc) is bypassed during the pulse by one nfet alone, which then has too little gate drive to conduct, so the output and the stage current settle later, through that filter.
   * - Slow supply ramp (1 ms)
     - ``settle`` falls about 20 us after the supply passes the release. The stage current is then still 4 to 14 % low (ramp testbench of the sign-off run named below), because the bias lines' reference keeps rising with the supply, and it is within 2 % of its operating point 200 us after the end of the ramp (row ramp_stage_current). The output is within 1 % of its DC level 50 us after the end of the ramp (row ramp_recovery). Gain and noise follow the stage current, so allow 200 us after a slow ramp before you rely on the noise figures.
   * - Dip below the clamp, 2 us or longer, to any level down to 0 V
     - The pulse fires again when the supply comes back and ``settle`` falls about 20 us later. The output is within 1 % of its DC level 50 us after the supply is back (rows brownout_refire and brownout_recovery for a 20 us dip to 0.5 V).
   * - Dip of 2 ms that stays 5 mV above the clamp
     - No pulse. The bias lines follow the supply through their filters, so 50 us after the supply is back the supply current is 7.7 % low and the output 1.8 % high at ff_hot (1.9 % at most, 0.7 % at 200 us), and 5.9 % and 0.5 % at ss_cold (scratch copy of the brownout testbench with a 1.497 and a 1.477 V dip and 10 us edges, extracted core, commit 7831c61). Such a dip takes the supply below its 1.62 V minimum.

Hold the supply inside its range while the output is in use: a supply that rests or dips between the clamp and 1.62 V is outside the operating conditions.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Function
   * - ``in``
     - input
     - Antenna connection. The gate of the input array and the end of Cf and the feedback resistor. No DC path is allowed.
   * - ``out``
     - output
     - Output of the source follower, inverted with respect to the EMF.
   * - ``vdd``
     - supply
     - 1.62 to 1.98 V.
   * - ``vss``
     - supply
     - Ground. It also biases the substrate and the input array's guard ring.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V (1.8 V typical)
   * - Temperature
     - -40 to 105 C
   * - Source
     - Antenna of 15 pF in series with the EMF, and 60 pF of cable and pad from ``in`` to ground
   * - Load
     - 10 kOhm in parallel with 10 pF, from ``out`` to ground
   * - Rated output
     - 0.3 Vpp at 1 MHz
   * - Band
     - 150 kHz to 1.7 MHz

Performance
-----------

Every figure in this section comes from one run of ``signoff run signoff/puncap.toml``, which ``make datasheet`` reads. The run is named in the first paragraph below and in a line at the foot of each plot. ``make datasheet RUN=folder`` reads another run's ``spec`` folder. The limits are those of the puncap specification (binding and stretch rows) and of the project's own rows, which are marked.

.. include:: datasheet_figures.rst

.. figure:: datasheet_gain.png

   Gain from the EMF to ``out`` at the five corners (ac testbench, extracted core), with the limits of the gain rows over the band.

.. figure:: datasheet_noise.png

   Noise density referred to the EMF at the five corners (noise testbench, ``.noise``, extracted core), with the model's density dashed in the colour of its corner. The dashed lines lie on the solid ones, because the model comes within 0.0010 dB. The limit of 10 nV/rtHz holds at 1 MHz, and the band is shaded.

.. figure:: datasheet_band_noise.png

   Noise from 150 kHz to 1.7 MHz referred to the EMF at each corner. The solid bars are the ``.noise`` of the whole chain that the model bench runs on the extracted core, and the hatched bars are the model.

.. figure:: width.png

   Band noise against the gate capacitance of the input array, from the model bench on the schematics at several unit counts (``make width``). The points and the run that made them are in the page "Noise against input width" (doc/width.rst).

.. figure:: puncap_input_layout.png

   The drawn input core: the input array, its dummies, the cascodes and Cf (``make layout-png``).

Noise model
-----------

Equation (17) of "Low-Noise Monolithic Amplifier Design: Bipolar versus CMOS" (section 4.2) states that, for a capacitive source, the equivalent input noise voltage is the core amplifier's own input noise voltage multiplied by the capacitive noise gain. In puncap's symbols that gain is (Ca + Cp + Cf + Cin + Cw)/Ca, where Cin = N Cgg is the gate capacitance of the N input units at the operating point and Cw is the wiring on the gate node (the drawn core's capacitors on the gate net and the estimated wire to the feedback resistor). A wider input lowers the amplifier's own noise voltage but raises the factor, which gives an optimum at a fixed current: Cin of a third of the rest of the node for thermal noise and Cin equal to it for flicker noise (equations (18) and (20)).

The Python model (``puncap/model.py``) evaluates this from stated quantities and never from the whole chain's answer. The array's noise is (4kT gamma gm + K/f^af)/(N gm²) from one unit's fit, and every other source (the cascodes, the load, the feedback resistor as a distributed RC line, the bias lines, the follower and its source) comes from its own block run, referred to the EMF through the three signal nodes: the gate node, the units' drain node and the stage output. The Miller part of the units' gate-drain capacitance follows from the drain node's gain, which the cascodes' own gm and gds set. The closed-loop gain comes from Ca/Cf, the loop gain from the stage's gm and output admittance, and the follower's loss. Scaling the unit's Cgg by 1.2 at tt raises Cin from 50.1 to 60.2 pF, the noise gain of equation (17) from 9.06 to 9.73 (+0.62 dB) and the model's band noise from 9.738 to 10.429 uVrms (+0.60 dB), which is less because the feedback resistor's current noise does not scale with the noise gain (the tt model run of the sign-off run named below, evaluated again with ``--cgg-scale 1.2``).

The model bench (``signoff sim signoff/puncap.toml model --corner tt`` while you design) takes every parameter from block runs at the same corner, biased from the whole chain's operating point:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block run
     - What the model takes from it
   * - Whole chain
     - The operating point that biases every other run, and its own ``.ac`` and ``.noise``, which the model is compared with and nothing else
   * - One input unit
     - gm, gds, Cgg, Cgd and the drain's capacitances, and the drain noise fit (gamma, flicker level and slope), at the chain's gate voltage and at steps around it for the width curve
   * - One cascode
     - gm, gmb and gds, each terminal's capacitances, and its channel noise
   * - Feedback capacitor
     - Cf of the MIM units alone at that corner
   * - Extracted core netlist
     - Cw and the other wiring capacitors of the drawn core, read from the netlist, with the estimated wires of ``puncap_core``
   * - Feedback block
     - R and its capacitance to the substrate as a uniform RC line, with the bypass switch's parasitics and the level shift's series resistor, and the noise of the level shift's sink, which it draws from the gate node and from the stage output as one current
   * - Load
     - Its output admittance and the noise of the load and its cascode into the stage output
   * - Follower
     - The noise of the follower, its source and the load resistor at the output
   * - Bias lines
     - The follower's gain with its line free, the admittance that the lines put on the stage output and the cascode gate, and the noise of the bias, its lines and the power-on pulse

The drawn core is also run with each port driven, and the bench fails when its gate capacitance, drain gain, gm or output conductance differs from the model's sum of the blocks by more than 0.5 %, or when the array's or the resistor's noise leaves 0.99 to 1.01 of the model's. A block deck that no longer describes the drawn circuit then stops the bench instead of moving the agreement. The second table of the performance section gives, at each corner, the model's noise at 1 MHz, band noise and gain beside the transistors', the difference in band noise in dB, and the unit's gamma, flicker corner, Cin, Cw and the Cin of least band noise. The model_agreement row judges that difference against the specification's limit of 1.5 dB, and the project's row model_agreement_tight against 0.1 dB.

Open items
----------

``signoff/pending`` lists what is not built or not met, and ``make pending`` prints it. A missed figure stays in the tables above, printed in bold. These figures are unmet or open:

- The stretch row noise_1mhz_typical (7 nV/rtHz at tt) is missed on the extracted core (7.13 nV/rtHz), mainly because the drawn core's wiring adds capacitance to ``in``. A stretch row gates nothing. A stage current of 5.75 mA met it at tt but took 0.02 dB from the gain at ss_cold, where the gain margin is smallest, so it was not kept. The note "Typical noise goal at 1 MHz" (doc/notes) records the three attempts.
- HD2 and HD3 at the rated 0.3 Vpp output reach -66 dBc or lower at tt, ss_cold and ff_cold. The worst figures are HD2 -60.8 dBc at ff_hot and -64.0 dBc at ss_hot, from the input stage, and HD3 -65.8 dBc at ff_hot with a 1.62 V supply, where the load cascode has least room. The rows tone_hd2 and tone_hd3 bound them at -50 and -62 dBc at every corner, and at 1.62 V at the fast corners. The specification's HD3 goal of -60 dBc at tt is met (-77.6 dBc).
- The supply current is 4.07 mA (ss_cold), 6.10 mA (tt) and 8.91 mA (ff_hot). The specification's 7 mA holds at 1.8 V, 27 C and typical process, where it is met. More than 7 mA flows at ff_hot and at the hot, low-supply crossings.
- At the two cold crossings with a 1.98 V supply and res and cap high the stage current is 2.34 % (ff) and 2.09 % (ss) off its operating point 200 us after the end of a 1 ms ramp, over the 2 % of the project row ramp_stage_current, and at the two hot crossings with a 1.62 V supply the ready detector's replica sink is 5.6 and 12.4 mV into triode at the operating point (page "Crossing corners", ``make crossings``). The detector still releases there, at 1.52 and 1.54 V.
- Six of the seven blocks have no layout yet. Every full-chain figure simulates the extracted input core with the other blocks on their schematics, so values.csv labels the rows schematic.
- The gain bank for FM-band use and its control logic are not built. The specification's rows for the control logic are listed in ``signoff/pending`` and shown as not built in the table above.
