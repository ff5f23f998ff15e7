* puncap model bench, load
.include {header}
.include {netlist}
.include operating_point.spice

* load held at the chain's operating point
vdd vdd 0 {vdd}
xload vdd so pload pcasc puncap_load
vso so 0 dc {v_so} ac 1
vpload pload 0 dc {v_pload}
vpcasc pcasc 0 dc {v_pcasc}

* current into so as the noise output, 1 V per A
hsense sense 0 vso 1

.control
set num_threads=1
set filetype=ascii
set appendwrite

* output admittance with its lines held
ac dec 20 100k 10meg
write load.raw i(vso)

* current noise into so, by device
noise v(sense) vso dec 20 100k 10meg 1
setplot previous
write load.raw all
.endc
.end
