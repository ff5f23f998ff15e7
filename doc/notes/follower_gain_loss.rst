Follower gain loss
==================

At ss_cold the ac bench read 4.49 dB with the 7.5 pF feedback capacitor, against a limit of 4.5 dB. The follower lost 0.31 dB from so to out, and that loss stayed the same when its current went from 1.2 to 1.5 mA and when its drain was lifted off vss by an nfet diode. So it was not the follower's gm against the 10 kOhm load.

The cause was the source's gate line. The follower source (3200 um of pfet_01v8) has about 1 pF of gate-drain capacitance from out onto pfol, and the pfol filter had only 26 pF behind 3.7 MOhm. The line followed out by about 1.3 %, and the source's gm turned that into an output conductance comparable with the load. The cascode gate of the input stage had the same fault on a smaller scale, because 1.2 pF of cascode Cgd from so sat against 60 pF.

The pfol line now carries 122 pF and the cascode gate 120 pF. The ss_cold gain rose to 4.64 dB (ac) and 4.61 dB (tone) with the follower at 1.2 mA, and reads 4.61 and 4.59 dB at 0.8 mA, from the sign-off run on the schematic. The follower current was lowered afterwards to keep its source saturated at the crossing ss, -40 C with res and cap low. Earlier, a follower at L = 0.35 um had lost 0.7 dB through its own gds, which is why the follower is at L = 1.5 um.
