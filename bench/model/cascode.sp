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
noise v(sense) vgate dec 20 100k 10meg
setplot previous
write cascode.raw onoise_spectrum
.endc
.end
