* puncap supply ripple bench
.include circuit/puncap_bias.sp
.include circuit/puncap_cascode_bias.sp
.include circuit/puncap_settle.sp
.include circuit/puncap_feedback.sp

* 5 ms supply ramp with 20 mV peak-to-peak of 100 kHz ripple
* The ramp climbs 4 mV or less in one period of the ripple, so the supply crosses each trip several times.
vramp ramp 0 dc {vdd} pwl(0 0 5m {vdd})
vripple vdd ramp dc 0 sin(0 10m 100k)

* bias block and the blocks that load its pulse lines
* Only the bias block and the pulse take part, so the signal path is left out. The feedback block stands in for
* the gate load on settle and for its level shift's draw on iref, with its resistor shorted.
xbias vdd 0 settle settle_n pload pcasc pfol iref ichg puncap_bias
xcascode iref settle_n ncg 0 puncap_cascode_bias
xsettle vdd 0 ichg settle settle_n puncap_settle
xfeedback 0 0 settle iref 0 puncap_feedback

.options reltol=1e-5

.control
set num_threads=1

* ramp with ripple
save v(vdd) v(settle)
tran 100n 5.1m 0 200n

* count the pulse's ends above 1 V of supply
* Below about 1 V the core and the logic are not yet running, so their levels mean nothing there. When the
* detector clamps ichg after settle has fallen a new pulse starts, which shows as a second fall.
let points = length(time)
let running = v(vdd) gt 1
let settle_high = v(settle) gt 0.5 * v(vdd)
let settle_before = settle_high[0,points - 2]
let settle_after = settle_high[1,points - 1]
let running_after = running[1,points - 1]
let settle_falls = (settle_before gt settle_after) * running_after
let settle_end = v(settle)[points - 1]

* report only a pulse that has ended
if settle_end < 0.1
  let settle_pulses = mean(settle_falls) * length(settle_falls)
  print settle_pulses
else
  echo "settle_pulses is left out: settle is still high at the end of the run"
end
.endc
.end
