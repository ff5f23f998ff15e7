* puncap model bench, bias lines
.include {header}
.include {netlist}
.include source.spice
.include operating_point.spice

* bias, cascode gate and power-on pulse, loaded by the gates they drive
vdd vdd 0 {vdd}
xbias vdd 0 settle settle_n pload pcasc pfol iref ichg puncap_bias
xcascode iref settle_n ncg 0 puncap_cascode_bias
xsettle vdd 0 ichg settle settle_n puncap_settle
xload vdd so pload pcasc puncap_load
xfollower vdd 0 so out pfol puncap_follower
vso so 0 dc {v_so} ac 1
rl out 0 {r_load}
cl out 0 {c_load}
cwire out 0 {c_wire_out}

* current into the cascode gate line, for its admittance
incg 0 ncg dc 0 ac 0

* current into so as the noise output, 1 V per A
hsense sense 0 vso 1

.control
set num_threads=1
set filetype=ascii
set appendwrite

op
let ibias_ua = @m.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id] * 1e6
if ibias_ua < 1
  echo "error: the operating point fell into the zero-current state of the bias"
  quit 1
end
write bias.raw ibias_ua v(pload) v(pcasc) v(pfol) v(ncg)

* admittance at so and the follower's gain, with the lines free
ac dec 20 100k 10meg
write bias.raw i(vso) v(out)

* the cascode gate line's impedance, without the cascodes' gates
alter vso ac = 0
alter incg ac = 1
ac dec 20 100k 10meg
write bias.raw v(ncg)
alter incg ac = 0
alter vso ac = 1

* noise of the lines at so, at the output and on the cascode gate, by device
noise v(sense) vso dec 20 100k 10meg 1
setplot previous
write bias.raw all
noise v(out) vso dec 20 100k 10meg 1
setplot previous
write bias.raw all
noise v(ncg) vso dec 20 100k 10meg 1
setplot previous
write bias.raw all
.endc
.end
