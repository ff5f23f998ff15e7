* antenna source of the model tests, typed in by hand
.param c_antenna=15p c_cable=60p r_load=10k c_load=10p
