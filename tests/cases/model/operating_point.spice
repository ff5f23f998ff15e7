* operating point for the model tests, typed in by hand
.param v_gate=0.628 v_so=0.628 v_dn=0.18 v_ncg=0.893
.param c_wire_in=0.5p c_wire_so=0.3p c_wire_fb=0.2p c_wire_out=0.3p
.param input_units=64
.param cascode_units=8
.param temperature=27
