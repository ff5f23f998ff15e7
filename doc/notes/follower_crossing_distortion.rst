Follower distortion at the low-resistor crossing
================================================

At the crossing ss, -40 C, 1.62 V with res and cap low, the tone bench read -60.6 dBc of HD3 and -52.3 dBc of HD2 at a true 0.3 Vpp output with the follower of 32 units. That misses the -62 dBc that the project row tone_hd3 holds at the five corners. The follower's source kept 62 mV of vds - vdsat at the positive peak. The run used a scratch configuration that adds this corner to signoff/puncap.toml, as the crossings configuration does, with `signoff sim CONFIG tone --corner ss_cold_rlow --samples 0` (extracted core).

The cause is the one found at ss_cold. The source runs close to the edge of saturation at 1.62 V and -40 C, where its gds and Cgd climb steeply, and the constant-gm bias runs higher at res low. A follower of 96 units with its source at l=1.25 read -69.3 dBc of HD3, -62.1 dBc of HD2, 117 mV for the source and 6.719 dB of gain in the same run, but it was not kept for its area (note "Follower second harmonic at ss_cold"). The miss is listed in the crossing table and in signoff/pending.
