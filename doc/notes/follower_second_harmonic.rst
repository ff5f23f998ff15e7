Follower second harmonic at ss_cold
===================================

The follower is 32 units of pfet_01v8_lvt w=500 l=1.5 in one n-well on out, and its source is 8 units of pfet_01v8 w=400 l=1 at 0.8 mA at tt. At a true 0.3 Vpp output and 1 MHz the tone bench reads -57.4 dBc of HD2 and -67.0 dBc of HD3 at ss_cold, while the stage output so carries only -76.7 and -79.6 dBc. This misses the -66 dBc aim for HD2 and HD3 at every corner, and three circuit attempts did not give a design worth keeping.

Cause
-----

At ss_cold the output sits at 1.296 V of a 1.62 V supply, so the source has 0.32 V of VSD, and 0.17 V at the positive peak. The kit's model gives the source 71 to 73 mV of vdsat there, so the tone bench reported 101 mV of headroom, but the device leaves its flat region well before that. An operating-point sweep of one source unit (w=600 l=1.5 at ss, -40 C, schematic, scratch deck) shows the following.

===========  ==========  ====================
VSD (V)      gds (uS)    Intrinsic Cgd (fF)
===========  ==========  ====================
0.57         2.3         2.4
0.32         4.0         16.8
0.17         13.8        146
===========  ==========  ====================

The source's current therefore carries a strong second harmonic (one unit of the old source: 0.96 uA at 1 MHz, with its second harmonic 15 dB below), and 1/gm of the follower (about 130 Ohm) turns the 1.35 uA of the eight units into 177 uV at the output. The rising Cgd also puts a second harmonic on the pfol line, which the source's gm adds to its current.

The causes were separated with the follower block alone, so driven by an ideal 1 MHz sine at its chain level and pfol taken from a diode reference through the line's 37 MOhm and 32 gates (schematic, scratch decks at ss_cold). To repeat them, copy the kit header of a `signoff sim` run deck and the project's .spiceinit, which sets the hsa compatibility mode of signoff's runs.

=================================================  ===========
Follower deck at ss_cold                           HD2 (dBc)
=================================================  ===========
As built (the chain read -57.3)                    -56.9
pfol held at its chain level by an ideal source    -58.6
Junctions of the follower removed, pfol held       -58.4
Junctions of the source removed, pfol held         -58.6
Source replaced by an ideal current and 45 uS      -72.6
Source replaced by an ideal current                -76.8
=================================================  ===========

The source's output conductance near the edge of saturation makes most of it, its Cgd coupling onto pfol adds about 1.5 dB, and the junctions on out and the follower's own current modulation are minor at this corner.

At tt and ss_hot the source has 0.4 to 0.5 V of room, and its smaller second harmonic lies nearly opposite to the stage's own. In a copy of the tone deck at tt (extracted core) so carried 61 uV at 17 degrees, relative to twice the fundamental's phase, and the follower added 20 uV at -146 degrees, so the output read -71.3 dBc where the stage alone gives about -68 dBc. At ss_hot the stage carries -63.2 dBc and the output read -65.9 dBc for the same reason. Any change that gives the source room at ss_cold also removes this cancellation.

The n-well of the follower sits on out and its junction to the substrate was not in the schematic. It now stands in the netlist as the kit's sky130_fd_pr__model__parasitic__diode_pd2nw with an estimated area of 36700 um² (about 2.3 pF at ss, -40 C). In the tone bench it moved HD2 from -57.3 to -57.4 dBc at ss_cold and from -71.3 to -70.9 dBc at tt, with the ss_cold gain unchanged at 4.651 dB. With 112 units its share grows to 1.2 dB at tt. ngspice warns that the kit's model disables IKR. The warning is harmless here.

Attempts
--------

Screening used the follower deck above and copies of the tone, ac and loop decks from a `signoff sim` run folder with the follower swapped in (extracted core). More follower width lowers VSG and raises gm/ID, and it was the strongest lever: 32, 48, 64, 96 and 128 units gave -56.9, -59.6, -61.5, -64.5 and -66.9 dBc in the follower deck. At 96 units the source at l=1, 1.25, 1.5 and 2 gave -64.5, -65.8, -65.8 and -64.4 dBc, because a longer source has more Cgd on pfol. A follower at l=1.25 reached -70.4 dBc at ss_cold with 96 units but read -65.1 dBc at tt and 4.658 dB of tone gain at ss_cold. A local decoupling of 32 gates on pfol inside the follower gained 1.5 dB at ss_cold, but at ss_hot the line was still 88 mV above its level when the power-on pulse ended, and 37 MOhm then held it there. The tone gain at ss_hot fell to 4.47 dB, so the decoupling was dropped.

Three circuit changes were run through the benches. Each figure below comes from `signoff sim signoff/puncap.toml BENCH --corner C --samples 0` (extracted core, the other blocks on their schematics).

==================================  ==========  ==========  ==========  ============
Tone bench, HD2 (dBc)               ss_cold     tt          ss_hot      ff_cold
==================================  ==========  ==========  ==========  ============
32 units, source w=400 l=1          -57.3       -71.3       -65.9       -75.0
Attempt 1, 112 units                -67.4       -66.7       -62.5       -69.9
Attempt 2, 96 units and well        -67.0       -66.3       -62.1       -69.7
Attempt 3, source 16 units          -57.7       not run     not run     not run
==================================  ==========  ==========  ==========  ============

1. 112 units and the source at w=500 l=1.25 (reference 150/1.25 um), without the well. Every row was met, with 4.683 dB of tone gain at ss_cold and HD2 of -67.4 dBc, but the same circuit with its estimated well read -67.7 dBc at ss_cold and -65.5 dBc at tt in the deck copies, so it misses the aim at tt.
2. 96 units, the same source, and the well diode. Every row was met. HD2 was -67.0 dBc at ss_cold, -66.3 at tt, -62.1 at ss_hot, -69.7 at ff_cold and -53.3 at ff_hot, and HD3 at the crossing ss, -40 C, 1.62 V with res and cap low rose from -60.6 to -69.3 dBc. The ss_cold tone gain rose to 4.681 dB and the loop's unity-gain frequency at ss_hot fell from 30.0 to 17.3 MHz (67.8 degrees).
3. The 32 units with the source doubled to 16 units of w=400 l=1 (reference 240/1 um), so that it runs at half the current density. HD2 at ss_cold moved only from -57.3 to -57.7 dBc, and the tone gain at ss_cold fell to 4.642 dB, below the 4.65 dB aim of the gain margin.

None was kept. Attempt 2 reaches the aim at ss_cold and tt, each by less than 1 dB, but makes ss_hot worse, leaves the worst corner (ff_hot, -53.3 dBc, set by the input cascode's room) where it was, and triples the follower's gate area to about 72,000 um² with a well of about 0.11 mm², which the whole IP's area aim of 0.20 mm² cannot carry. The follower therefore stays at 32 units with its estimated well, and the aim stays open in signoff/pending. A lower second harmonic at ss_hot needs the stage itself, whose own is -63.2 dBc there.

The follower was later resized to 64 units of w=504 l=1.15 in 3 um fingers, which gives the source its room at ss_cold and at the crossing ss, -40 C, 1.62 V with res and cap low without a loss of gain (note "Follower distortion at the low-resistor crossing"). HD2 at ss_cold is now -67.8 dBc.
