* puncap loop bench
.include circuit/puncap_core.sp

* supply and antenna
vdd vdd 0 {vdd}
vemf emf 0 dc 0
ca emf in 15p
cp in 0 60p

* core broken between so and fb
* The probe source carries no DC, so the loop closes at DC through it and the operating point is the amplifier's own.
xcore vdd 0 in out so fb puncap_core
vprobe fb so dc 0 ac 1
iprobe 0 so dc 0 ac 0
rl out 0 10k
cl out 0 10p

.control
set num_threads=1
set filetype=ascii

* bias current at this operating point
op
let ibias_ua = @m.xcore.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id] * 1e6
print ibias_ua
if ibias_ua < 1
  echo "error: the operating point fell into the zero-current state of the bias"
end

* extracted core
* The benches of the extracted rows run only on the drawn core. Its units are named xmin1 and so on by
* layout/merge_fingers.py, and the schematic has no xmin1, so this line voids a run on the schematic.
let core_unit_length_um = @m.xcore.xinput.xmin1.msky130_fd_pr__nfet_01v8[l] * 1e6
print core_unit_length_um

* voltage injection
ac dec 40 1 1g
let vforward = v(fb)
let vreturn = v(so)
write loop_voltage.raw vforward vreturn

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
let iforward = -i(vprobe)
write loop_current.raw iforward
.endc
.end
