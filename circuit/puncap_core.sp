* puncap_core

.subckt puncap_core vdd vss in out so fb

* signal path
xinput in so fb ncg vss puncap_input
xload vdd so pload pcasc puncap_load
xfeedback in fb settle iref vss puncap_feedback
xfollower vdd vss so out pfol puncap_follower

* bias and power-on pulse
xbias vdd vss settle settle_n pload pcasc pfol iref ichg puncap_bias
xcascode iref settle_n ncg vss puncap_cascode_bias
xsettle vdd vss ichg settle settle_n puncap_settle

* estimated wire loads
* The drawn core's own wiring is in its extracted netlist. These stand for the wires between the core and the
* schematic blocks: the gate node to the feedback resistor, fb and so to the load, the follower and the join.
cwire_in in vss 0.5p
cwire_so so vss 0.3p
cwire_fb fb vss 0.2p
cwire_out out vss 0.3p
cwire_pload pload vdd 0.1p
cwire_pfol pfol vdd 0.1p

.ends puncap_core
