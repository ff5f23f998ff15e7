* puncap

.subckt puncap vdd vss in out

* loop closed at the top level
xcore vdd vss in out loop loop puncap_core

.ends puncap
