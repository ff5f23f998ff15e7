* puncap ready detector trip bench
.include circuit/puncap_bias.sp
.include circuit/puncap_cascode_bias.sp
.include circuit/puncap_settle.sp
.include circuit/puncap_feedback.sp

* supply swept slowly up and down
* The supply reaches 1.3 V in 10 us, below every trip, climbs to the corner's supply over 4 ms, stays there for
* 50 us and falls back to 1.3 V over 4 ms. At 0.08 to 0.17 mV/us the detector's own delay moves a trip by under
* half a millivolt.
vdd vdd 0 dc {vdd} pwl(0 0 10u 1.3 4.01m {vdd} 4.06m {vdd} 8.06m 1.3)

* bias block and the blocks that load its pulse lines
* Only the bias block sets the trip, so the signal path is left out. The feedback block stands in for the gate
* load on settle and for its level shift's draw on iref, with its resistor shorted.
xbias vdd 0 settle settle_n pload pcasc pfol iref ichg puncap_bias
xcascode iref settle_n ncg 0 puncap_cascode_bias
xsettle vdd 0 ichg settle settle_n puncap_settle
xfeedback 0 0 settle iref 0 puncap_feedback

.options reltol=1e-5

.control
set num_threads=1

* sweep
save v(vdd) v(xbias.released) v(settle)
tran 100n 8.06m 0 1u

* supply at which ichg is released on the way up and clamped on the way down
* released is the inverse of hold, the gate of the discharge nfet on ichg, and it is the signal that closes the
* hysteresis, so its crossing of half the supply marks both edges.
let released_high = v(xbias.released) - 0.5 * v(vdd)
meas tran release_time when released_high=0 rise=1 td=12u
meas tran clamp_time when released_high=0 fall=1 td=4.06m
meas tran release_v find v(vdd) at=release_time
meas tran clamp_v find v(vdd) at=clamp_time
let hysteresis_mv = 1e3 * (release_v - clamp_v)
print release_v clamp_v
print hysteresis_mv

* pulse ended at the top of the sweep
meas tran settle_top find v(settle) at=4.06m
if settle_top > 0.1
  echo "error: settle is still high at the top of the sweep"
end
.endc
.end
