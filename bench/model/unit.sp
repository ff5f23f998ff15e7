* puncap model bench, one input unit
.include {header}
.include input_unit.spice
.include operating_point.spice

* unit at the chain's drain voltage
xunit drain gate 0 0 input_unit
vdrain drain 0 dc {v_dn}
vgate gate 0 dc {v_gate} ac 1

* drain current as the noise output, 1 V per A
hsense sense 0 vdrain 1

.control
set num_threads=1
set filetype=ascii
set appendwrite

* step the gate around its operating point
* The steps span about a seventh to fourteen times the unit current at tt, which the width curve needs. Step 0 is the chain's own point.
let gate_dc = @vgate[dc]
foreach step -0.09 -0.06 -0.04 -0.02 0 0.02 0.04 0.07 0.1 0.14 0.18 0.23
  let gate_now = gate_dc + $step
  alter vgate dc = gate_now
  op
  write unit.raw i(vdrain) v(gate)

  * gate driven: gm and Cgg
  alter vdrain ac = 0
  alter vgate ac = 1
  ac dec 20 100k 10meg
  write unit.raw i(vdrain) i(vgate)

  * drain driven: gds, the drain's capacitance and Cgd
  alter vgate ac = 0
  alter vdrain ac = 1
  ac dec 20 100k 10meg
  write unit.raw i(vdrain) i(vgate)

  alter vdrain ac = 0
  alter vgate ac = 1
  noise v(sense) vgate dec 10 10k 100meg
  setplot previous
  write unit.raw onoise_spectrum
end
.endc
.end
