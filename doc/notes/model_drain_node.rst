Model and the input's drain node
================================

The first cut of the model read the band noise 0.25 dB above the whole chain's .noise at tt (10.002 against 9.720 uVrms, `signoff sim signoff/puncap.toml model --corner tt`, extracted core). Against the contributions of the chain's own .noise (the contrib bench), the model's input term was 3.4 % high at every frequency and its cascode term a third of the chain's, while the load and the resistor agreed within 0.1 %.

Both come from the drain node dn. A unit's drain noise moves dn, and dn drives a current into the gate through the units' Cgd and the gate-dn wiring. That current cancels the Miller part of the gate capacitance, which the signal sees because dn swings with the gate (about -0.9 times it at tt). The first cut referred the drain noise through the whole gate node admittance, Miller part included (4.8 pF of the 65 pF that the core shows at its gate), and read the cascodes' noise only from what reaches so with the gate held, which misses the part that reaches the gate through dn.

The input deck now drives ncg alone, which moves dn with the gate held, and takes the gate's coupling to dn from the current into the gate. With the gate's drive of dn from the gate run, this gives the Miller admittance. A source at dn is referred with (Ca + Cp + Cf + Cin)/Ca where Cin is the units' Cgs and Cgd without the Miller part, and the cascodes' channel noise comes from a deck of one cascode at its operating point. The same run then read 9.717 against 9.720 uVrms (0.003 dB), and 11.130 against 11.133 uVrms at ss_hot.

The first cut's gain was 0.085 dB above the chain's at tt (5.819 against 5.734 dB). Two paths on so were missing. so reaches the gate through dn (0.03 pF), which now adds to the feedback admittance, and the bias lines move with so, which raised the conductance on so from 10.1 to 16.0 uS. The bias deck now drives so with the lines free. The model's gain is 5.773 dB against 5.734. Most of the remainder is the cascode gate's motion, which the input deck holds still: the chain with an ideal source on ncg (a scratch copy of the model bench's chain deck at tt) read 5.762 dB.

The width sweep found one more slip: a unit count taken from an end of the unit sweep can divide back to a current just outside it, so the first `make width` stopped at 32 units. The sweep now accepts a current within a rounding error of its ends, and a test covers it.
