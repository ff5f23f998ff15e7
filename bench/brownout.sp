* puncap brown-out bench
.include circuit/puncap_core.sp
.include circuit/puncap.sp

* supply ramp, then a dip to 0.5 V
* The supply ramps in 10 us, falls at 100 us in 1 us, stays at 0.5 V for 20 us and is back at 122 us.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd} 100u {vdd} 101u 0.5 121u 0.5 122u {vdd})
vemf emf 0 dc 0
ca emf in 15p
cp in 0 60p

* amplifier and its load
xdut vdd 0 in out puncap
rl out 0 10k
cl out 0 10p

.options reltol=1e-5

.control
set num_threads=1

* reference operating point at full supply
op
let so_op = v(xdut.loop)
let out_op = v(out)
let ibias_ua = @m.xdut.xcore.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id] * 1e6
print ibias_ua out_op
if ibias_ua < 1
  echo "error: the operating point fell into the zero-current state of the bias"
end

* power-up and dip
save v(vdd) v(out) v(xdut.loop) v(xdut.xcore.settle)
tran 4n 175u

* settled before the dip
meas tran so_90u find v(xdut.loop) at=90u
meas tran so_100u find v(xdut.loop) at=100u
let drift_mv = 1e3 * abs(so_100u - so_90u)
let offset_mv = 1e3 * abs(so_100u - op1.so_op)
print drift_mv offset_mv

* supply back at 1.62 V on the rising edge, less a millivolt so that the ss corners find it
let back = vecmax(time * (v(vdd) lt 1.619))

* pulse after the dip, from its last time above half the supply
let settle_high = v(xdut.xcore.settle) gt 0.5 * v(vdd)
let after_dip = time gt 100u
let settle_last_high = vecmax(time * settle_high * after_dip)
let points = length(time)
let settle_end = v(xdut.xcore.settle)[points - 1]
if settle_last_high > back
  let settle_fired = 1
else
  let settle_fired = 0
end

* output 50 us after the supply is back, against the operating point
let at_figure = back + 50u
meas tran out_after find v(out) at=at_figure
if (drift_mv < 1) & (offset_mv < 2) & (settle_end < 0.1) & (settle_last_high < at_figure)
  let brownout_error_pct = 100 * abs(out_after / op1.out_op - 1)
  print settle_fired
  if settle_fired > 0
    let brownout_release_us = (settle_last_high - back) * 1e6
    print brownout_release_us
  end
  print brownout_error_pct
else
  echo "brownout_error_pct is left out: the chain had not settled before the dip, or settle was still high at the measure"
end
.endc
.end
