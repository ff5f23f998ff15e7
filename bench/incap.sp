* puncap incap bench
.include circuit/puncap_input.sp
.include circuit/puncap_cascode_bias.sp

* supply and stage bias
* Ideal bench sources stand in for the load and the bias at their typical values, 5.0 mA and 80 uA.
* The 1 H choke closes the stage as a diode at DC, and the 1 uF holds its output at AC ground.
vdd vdd 0 {vdd}
iload vdd so 5m
iref vdd iref 80u
lchoke so gate 1
cso so 0 1u

* gate drive
* fb is tied to the gate, so that Cf carries no signal and only the array's own gate capacitance is measured.
* settle_n is held at vdd, its level at the operating point, so the cascode gate filter is in place.
vtest drive 0 dc 0 ac 1
ccouple drive gate 1u
xdut gate so gate ncg 0 puncap_input
xcascode iref vdd ncg 0 puncap_cascode_bias

.control
set num_threads=1
op
print v(gate) v(so)
ac dec 10 100k 10meg
let admittance = -i(vtest) / v(gate)
let capacitance = imag(admittance) / (2 * pi * frequency)
meas ac cin find capacitance at=1meg
let cin_pf = cin * 1e12
print cin_pf
.endc
.end
