* puncap model bench, feedback resistor
.include {header}
.include {netlist}
.include operating_point.spice

* resistor held at the chain's operating point
xfeedback gate fb settle iref 0 puncap_feedback
vgate gate 0 dc {v_gate}
vfb fb 0 dc {v_so}
vsettle settle 0 dc {v_settle}
* iref at the cascode gate's level, which its filter passes at DC
viref iref 0 dc {v_ncg}

* currents into the gate node and into so as the noise outputs, 1 V per A
hsense sense 0 vgate 1
hsense_so sense_so 0 vfb 1

.control
set num_threads=1
set filetype=ascii
set appendwrite

* admittances, driving one end at a time
alter vgate ac = 1
ac dec 20 100k 10meg
write feedback.raw i(vgate) i(vfb)
alter vgate ac = 0
alter vfb ac = 1
ac dec 20 100k 10meg
write feedback.raw i(vfb) i(vgate)

* the same at 1 kHz, where the line is still lumped, for R and its capacitance
* At 1 kHz w R C is below 0.01 at every corner, so the line's distributed terms move R by less than 1e-5.
alter vfb ac = 0
alter vgate ac = 1
ac lin 1 1k 1k
write feedback.raw i(vgate) i(vfb)
alter vgate ac = 0
alter vfb ac = 1
ac lin 1 1k 1k
write feedback.raw i(vfb) i(vgate)

* current noise into the gate node
alter vfb ac = 0
alter vgate ac = 1
noise v(sense) vgate dec 20 100k 10meg 1
setplot previous
write feedback.raw all

* current noise into so
* The level shift's sink pulls its noise from both ends, mostly from so through the shift resistor.
noise v(sense_so) vgate dec 20 100k 10meg 1
setplot previous
write feedback.raw all
.endc
.end
