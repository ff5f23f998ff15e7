* puncap tone bench
.include circuit/puncap_core.sp
.include circuit/puncap.sp

* supply ramp and antenna
* The 1 MHz tone starts at 50 us, once the chain has settled, and is analysed from 60 us to 70 us. Its
* amplitude is set in the control section from the gain at this corner, so that the output is 0.3 Vpp.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vemf emf 0 dc 0 ac 1 sin(0 0.075 1meg 50u)
ca emf in 15p
cp in 0 60p

* amplifier and its load
xdut vdd 0 in out puncap
rl out 0 10k
cl out 0 10p

* probe fingers of the input and the cascode
* The extracted core numbers its fingers afresh, so one finger of each is copied here, driven by ideal
* followers of the core's own nets. They draw no current from the core and read its vds and vdsat.
edn probe_dn 0 xdut.xcore.xinput.dn 0 1
egate probe_gate 0 in 0 1
eso probe_so 0 xdut.loop 0 1
encg probe_ncg 0 xdut.xcore.ncg 0 1
xprobe_input probe_dn probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xprobe_cascode probe_so probe_ncg probe_dn 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
set filetype=ascii

* reference operating point at full supply
op
let so_op = v(xdut.loop)
let out_op = v(out)
let ibias_ua = @m.xdut.xcore.xbias.xbottom_diode.msky130_fd_pr__nfet_01v8[id] * 1e6
print ibias_ua
let bias_ok = ibias_ua ge 1
if bias_ok = 0
  echo "error: the operating point fell into the zero-current state of the bias"
end

* size the EMF for 0.3 Vpp at the output
ac lin 1 1meg 1meg
let gain_ac = mag(v(out))
let emf_peak = 0.15 / gain_ac
let emf_peak_mv = emf_peak * 1e3
print emf_peak_mv
let emf_ok = (emf_peak gt 0.03) & (emf_peak lt 0.15)
if emf_ok = 0
  echo "error: the small-signal gain at 1 MHz gives an EMF outside 30 to 150 mV peak"
end
alter @vemf[sin] = [ 0 $&emf_peak 1meg 50u ]

* power-up, then the tone
save v(emf) v(out) v(xdut.loop)
save @m.xprobe_input.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_input.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xprobe_cascode.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_cascode.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xload.xld1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xload.xld1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xload.xlc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xload.xlc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xfollower.xfol1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xfollower.xfol1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xfollower.xsrc1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xfollower.xsrc1.msky130_fd_pr__pfet_01v8[vdsat]
* The step stays at 4 ns from power-up. With a 50 ns step while settling, so drifted 5.4 mV from 40 to 50 us
* at tt against 0.3 mV at 4 ns, an integration error that the 5 MOhm input node keeps for hundreds of us.
option reltol=1e-5
tran 4n 70u 0 4n

* settled before the tone
meas tran so_40u find v(xdut.loop) at=40u
meas tran so_50u find v(xdut.loop) at=50u
meas tran out_50u find v(out) at=50u
let drift_mv = 1e3 * abs(so_50u - so_40u)
let offset_mv = 1e3 * abs(so_50u - op1.so_op)
let out_offset_pct = 100 * abs(out_50u / op1.out_op - 1)
print drift_mv offset_mv out_offset_pct

* headroom over the analysis window, vds - vdsat at the worse peak
let margin_input = @m.xprobe_input.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_input.msky130_fd_pr__nfet_01v8[vdsat]
let margin_cascode = @m.xprobe_cascode.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_cascode.msky130_fd_pr__nfet_01v8[vdsat]
let margin_load = @m.xdut.xcore.xload.xld1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xload.xld1.msky130_fd_pr__pfet_01v8[vdsat]
let margin_load_cascode = @m.xdut.xcore.xload.xlc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xload.xlc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_follower = @m.xdut.xcore.xfollower.xfol1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xfollower.xfol1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_source = @m.xdut.xcore.xfollower.xsrc1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xfollower.xsrc1.msky130_fd_pr__pfet_01v8[vdsat]
meas tran input_min min margin_input from=60u to=70u
meas tran cascode_min min margin_cascode from=60u to=70u
meas tran load_min min margin_load from=60u to=70u
meas tran load_cascode_min min margin_load_cascode from=60u to=70u
meas tran follower_min min margin_follower from=60u to=70u
meas tran source_min min margin_source from=60u to=70u
let headroom_input_mv = input_min * 1e3
let headroom_cascode_mv = cascode_min * 1e3
let headroom_load_mv = load_min * 1e3
let headroom_load_cascode_mv = load_cascode_min * 1e3
let headroom_follower_mv = follower_min * 1e3
let headroom_source_mv = source_min * 1e3
let headroom_min_mv = min(min(min(headroom_input_mv, headroom_cascode_mv), min(headroom_load_mv, headroom_load_cascode_mv)), min(headroom_follower_mv, headroom_source_mv))
print headroom_input_mv headroom_cascode_mv headroom_load_mv headroom_load_cascode_mv headroom_follower_mv headroom_source_mv
print headroom_min_mv

* output swing over the analysis window
meas tran out_swing pp v(out) from=60u to=70u
let out_pp_v = out_swing
print out_pp_v

* hand the window to the harmonic extractor only from a settled chain
* The output is checked against the operating point too, because a bias line that creeps back through its
* filter moves out with a time constant near a millisecond, far too slowly for the drift check to see.
let settled = (drift_mv lt 1) & (offset_mv lt 2) & (out_offset_pct lt 0.5)
if settled = 0
  echo "error: the stage output has not settled before the tone"
end
if op1.bias_ok & ac1.emf_ok & settled
  write tone.raw v(emf) v(out)
end
.endc
.end
