* puncap model bench, whole chain
.include {header}
.include {netlist}
.include {root}/circuit/puncap_core.sp
.include {root}/circuit/puncap.sp
.include source.spice

* supply and antenna
vdd vdd 0 {vdd}
vemf emf 0 dc 0 ac 1
ca emf in {c_antenna}
cp in 0 {c_cable}

* amplifier and its load
xdut vdd 0 in out puncap
rl out 0 {r_load}
cl out 0 {c_load}

.control
set num_threads=1
set filetype=ascii

* operating point that biases the block decks
op
let ibias_ua = @m.xdut.xcore.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id] * 1e6
if ibias_ua < 1
  echo "error: the operating point fell into the zero-current state of the bias"
  quit 1
end
write chain_op.raw ibias_ua v(in) v(xdut.loop) v(out) v(xdut.xcore.xinput.dn) v(xdut.xcore.ncg) v(xdut.xcore.pload) v(xdut.xcore.pcasc) v(xdut.xcore.pfol) v(xdut.xcore.settle) v(xdut.xcore.settle_n) i(vdd)

* gain from the EMF to the output
ac dec 20 100k 10meg
write chain_ac.raw v(out) v(emf)

* noise referred to the EMF
noise v(out) vemf dec 20 100k 10meg
setplot previous
write chain_noise.raw inoise_spectrum onoise_spectrum
.endc
.end
