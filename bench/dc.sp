* puncap dc bench
.include circuit/puncap_core.sp
.include circuit/puncap.sp

* supply ramp and antenna
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vemf emf 0 dc 0
ca emf in 15p
cp in 0 60p

* amplifier and its load
xdut vdd 0 in out puncap
rl out 0 10k
cl out 0 10p

.control
set num_threads=1

* reference operating point at full supply
op
let so_op = v(xdut.loop)
let out_op = v(out)
let ibias_ua = @m.xdut.xcore.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id] * 1e6
if ibias_ua < 1
  echo "error: the operating point fell into the zero-current state of the bias"
end

* settled state from power-up
* The figures are taken from the transient, because an operating point of a self-biased loop can be a false one.
save v(vdd) v(xdut.loop) v(out) i(vdd) @m.xdut.xcore.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id] v(xdut.xcore.settle) v(xdut.xcore.settle_n)
save @m.xdut.xcore.xbias.xsink_load1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbias.xsink_load1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xbias.xsink_fol1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbias.xsink_fol1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xbias.xsink_casc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbias.xsink_casc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xbias.xrep_sink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbias.xrep_sink.msky130_fd_pr__nfet_01v8[vdsat]
tran 100n 150u
meas tran so_before find v(xdut.loop) at=140u
meas tran so_end find v(xdut.loop) at=150u
meas tran supply avg i(vdd) from=145u to=150u
meas tran out_end find v(out) at=150u
meas tran ibias_end find @m.xdut.xcore.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id] at=150u
meas tran settle_end find v(xdut.xcore.settle) at=150u
meas tran settle_n_end find v(xdut.xcore.settle_n) at=150u
meas tran vdd_end find v(vdd) at=150u

* room of the bias block's reference sinks and of the ready detector's replica
let room_load = @m.xdut.xcore.xbias.xsink_load1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xsink_load1.msky130_fd_pr__nfet_01v8[vdsat]
let room_follower = @m.xdut.xcore.xbias.xsink_fol1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xsink_fol1.msky130_fd_pr__nfet_01v8[vdsat]
let room_cascode = @m.xdut.xcore.xbias.xsink_casc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xsink_casc.msky130_fd_pr__nfet_01v8[vdsat]
let room_replica = @m.xdut.xcore.xbias.xrep_sink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xrep_sink.msky130_fd_pr__nfet_01v8[vdsat]
meas tran room_load_end find room_load at=150u
meas tran room_follower_end find room_follower at=150u
meas tran room_cascode_end find room_cascode at=150u
meas tran room_replica_end find room_replica at=150u
let drift_mv = 1e3 * abs(so_end - so_before)
let offset_mv = 1e3 * abs(so_end - op1.so_op)
let out_offset_pct = 100 * abs(out_end / op1.out_op - 1)
print drift_mv offset_mv out_offset_pct

* report only a settled state
* The output is checked against the operating point too, because a bias line that creeps back through its
* filter moves out with a time constant near a millisecond, far too slowly for the drift check to see.
if (drift_mv < 1) & (offset_mv < 2) & (out_offset_pct < 0.5)
  let idd_ma = -supply * 1e3
  let ibias_ua = ibias_end * 1e6
  let out_dc_v = out_end
  let settle_mv = abs(settle_end) * 1e3
  let settle_n_low_mv = abs(vdd_end - settle_n_end) * 1e3
  let sink_load_mv = room_load_end * 1e3
  let sink_follower_mv = room_follower_end * 1e3
  let sink_cascode_mv = room_cascode_end * 1e3
  let replica_mv = room_replica_end * 1e3
  print idd_ma ibias_ua out_dc_v
  print settle_mv settle_n_low_mv
  print sink_load_mv sink_follower_mv sink_cascode_mv replica_mv
else
  echo "error: the stage output has not settled at 150 us"
end
.endc
.end
