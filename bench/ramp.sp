* puncap slow ramp bench
.include circuit/puncap_core.sp
.include circuit/puncap.sp

* supply ramp of 1 ms and antenna
* The DC value gives the reference operating point at full supply; the transient starts from 0 V.
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
vemf emf 0 dc 0
ca emf in 15p
cp in 0 60p

* amplifier and its load
xdut vdd 0 in out puncap
rl out 0 10k
cl out 0 10p

* step limit after the ramp
* The ramp runs at steps of up to 100 ns. From its end, breakpoints 7 ns apart hold every step at 4 ns or less
* over the 50 us that the output's figure covers, because ngspice cuts the step to a tenth after each breakpoint
* and then at most doubles it. The same deck at tt with the breakpoints from 0.78 ms, before settle fell, gave the
* same ramp_error_pct (0.017969 %) in three times the run time. The pulse train stops after 50 us, so the stage
* current is read at 1.2 ms at the ramp's own step.
vstep step 0 pulse(0 1 1m 7n 7n 0 14n 3572)
rstep step 0 1k

.options reltol=1e-5

.control
set num_threads=1

* reference operating point at full supply
op
let out_op = v(out)
let istage_op = @m.xdut.xcore.xload.xld1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xload.xld2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xload.xld3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xload.xld4.msky130_fd_pr__pfet_01v8[id]
let ibias_ua = @m.xdut.xcore.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id] * 1e6
print ibias_ua out_op
if ibias_ua < 1
  echo "error: the operating point fell into the zero-current state of the bias"
end

* power-up from 0 V
save v(vdd) v(out) v(xdut.xcore.settle) @m.xdut.xcore.xload.xld1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xload.xld2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xload.xld3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xload.xld4.msky130_fd_pr__pfet_01v8[id]
tran 100n 1.2m 0 100n
let istage = @m.xdut.xcore.xload.xld1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xload.xld2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xload.xld3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xload.xld4.msky130_fd_pr__pfet_01v8[id]

* release of the power-on pulse, the last time settle stands above half the supply
let settle_high = v(xdut.xcore.settle) gt 0.5 * v(vdd)
let settle_last_high = vecmax(time * settle_high)
let points = length(time)
let settle_end = v(xdut.xcore.settle)[points - 1]
meas tran release_vdd find v(vdd) at=settle_last_high

* output 50 us after the end of the ramp, against the operating point
* A pulse still running would hold the chain near its operating point, so the figures are printed only once settle has fallen.
meas tran out_end find v(out) at=1.05m

* stage current when settle falls and 50 and 200 us after the end of the ramp
meas tran istage_release find istage at=settle_last_high
meas tran istage_50u find istage at=1.05m
meas tran istage_200u find istage at=1.2m
if (settle_last_high < 1.05m) & (settle_end < 0.1)
  let ramp_release_us = settle_last_high * 1e6
  let ramp_release_v = release_vdd
  let ramp_error_pct = 100 * abs(out_end / op1.out_op - 1)
  let stage_release_pct = 100 * (istage_release / op1.istage_op - 1)
  let stage_50u_pct = 100 * (istage_50u / op1.istage_op - 1)
  let stage_error_pct = 100 * abs(istage_200u / op1.istage_op - 1)
  print ramp_release_us ramp_release_v
  print ramp_error_pct
  print stage_release_pct stage_50u_pct
  print stage_error_pct
else
  echo "ramp_error_pct and stage_error_pct are left out: settle has not fallen 50 us after the end of the ramp"
end
.endc
.end
