* puncap noise bench
.include circuit/puncap_core.sp
.include circuit/puncap.sp

* supply and antenna
vdd vdd 0 {vdd}
vemf emf 0 dc 0 ac 1
ca emf in 15p
cp in 0 60p

* amplifier and its load
xdut vdd 0 in out puncap
rl out 0 10k
cl out 0 10p

.control
set num_threads=1
set filetype=ascii

* bias current at this operating point
op
let ibias_ua = @m.xdut.xcore.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id] * 1e6
print ibias_ua
if ibias_ua < 1
  echo "error: the operating point fell into the zero-current state of the bias"
end

* extracted core
* The benches of the extracted rows run only on the drawn core. Its units are named xmin1 and so on by
* layout/merge_fingers.py, and the schematic has no xmin1, so this line voids a run on the schematic.
let core_unit_length_um = @m.xdut.xcore.xinput.xmin1.msky130_fd_pr__nfet_01v8[l] * 1e6
print core_unit_length_um

* noise referred to the EMF source
noise v(out) vemf dec 40 100k 2meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
