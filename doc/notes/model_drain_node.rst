Model and the input's drain node
================================

The first cut of the model read the band noise 0.25 dB above the whole chain's .noise at tt (10.002 against 9.720 uVrms, `signoff sim signoff/puncap.toml model --corner tt`, extracted core). Against the contributions of the chain's own .noise (the contrib bench), the model's input term was 3.4 % high at every frequency and its cascode term a third of the chain's, while the load and the resistor agreed within 0.1 %.

Both come from the drain node dn. A unit's drain noise moves dn, and dn drives a current into the gate through the units' Cgd and the gate-dn wiring. That current cancels the Miller part of the gate capacitance, which the signal sees because dn swings with the gate (about -0.95 times it at tt). The first cut referred the drain noise through the whole gate node admittance, Miller part included (4.8 pF of the 65 pF that the core shows at its gate), and read the cascodes' noise only from what reaches so with the gate held, which misses the part that reaches the gate through dn.

The model now solves the node equations of the gate node, dn and so. The Miller part is the units' Cgd and the drawn gate-dn capacitance times the drain node's gain, which the units' gm and the cascodes' own gm, gmb and gds set (unit and cascode decks). A unit's drain noise is referred with (Ca + Cp + Cf + Cin + Cw)/Ca, where Cin = N Cgg holds Cgs and Cgd but not the Miller part, as equation (17) has it. The cascodes' channel noise enters both so and dn. The drawn core's own deck is kept only to check this bookkeeping, and its gate capacitance, drain node gain, gm and output conductance agree with the model's sums to four digits at every corner.

The first cut's gain was 0.085 dB above the chain's at tt (5.819 against 5.734 dB). Two paths on so were missing. so reaches the gate through dn, and the bias lines move with so, which raised the conductance on so from 10.1 to 16.0 uS, so the bias deck drives so with the lines free. The next 0.03 dB was the cascode gate's motion, which both the core deck and the cascode deck hold still. The bias deck now also drives the cascode gate line alone, and the model puts the cascodes' gate on that admittance. That step first gave 0.12 dB too little gain, because it took the drain's current per gate volt as Cgd. The kit's charge model is not reciprocal in saturation, and for the cascodes it is 7.5 pF against 1.0 pF of Cgd at tt, so the model now reads each cross term from the terminal that was driven. The last 0.009 dB at tt was the follower's source line, which moves with the output, so the follower's gain now comes from the bias deck as well. The model's gain is 5.740 dB against the chain's 5.734 at tt, and within 0.008 dB at every corner (model bench at each corner, extracted core).

The width sweep found two more slips. A unit count taken from an end of the unit sweep can divide back to a current just outside it, so the first `make width` stopped at 32 units. The sweep now accepts a current within a rounding error of its ends, and a test covers it. Straight-line interpolation between the unit's gate steps put a kink in the width curve at every step, and with the unit's Cgg scaled by 0.8 the optimum sat exactly on the 64-unit step. The unit's figures are now interpolated with monotone cubics, and that optimum moved to 65.2 units.
