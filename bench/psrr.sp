* puncap supply rejection bench
.include circuit/puncap_core.sp
.include circuit/puncap.sp

* supply and antenna
* The first run drives the supply and the second the EMF, each with the other source at zero.
vdd vdd 0 dc {vdd} ac 1
vemf emf 0 dc 0 ac 0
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
let bias_ok = ibias_ua ge 1

* write the responses only from a biased chain
if bias_ok = 0
  echo "error: the operating point fell into the zero-current state of the bias"
else
  * supply to output
  ac dec 40 100k 2meg
  write psrr_supply.raw v(out) v(vdd)

  * EMF to output
  alter @vdd[acmag] = 0
  alter @vemf[acmag] = 1
  ac dec 40 100k 2meg
  write psrr_emf.raw v(out) v(emf)
end
.endc
.end
