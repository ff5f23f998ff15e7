* puncap model bench, follower
.include {header}
.include {netlist}
.include source.spice
.include operating_point.spice

* follower driven from so, into the bench load
vdd vdd 0 {vdd}
xfollower vdd 0 so out pfol puncap_follower
vso so 0 dc {v_so} ac 1
vpfol pfol 0 dc {v_pfol}
rl out 0 {r_load}
cl out 0 {c_load}
cwire out 0 {c_wire_out}

.control
set num_threads=1
set filetype=ascii
set appendwrite

* gain into the bench load
ac dec 20 100k 10meg
write follower.raw v(out)

* noise at the output, by device
noise v(out) vso dec 20 100k 10meg 1
setplot previous
write follower.raw all
.endc
.end
