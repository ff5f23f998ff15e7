* puncap model bench, feedback capacitor
.include {header}
.include feedback_capacitor.spice
.include operating_point.spice

* the core's MIM units alone, at the chain's node voltages
xcf gate fb feedback_capacitor
vgate gate 0 dc {v_gate}
vfb fb 0 dc {v_so}

.control
set num_threads=1
set filetype=ascii
set appendwrite

* admittances, driving one plate at a time
alter vgate ac = 1
ac dec 20 100k 10meg
write capacitor.raw i(vgate) i(vfb)
alter vgate ac = 0
alter vfb ac = 1
ac dec 20 100k 10meg
write capacitor.raw i(vfb) i(vgate)
.endc
.end
