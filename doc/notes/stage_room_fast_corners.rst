Room under so at the fast corners
=================================

The stage output so now sits a small, temperature-dependent step above the input's gate. A resistor of res_high_po (w=1, l=140, about 45 kOhm at tt) stands between so and the top of the 5 MOhm feedback resistor, and a sink in puncap_feedback draws a current from that node to vss. The step is 82 mV at ff and 105 C with 1.62 V and 90 mV with 1.98 V, 15 mV at ss and 105 C, 2 mV at tt and nothing at -40 C, so the input and its cascode get more room at the trough of the rated swing exactly where the constant-gm bias squeezes them. The load cascode went from 8 to 16 units to pay for the step at the top of the stack at 1.62 V. Every figure below is from the tone bench on the extracted core with the other blocks on their schematics, unless another bench or a scratch deck is named.

Finding
-------

At ff_hot HD2 was -53.6 dBc, and at ff_hot with the supply at 1.62 V HD3 was -62.8 dBc against the project's -62 dBc row, which CI did not judge at that supply. so sits at the input's VGS (0.593 V at ff_hot), and after the 0.15 V trough the input and its cascode share about 190 mV of room. At 1.62 V the load cascode also keeps only 77 mV at the positive peak, so the stage is short of room at both ends there. Moving the cascode gate only shares the room (note "Cascode gate at the hot corners").

Shift current
-------------

The sink current must be near zero at the cold corners, where so may not rise because the follower's source already runs short of room at ss_cold (out at 1.296 V on 1.62 V). A current proportional to the bias current would give half the ff_hot step at ss_cold. The generator copies the principle of the replica's limiter: an lvt pfet (w=7, l=1, n-well on iref) sees VSG = iref - m, where m is the VGS of a small nfet (w=1, l=2) fed from iref through 1.5 MOhm. iref - m rises with temperature while the lvt threshold falls. A mirror (w=5, l=2) copies the pfet's current, 740 kOhm and 6.8 pF of nfet gate filter it (pole near 30 kHz), and the sink (w=5, l=2) draws it from the top of the feedback resistor. A minimum nfet driven by settle shorts the filter during the power-on pulse.

Candidate generators were compared by their current at the operating point of each corner (scratch ``.op`` decks from ``signoff sim`` run folders, extracted core). The first three rows are probes beside the chain, with iref copied by an ideal buffer and the drain held by a source, and the last row is the kept circuit in the chain.

=========================================================  =========  ========  =========  =========  =========
Generator (current in uA)                                  ss_cold    tt        ss_hot     ff_cold    ff_hot
=========================================================  =========  ========  =========  =========  =========
nfet w=10 l=2 with its gate on 0.6 x iref                  0.052      0.67      1.83       0.15       1.64
Copy of the limiter (gate on its node, not a port)         0.000003   0.043     0.37       0.0023     2.55
lvt pfet w=100, m from iref through 100 kOhm, nfet w=2     0.000003   0.059     0.56       0.0032     5.4
Kept: lvt pfet w=7, m from iref through 1.5 MOhm, w=1      0.000003   0.036     0.27       0.0030     2.2
=========================================================  =========  ========  =========  =========  =========

The gate divider tracks temperature but hardly process, so it would shift so at ss_hot as much as at ff_hot, and the limiter's node is internal to puncap_cascode_bias, whose ports the input capacitance bench fixes.

Exploration with ideal elements
-------------------------------

Before any circuit, the step, the cascode gate and pcasc were moved by ideal sources in scratch copies of the tone deck (extracted core). The first table is at ff_hot.

==============  =============  ===========  =============  =========  =========
Step on so      ncg moved by   Input (mV)   Cascode (mV)   HD2 (dBc)  HD3 (dBc)
==============  =============  ===========  =============  =========  =========
0               0              51           138            -53.6      -65.8
50 mV           0              52           188            -58.0      -71.2
100 mV          0              52           237            -62.0      -75.2
100 mV          +40 mV         86           203            -64.4      -75.6
100 mV          +70 mV         110          177            -64.7      -74.9
==============  =============  ===========  =============  =========  =========

At ff_hot and 1.62 V the same step takes the load cascode's room, and HD3 there stays near -64 to -67 dBc once both ends have room. "lc16" is the load cascode at 16 units.

===============================  =====  =======  ======  =============  =========  =========
Step, ncg, pcasc, load cascode   Input  Cascode  Load    Load cascode   HD2 (dBc)  HD3 (dBc)
===============================  =====  =======  ======  =============  =========  =========
As built                         51     141      141     77             -59.5      -62.8
50 mV, 0, 0                      51     190      136     28             -68.4      -63.3
100 mV, 0, 0                     52     240      127     -20            -54.1      -60.8
50 mV, +30 mV, +60 mV            77     164      91      79             -69.4      -64.6
0, 0, 0, lc16                    51     141      144     131            -56.9      -64.1
80 mV, +40 mV, 0, lc16           85     185      136     54             -65.2      -65.4
80 mV, +40 mV, +60 mV, lc16      85     185      91      104            -68.1      -66.9
===============================  =====  =======  ======  =============  =========  =========

Moving pcasc up hands the load's static room to its cascode, but the load's room at ss_cold goes with it. The scratch deck's ``.op`` and one ``.ac`` point at 1 MHz read 4.664, 4.647, 4.634 and 4.616 dB of gain at ss_cold for pcasc moved by 0, 40, 60 and 80 mV, so pcasc was not moved. The load cascode at 16 units gives the same room at the top without that cost (4.662 dB in the same deck).

Runs of the kept design
-----------------------

The tone bench (``signoff sim signoff/puncap.toml tone --corner C``, extracted core) reads the following. The headroom columns are vds - vdsat in mV at the worse peak, and the last two columns are the figures before the change (README results and the note "Cascode gate at the hot corners").

=================  =========  =========  =========  =========  =====  =======  ====  ==========  ========  ======  ==========  ==========
Case               Gain (dB)  Out (Vpp)  HD2 (dBc)  HD3 (dBc)  Input  Cascode  Load  Load casc.  Follower  Source  HD2 before  HD3 before
=================  =========  =========  =========  =========  =====  =======  ====  ==========  ========  ======  ==========  ==========
tt                 5.730      0.2999     -71.3      -77.6      104    191      138   435         851       485     -70.9       -78.6
ss_cold            4.644      0.2994     -57.1      -67.0      85     305      96    385         1105      101     -57.4       -67.0
ss_hot             4.722      0.2997     -67.7      -69.3      116    124      161   166         761       365     -65.6       -67.6
ff_cold            6.788      0.3001     -75.1      -85.7      89     269      129   667         943       599     -74.6       -85.9
ff_hot             6.748      0.2999     -62.2      -75.2      66     213      175   356         674       780     -53.6       -65.8
tt at 1.62 V       5.706      0.2998     -81.6      -75.5      102    194      114   287         847       312     -97.5       -75.8
ff_cold at 1.62 V  6.726      0.2994     -69.5      -78.9      85     274      78    372         934       253     -71.8       -78.8
ff_hot at 1.62 V   6.693      0.2994     -66.2      -65.6      65     207      126   63          658       441     -59.5       -62.8
=================  =========  =========  =========  =========  =====  =======  ====  ==========  ========  ======  ==========  ==========

HD2 at ff_hot meets the -60 dBc aim, and HD3 at ff_hot and 1.62 V keeps 3.6 dB against the -62 dBc row instead of 0.8 dB. The two new project rows tone_hd2_low_supply and tone_hd3_low_supply hold HD2 at -50 dBc and HD3 at -62 dBc at ff_cold and ff_hot at 1.62 V. At ss_cold, where the step is zero, so reads 2 uV and at the crossing ss, -40 C, 1.62 V with res low 15 uV below its level before the change (scratch ``.op`` of the dc deck), so the follower's source loses no room there.

The other benches read the following after the change (``signoff sim``, extracted core, with 20 seeds where a row asks for them), with the figures before the change in parentheses.

==================================  ==================  ==================  ==================  ==================  ==================
Row                                 tt                  ss_cold             ss_hot              ff_cold             ff_hot
==================================  ==================  ==================  ==================  ==================  ==================
gain (dB)                           5.734 (5.736)       4.659 (4.664)       4.730 (4.728)       6.790 (6.793)       6.753 (6.701)
noise_1mhz (nV/rtHz)                7.133 (7.132)       6.875 (6.874)       8.290 (8.29)        6.245 (6.245)       7.572 (7.612)
noise_band (uVrms)                  9.719 (9.718)       9.392 (9.391)       11.13 (11.13)       8.668 (8.668)       10.30 (10.34)
phase_margin (deg)                  67.50 (66.33)       69.84 (68.81)       67.75 (66.53)       66.84 (65.65)       65.74 (64.44)
supply_rejection (dB)               -37.72 (-38.74)     -35.07 (-35.56)     -37.07 (-37.94)     -38.07 (-39.06)     -37.78 (-39.26)
model_agreement (dB)                0.0010 (0.0009)     0.0001 (0.0002)     0.0019 (0.0011)     0.0006 (0.0005)     0.0090 (0.0003)
out_dc_level (V)                    1.067 (1.066)       1.296 (1.296)       0.989 (0.974)       1.147 (1.147)       0.919 (0.832)
supply_current_corners (mA)         6.091 (6.093)       4.065 (4.067)       6.217 (6.22)        6.142 (6.143)       8.902 (8.908)
==================================  ==================  ==================  ==================  ==================  ==================

At ff_hot the model's band noise lies 0.01 uVrms below the chain's, because its feedback deck holds so and so does not see the part of the sink's noise that the block puts on so.

Attempts not kept
-----------------

Each attempt below ran the tone bench at ff_hot and at ff_hot with 1.62 V (``signoff sim``, or a scratch copy of its deck with the blocks swapped), and the kept ones every bench at the five corners.

1. The branch that sets m fed from vdd. m then follows the supply, and at ff_hot the step read 38 mV at 1.62 V against 28 mV at 1.98 V (scratch ``.op``, nfet of w=1), the wrong way round, because 1.98 V has the room for a larger step. Not kept.

2. A step resistor of 35 squares with a mirror of four and no filter, m from iref through 740 kOhm, the sense pfet at w=10 and the limiter of the cascode gate replica at w=1000. The tone bench read -61.8 and -74.9 dBc at ff_hot, and -66.6 and -65.3 dBc at 1.62 V with 56 mV left to the load cascode. The noise bench at ff_hot read 7.652 nV/rtHz at 1 MHz and 10.42 uVrms against 7.612 and 10.34 before, and model_agreement fell to 0.107 dB there (model 10.293, chain 10.421 uVrms). The diode at m put 3.5 nV/rtHz on the output at 150 kHz (contrib bench at ff_hot), and the model does not see a current that the feedback block puts on so. The sink now runs at one times the pfet's current through a step resistor four times longer, behind the filter, and the noise bench reads 7.57 nV/rtHz and 10.30 uVrms at ff_hot, below the figures before the change.

3. The limiter at w=2000, 1000 and 600 with the generator of attempt 2. At w=2000 the input kept 48 mV at ff_hot. At w=600 it kept 78 mV and HD2 read -63.6 dBc, but the load cascode kept 44 mV at 1.62 V (56 mV at w=1000) and HD3 there read -64.9 dBc. w=1000 was kept.

4. The filter without its bypass. The tone bench refused to measure at ff_hot because so was 2.4 mV from its operating point at 50 us (note "Level shift settling"). The filter is now shorted while settle is high.

5. m fed from iref through 740 kOhm, with the load cascode's replica copy at 16 um. At ss, -40 C, 1.62 V with res low (the crossing), so sat 0.036 mV above its level before the change (scratch ``.op``). 0.022 mV of it came from the branch's current, which lowers the cascode gate by about 1 mV, and 0.014 mV from the load's drain, which the wider cascode left 2 mV lower. Not kept.

6. m fed from so through 740 kOhm, the sense pfet at w=7 and the replica copy at 18 um. so at ss_cold and at the crossing fell 3 and 8 uV below their levels before the change, and every row was met, but the branch loads so with about 1 uS below the filter's corner. hp_corner at ff_hot moved from 4.73 to 5.63 kHz and flatness from 0.004 to 0.019 dB, and the model bench's fit of the feedback block as a uniform line missed by 1.05 dB against 0.10 dB (5.00 MOhm fitted as 4.45), so its printed loop gain at 1 MHz at ff_hot fell from 33.1 to 25.0 dB while the chain's gain and the loop bench's phase margin did not move. Not kept. The kept design takes m from iref through 1.5 MOhm and sets the replica copy at 20 um.

7. The load cascode at 12 units (replica copy 15 um) with the kept generator, in scratch copies of the tone and psrr decks. At ff_hot and 1.62 V the load cascode kept 42 mV and HD3 read -64.4 dBc, against 63 mV and -65.6 dBc at 16 units. supply_rejection read -35.39 dB at ss_cold and -38.41 dB at ff_hot, against -35.07 and -37.78 dB at 16 units and -35.56 and -39.26 dB before the change. 16 units were kept for the HD3 margin at the lowest supply, and 12 units remain the choice if supply rejection must come first.

Costs
-----

The load cascode's drain junction on so doubled, and supply_rejection reads -35.07 dB at ss_cold and -37.78 dB at ff_hot against -35.56 and -39.26 dB before (psrr bench, limit -33 dB). With the load cascode back at 8 units the kept generator alone reads -39.08 dB at ff_hot (scratch psrr deck). The ss_cold gain fell by 0.005 dB, because the branch that sets m lowers the cascode gate slightly and the replica copy at 20 um leaves the load 8 mV less room there (96 against 104 mV). power_up_recovery at tt reads 0.107 % against 0.0068 % before. At tt the sink runs at 37 nA, so its mirror charges the 6.8 pF slowly even with the filter shorted, and part of the 1.7 mV step arrives after the pulse. The error is bounded by the step itself (0.16 % of the output at tt), and at ss_hot, where the 20-seed row power_up_mismatch stands, the worst seed reads 0.013 % (startup bench). The generator, the step resistor and the filter add 2.5 mm of res_high_po (about 1000 um²) and 900 um² of nfet gate to puncap_feedback, which is not drawn yet.
