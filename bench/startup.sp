* puncap startup bench
.include circuit/puncap_core.sp
.include circuit/puncap.sp

* supply ramp and antenna
* The DC value gives the reference operating point at full supply; the transient starts from 0 V.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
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

* reference currents at full supply, settle low
op
let ibias_op = @m.xdut.xcore.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id]
let istage_op = @m.xdut.xcore.xload.xld1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xload.xld2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xload.xld3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xload.xld4.msky130_fd_pr__pfet_01v8[id]
let out_op = v(out)
let ibias_ua = ibias_op * 1e6
let istage_ma = istage_op * 1e3
print ibias_ua istage_ma
if ibias_ua < 1
  echo "error: the operating point fell into the zero-current state of the bias"
end

* power-up from 0 V
* The run goes on to 62 us so that settle falls well inside it at every corner (36 us at the crossing ss,
* -40 C, 1.98 V, which is the latest seen) and the output is read 50 us after the end of the ramp.
save v(vdd) v(out) v(xdut.xcore.settle) @m.xdut.xcore.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xload.xld1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xload.xld2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xload.xld3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xload.xld4.msky130_fd_pr__pfet_01v8[id]
tran 4n 62u
let ibias = @m.xdut.xcore.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id]
let istage = @m.xdut.xcore.xload.xld1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xload.xld2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xload.xld3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xload.xld4.msky130_fd_pr__pfet_01v8[id]

* errors 20 us after the end of the ramp
meas tran ibias_30u find ibias at=30u
meas tran istage_30u find istage at=30u
meas tran settle_30u find v(xdut.xcore.settle) at=30u
let bias_error_pct = 100 * abs(ibias_30u / op1.ibias_op - 1)
let stage_error_pct = 100 * abs(istage_30u / op1.istage_op - 1)
let settle_error_pct = max(bias_error_pct, stage_error_pct)
let settle_v_30u = settle_30u
print bias_error_pct stage_error_pct settle_v_30u
print settle_error_pct

* output error 50 us after the end of the ramp
meas tran out_60u find v(out) at=60u
let out_error_pct = 100 * abs(out_60u / op1.out_op - 1)
print out_error_pct

* release of the power-on pulse, the last time settle stands above half the supply
* A pulse that never ends leaves release_us unprinted, so that its row fails, with no ngspice error that would
* void settle_error_pct, which must still read a dead start-up. Vector arithmetic is used for the same reason,
* because a crossing measure that finds no crossing is an error.
let settle_high = v(xdut.xcore.settle) gt 0.5 * v(vdd)
let settle_last_high = vecmax(time * settle_high)
let points = length(time)
let settle_end = v(xdut.xcore.settle)[points - 1]
let run_end = time[points - 1]
if (settle_last_high < run_end - 5u) & (settle_end < 0.1)
  let release_us = settle_last_high * 1e6
  print release_us
else
  echo "release_us is left out: settle has not fallen by the end of the run"
end
.endc
.end
