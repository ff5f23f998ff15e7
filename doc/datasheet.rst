puncap datasheet
================

puncap is a low-noise preamplifier for the capacitive antenna of an AM car-radio tuner, on SKY130 at 1.8 V. The antenna's EMF reaches the input through the antenna's own capacitance Ca (15 pF), and the cable and pad add Cp (60 pF) from the input to ground. A 7.5 pF MIM capacitor Cf from the input stage's output back to the input closes the loop, so the gain from the EMF to the output is set by the ratio Ca/Cf (about 2, or 6.0 dB, inverting). The input array of 64 nfet units is sized by capacitive noise matching. Its gate capacitance Cin lies between the thermal optimum, (Ca + Cp + Cf)/3, and the flicker optimum, Ca + Cp + Cf, and the noise referred to the EMF is the stage's voltage noise times (Ca + Cp + Cf + Cin)/Ca, as in section 4.2 of "Low-Noise Monolithic Amplifier Design: Bipolar versus CMOS". A PMOS source follower buffers the stage into the load. The IP holds its own bias (a constant-gm beta multiplier with start-up) and has no trim.

Using puncap
------------

Connect the antenna cable straight to ``in``. No coupling capacitor is needed, because the antenna is itself a capacitor. The input node is biased through the 5 MOhm feedback resistor, which carries no DC current, so ``in`` must have no DC path to ground or to a supply. Any leakage on ``in`` flows through that resistor and moves the operating point of the stage. Note that the gain scales with your antenna's capacitance and the noise with the total capacitance on ``in``, so the figures below hold for the source of the operating conditions.

Supply ``vdd`` against ``vss`` from 1.62 to 1.98 V. The testbenches ramp the supply from 0 V in 10 us, and puncap has not been simulated with other ramps. puncap needs no reference, enable or clock.

``out`` drives the load directly. The rated load is 10 kOhm in parallel with 10 pF to ground, DC-coupled, and the rated output is 0.3 Vpp at 1 MHz. ``out`` sits at the follower's DC level, which the dc testbench prints as ``out_dc_v``.

After power-up an internal pulse (``settle``) holds the loop at its operating point while the bias starts. It shorts the feedback resistor and the filters of the bias lines, and it is timed by the bias current charging a capacitor, so it cannot end before the bias runs. With a 10 us supply ramp, ``settle`` fell 28.4 to 29.3 us after the start of the ramp in the startup testbench with a crossing measure added, run once at each corner before the core was drawn. The output carries no signal while ``settle`` is high, so treat it as valid from 30 us after the start of the ramp. The bias_settle row below judges the bias current at that time.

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

   Noise density referred to the EMF at the five corners (noise testbench, ``.noise``, extracted core), with the model's density dashed in the colour of its corner. The dashed lines lie on the solid ones, because the model comes within 0.003 dB. The limit of 10 nV/rtHz holds at 1 MHz, and the band is shaded.

.. figure:: datasheet_band_noise.png

   Noise from 150 kHz to 1.7 MHz referred to the EMF at each corner. The solid bars are the ``.noise`` of the whole chain that the model bench runs on the extracted core, and the hatched bars are the model.

.. figure:: width.png

   Band noise against the gate capacitance of the input array, from the model bench on the schematics at several unit counts (``make width``). The points and the run that made them are in the page "Noise against input width" (doc/width.rst).

.. figure:: puncap_input_layout.png

   The drawn input core: the input array, its dummies, the cascodes and Cf (``make layout-png``).

Noise model
-----------

Equation (17) of "Low-Noise Monolithic Amplifier Design: Bipolar versus CMOS" (section 4.2) states that, for a capacitive source, the equivalent input noise voltage is the core amplifier's own input noise voltage multiplied by (Ca + Cp + Cf + Cin)/Ca. Cin is the input devices' gate-source plus gate-drain capacitance. A wider input lowers the amplifier's own noise voltage but raises the factor, which gives an optimum at a fixed current: Cin = (Ca + Cp + Cf)/3 for thermal noise and Cin = Ca + Cp + Cf for flicker noise (equations (18) and (20)). The Python model evaluates this with the input's gm, Cin, drain noise factor gamma and flicker terms, and adds the cascodes, the load, the feedback resistor, the bias lines and the follower, each referred to the EMF through the node admittances. It also gives the closed-loop gain with its error from finite loop gain, the band noise and the noise against input width.

The model bench (``signoff sim signoff/puncap.toml model --corner tt`` while you design) takes every parameter from block runs at the same corner, biased from the whole chain's operating point:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block run
     - What the model takes from it
   * - Whole chain
     - The operating point that biases every other run, and its own ``.ac`` and ``.noise``, which the model is compared with
   * - One input unit
     - gm, Cgg at 1 MHz and the drain noise fit (gamma, flicker level and slope) at the chain's gate voltage and at steps around it for the width curve
   * - Input core
     - The gate and output admittances, Cf, the Miller part through Cgd and the cascodes' transfer, from the extracted core with each node driven in turn
   * - One cascode
     - Its channel noise
   * - Feedback resistor
     - Its admittance with the bypass switch, and its noise
   * - Load
     - The noise of the load and its cascode into the stage output
   * - Follower
     - Its gain into the rated load, and the noise of the follower, its source and the load resistor
   * - Bias lines
     - The admittance that the load and the follower put on the stage output, and the noise of the bias, its lines and the power-on pulse into the stage output, the output and the cascode gate

The second table of the performance section gives, at each corner, the model's noise at 1 MHz, band noise and gain beside the transistors', the difference in band noise in dB, and the unit's gamma, flicker corner, Cin and the Cin of least band noise. The model_agreement row judges that difference against the specification's limit of 1.5 dB.

Open items
----------

``signoff/pending`` lists what is not built or not met, and ``make pending`` prints it. A missed figure stays in the tables above, printed in bold. These figures are unmet or open:

- The stretch row noise_1mhz_typical (7 nV/rtHz at tt) is missed on the extracted core, mainly because the drawn core's wiring adds capacitance to ``in``. A stretch row gates nothing. A stage current of 5.75 mA met it at tt but took 0.02 dB from the gain at ss_cold, where the gain margin is smallest, so it was not kept. The note "Typical noise goal at 1 MHz" (doc/notes) records the three attempts.
- values.csv labels every row of the full-chain benches schematic, although those benches simulate the extracted core, because signoff calls a run schematic while any of its cells is. The Source column above is read from the cells that each run simulated.
- At the crossings that the specification's ranges allow (page "Crossing corners", ``make crossings``), the supply current exceeds 7 mA at the hot, low-supply crossings and HD3 is above -60 dBc at two of them. The noise at 1 MHz misses the stretch goal at the hot crossings. The specification states these rows at typical only.
