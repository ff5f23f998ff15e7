* puncap incap bench
.include circuit/puncap_input.sp
.include circuit/puncap_cascode_bias.sp
.include circuit/puncap_load.sp
.include circuit/puncap_feedback.sp
.include circuit/puncap_follower.sp
.include circuit/puncap_bias.sp
.include circuit/puncap_settle.sp
.include circuit/puncap_core.sp

* core on its own load and bias
* fb is tied to the gate, so that the feedback resistor and Cf carry no signal. The choke closes the stage as
* a diode at DC, which puts the gate at so as R does in puncap, and the 1 uF holds so at AC ground. At 1 MHz
* the 100 H choke reads -0.25 fF on the gate.
vdd vdd 0 {vdd}
xdut vdd 0 gate out so gate puncap_core
lchoke so gate 100
cso so 0 1u
rl out 0 10k
cl out 0 10p

* gate drive
vtest drive 0 dc 0 ac 1
ccouple drive gate 1u

* probe unit, a copy of one input unit
* The extracted core numbers its devices afresh, so N Cgg is read from a copy of one unit held at the
* core's gate and drain voltages, with its drain at AC ground. Its sources take their DC levels from the
* operating point in the control section.
vprobe_gate probe_gate 0 dc 0 ac 1
vprobe_drain probe_drain 0 dc 0 ac 0
xprobe probe_drain probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=28 ad=40.6 as=40.6 pd=337.6 ps=337.6

.control
set num_threads=1

* units of the array, as circuit/gen_input.py types them out
let units = 64

* operating point of the core on its own load and bias
op
let gate_v = v(gate)
let drain_v = v(xdut.xinput.dn)
let stage_ma = abs(@m.xdut.xload.xld1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xload.xld2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xload.xld3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xload.xld4.msky130_fd_pr__pfet_01v8[id]) * 1e3
let ibias_ua = @m.xdut.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id] * 1e6
print gate_v drain_v stage_ma ibias_ua
if ibias_ua < 1
  echo "error: the operating point fell into the zero-current state of the bias"
end

* probe unit at the same point
alter vprobe_gate dc = gate_v
alter vprobe_drain dc = drain_v
op
let unit_ua = @m.xprobe.msky130_fd_pr__nfet_01v8[id] * 1e6
let units_from_current = op1.stage_ma * 1e3 / unit_ua
print unit_ua units_from_current

* check the count against the stage current
* LVS holds the drawn array to the schematic's units, so this only has to catch a changed count here. The
* extracted fingers carry 2.1 % less current than 64 copies of the unit at ss_cold and 1.4 % more at ff_hot, and
* one unit more or less is 1.6 %, which this check cannot see.
let count_error = abs(units_from_current / const.units - 1)
if count_error > 0.05
  echo "error: the stage carries the current of $&units_from_current units, not of the array's units"
end

* gate node and probe unit
ac dec 10 100k 10meg
let gate_admittance = -i(vtest) / v(gate)
let gate_capacitance = imag(gate_admittance) / (2 * pi * frequency)
let unit_capacitance = imag(-i(vprobe_gate)) / (2 * pi * frequency)
meas ac gate_node find gate_capacitance at=1meg
meas ac unit_cgg find unit_capacitance at=1meg
let gate_node_pf = gate_node * 1e12
let unit_cgg_pf = unit_cgg * 1e12
let cin_pf = const.units * unit_cgg_pf
print unit_cgg_pf
print cin_pf gate_node_pf
.endc
.end
