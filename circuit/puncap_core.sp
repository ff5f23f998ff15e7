* puncap_core

.subckt puncap_core vdd vss in out so fb

* signal path
xinput in so fb ncg vss puncap_input
xload vdd so pload pcasc puncap_load
xfeedback in fb settle vss puncap_feedback
xfollower vdd vss so out pfol puncap_follower

* bias and power-on pulse
xbias vdd vss settle pload pcasc pfol iref ichg puncap_bias
xcascode iref settle_n ncg vss puncap_cascode_bias
xsettle vdd vss ichg settle settle_n puncap_settle

* estimated wire loads
* The drawn core carries the gate node and fb, so they have no estimate here. The so estimate stands for the
* wire from the core to the load and the follower.
cwire_so so vss 0.3p
cwire_out out vss 0.3p
cwire_pload pload vdd 0.1p
cwire_pfol pfol vdd 0.1p

.ends puncap_core
