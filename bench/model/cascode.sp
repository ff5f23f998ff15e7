* puncap model bench, one cascode
.include {header}
.include cascode_unit.spice
.include operating_point.spice

* cascode at the chain's operating point
xcascode drain gate source 0 cascode_unit
vdrain drain 0 dc {v_so}
vgate gate 0 dc {v_ncg} ac 1
vsource source 0 dc {v_dn}

* drain current as the noise output, 1 V per A
hsense sense 0 vdrain 1

.control
set num_threads=1
set filetype=ascii
set appendwrite

* admittances, driving one terminal at a time
alter vgate ac = 0
alter vsource ac = 1
ac dec 20 100k 10meg
write cascode.raw i(vdrain) i(vgate) i(vsource)
alter vsource ac = 0
alter vdrain ac = 1
ac dec 20 100k 10meg
write cascode.raw i(vdrain) i(vgate) i(vsource)
alter vdrain ac = 0
alter vgate ac = 1
ac dec 20 100k 10meg
write cascode.raw i(vdrain) i(vgate) i(vsource)

* channel noise with every terminal held
noise v(sense) vgate dec 20 100k 10meg
setplot previous
write cascode.raw onoise_spectrum
.endc
.end
