* puncap model bench, input core
.include {header}
.include {netlist}
.include operating_point.spice

* core held at the chain's operating point
xinput gate so fb ncg 0 puncap_input
vgate gate 0 dc {v_gate}
vso so 0 dc {v_so}
vfb fb 0 dc {v_so}
vncg ncg 0 dc {v_ncg}

* current into so as the noise output, 1 V per A
hsense sense 0 vso 1

.control
set num_threads=1
set filetype=ascii
set appendwrite

* gate driven, then so driven
* These runs only check the model's bookkeeping of the core. No figure of the model is taken from them.
alter vgate ac = 1
ac dec 20 100k 10meg
write input.raw i(vgate) i(vso) v(xinput.dn)
alter vgate ac = 0
alter vso ac = 1
ac dec 20 100k 10meg
write input.raw i(vso) i(vgate)

* current noise into so, by device
alter vso ac = 0
alter vgate ac = 1
noise v(sense) vgate dec 20 100k 10meg 1
setplot previous
write input.raw all
.endc
.end
