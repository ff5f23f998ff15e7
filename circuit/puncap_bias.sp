* puncap_bias

.subckt puncap_bias vdd vss settle settle_n pload pcasc pfol iref ichg

* beta multiplier core, about 10 uA a branch at tt
* I = n UT ln(8) / R in weak inversion: 1.3 x 25.9 mV x 2.08 / 7 kOhm = 10 uA, and gm of the
* diode is then fixed by R over corners, which holds the input's gm/ID near its design value.
* l=2 nfets and l=4 lvt pfets keep the branch currents matched to 2 % (ro of a few MOhm).
xtop_left ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xtop_right pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xbottom_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
* K = 8 repeated units, so that each draws its own mismatch
xbottom_wide1 pgate ngate ns vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xbottom_wide2 pgate ngate ns vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xbottom_wide3 pgate ngate ns vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xbottom_wide4 pgate ngate ns vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xbottom_wide5 pgate ngate ns vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xbottom_wide6 pgate ngate ns vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xbottom_wide7 pgate ngate ns vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xbottom_wide8 pgate ngate ns vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
* res_high_po, 21.5 squares of about 320 Ohm: 7 kOhm
xdegeneration ns vss vss sky130_fd_pr__res_high_po w=1 l=21.5

* start-up
* With no current in the core, start is pulled to vdd and the kick nfet pulls pgate down, which
* drives current into the core. Once the core runs, the sense nfet (half the diode) outsinks the three long
* pullups and start falls to vss, so the kick draws nothing. The sense nfet then sits in triode and carries only
* the pullups' 0.28 (ss_cold) to 0.88 uA (ff_cold), from the operating point at the five corners.
* The pullups are 0.5 um wide because the kit's pfet_01v8 bin for W = 1 um, L = 6 to 8 um has a negative
* Pclm at ss, which ngspice rejects when model checks are on.
xpullup3 pu2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpullup2 pu1 vss pu2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpullup1 start vss pu1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense start ngate vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xkick pgate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* iref, 8 x the core current (80 uA) into the cascode gate replica
xsource_iref1 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xsource_iref2 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xsource_iref3 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xsource_iref4 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xsource_iref5 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xsource_iref6 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xsource_iref7 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xsource_iref8 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* ichg, a tenth of the core current (1 uA), charges the power-on pulse's timing capacitor
* Until the core runs it is zero, and the ready detector below holds the capacitor at vss until the reference sinks are saturated.
xsource_chg ichg pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pload reference: 5 x the core current (50 uA) through a 1/100 copy of the load
* The load is 4 x w=500 l=2, so 20 um at l=2 sets 5 mA in the input stage.
xsink_load1 pload_raw ngate vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xsink_load2 pload_raw ngate vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xsink_load3 pload_raw ngate vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xsink_load4 pload_raw ngate vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xsink_load5 pload_raw ngate vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xref_load pload_raw pload_raw vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* pfol reference: 3 x the core current (30 uA) through a 3/80 copy of the follower's source
* The source is 8 x w=400 l=1, so 120 um at l=1 sets 0.8 mA in the follower at tt.
xsink_fol1 pfol_raw ngate vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xsink_fol2 pfol_raw ngate vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xsink_fol3 pfol_raw ngate vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xref_fol pfol_raw pfol_raw vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92

* pcasc replica: the core current (10 uA) through a level shift and a copy of the load's cascode
* pcasc = vdd - 10 uA x 46 kOhm - VSG_cascode, so the load keeps VSD = 0.46 V against its VDsat of 0.34 V
* at tt and the cascode keeps the rest of the top headroom. The shift scales as 1/R of the core, as the
* load's overdrive does. The copy (20 um at l=0.5, body on vdd) runs below the cascode's 0.63 uA/um, which keeps so
* at ss and -40 C at or below its level before the level shift in puncap_feedback. At 16 um the load's drain sat
* 2 mV lower and so 0.014 mV higher at ss, -40 C, 1.62 V with res low.
xsink_casc pcasc_raw ngate vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xrep_shift vdd rc vss sky130_fd_pr__res_high_po w=1 l=140
xrep_casc pcasc_raw pcasc_raw rc vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* bias ready detector
* A copy of the pload reference at 10 uA: the sink is l=2 like the reference sinks and runs at their current per
* square, so its knee follows theirs. With an l=4 sink the release sat 95 mV above the sinks' saturation at ss,
* -40 C, 1.62 V with res low and 47 mV above it at ss, 105 C with res low (trip bench and a DC supply sweep).
* The pfets keep the area of the w=14 l=12 pair at twice the current (336 um^2 each), because the first w=5 l=6
* pfet spread the release at ss_cold from 1.50 V to above 1.62 V over 20 seeds. A w=2 l=2 replica at the
* reference's own current density tripped within 7 mV of the l=12 one at ss_cold_rlow and ff_hot, so the
* length of the pfet does not set the drift.
* The sink is 20 fingers of 2.5 um, so that the comparator below takes 14 of them.
xrep_sink rep_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
xrep_ref rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=12 nf=6 ad=8.12 as=8.12 pd=59.48 ps=59.48

* level the release over temperature
* 62 squares (20 kOhm) carry the core current, so their drop is 2.9 x n UT ln(8) whatever the resistor corner,
* about 0.2 V at tt and larger hot. Against it the comparator trips deep in the sink's triode (70 %), where the
* trip falls faster cold than hot. With both, the release sits 47 to 66 mV above the sinks' saturation over the
* five corners and crossings, where it sat 47 to 98 mV above it before (trip bench and a DC supply sweep).
xrep_drop rep rep_low vss sky130_fd_pr__res_high_po w=1 l=62

* take headroom from the replica until ichg is released
* 2 squares (640 Ohm) are shorted once released rises. This half of the hysteresis is the smaller and grows hot.
xrep_margin rep_low rep_drain vss sky130_fd_pr__res_high_po w=1 l=2
xrep_bypass rep_low released rep_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compare the replica's current with 14 of its 20 sink parts
* ichg is released at 1.47 to 1.52 V of supply and clamped again 23 to 29 mV lower (trip bench, five corners).
* The clamp stays 32 mV or more above the point where the pload sinks leave saturation at the five corners,
* and 23 mV or more at the crossings, closest at ss, 105 C, 1.62 V with res low.
xready_up ready rep vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=12 nf=6 ad=8.12 as=8.12 pd=59.48 ps=59.48
xready_down ready ngate vss vss sky130_fd_pr__nfet_01v8 w=35 l=2 nf=14 ad=10.15 as=10.15 pd=78.12 ps=78.12

* add a few percent of the replica's current onto ready while ichg is released
* Four fingers of w=0.42 l=20 mirror the replica and a short switch passes them, for most of the hysteresis.
* The narrow fingers keep this half from growing hot as fast as the resistor's. A single w=2 finger gave 36 to
* 38 mV hot against 26 mV cold (trip bench, ss_hot_rlow, ff_hot and ss_cold_rlow).
xready_hys1 hys1 rep vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=20 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xready_switch ready hold hys1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold ichg at vss while ready is low
* The pulse then restarts from zero once the sinks are back. Nothing drives the discharge below about 1 V, so
* after a deep dip ichg is cleared on the way back up, while the core runs again and the replica still reads low.
* A 1 us supply edge spends 0.2 to 0.4 us between 1 V and the trip, and w=4 empties the timing capacitor in
* that time (brownout bench at ss_cold and ff_hot with ichg saved).
xhold_n hold ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p hold ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdischarge ichg hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer the release for the hysteresis
* Near the trip ready moves slowly and hold can sag halfway for a microsecond on supply ripple, so the hysteresis
* switches on this second inverter, and the trip and ripple benches mark the release with it.
xreleased_n released hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreleased_p released hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate-line filters
* res_high_po w=0.35 with lvt pfet gates of 1000 um^2 (7.6 pF each) to vdd.
* pcasc and pfol take 10 x l=400 (3.7 MOhm). pcasc takes 8 gates (61 pF, R x C^2 = 1.4e-14 F^2 Ohm), which keeps
* the line near 1 nV/rtHz at 150 kHz.
* pfol takes 32 (244 pF) because the source's 1 pF of Cgd couples out onto the line, where the source's gm turns
* the line's motion into output conductance. Going from 26 to 122 pF raised the gain at ss and -40 C by 0.08 dB,
* and from 122 to 244 pF by 0.01 dB.
* The gates sit in inversion at every corner (VSG of 0.9 V or more on every line).
* A minimum nfet across each filter resistor shorts it while settle is high, so the lines are
* at their operating point when settle falls.
* The resistors sit over an n-well on vdd, so their body capacitance ties each line to the rail that its gates
* reference. With the body on vss, supply rejection at ss and -40 C, the worst corner, was 0.8 dB worse (-35.8
* against -36.5 dB, psrr bench).
* pload takes a quarter of that resistance, 10 x l=100 (0.93 MOhm), with 16 gates (122 pF), which brings its time
* constant from 0.29 to 0.13 ms. Once settle falls the line follows the reference alone, and on a slow ramp the
* reference still climbs with the supply. With 3.7 MOhm and 8 gates the stage current was 4.0 % low at ff and -40 C
* 200 us after a 1 ms ramp, and it is 1.2 % low with these (ramp bench). The load's own gates sit on the line too, so
* the resistors' noise rose by 15 %, and the reference's noise passes the faster filter twice as strongly. The block's
* share at 150 kHz went from 2.2 to 3.1 nV/rtHz at the EMF and the band noise up by 0.3 % (contrib and noise benches, tt).
xfl1 pload_raw fl1 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xfl2 fl1 fl2 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xfl3 fl2 fl3 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xfl4 fl3 fl4 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xfl5 fl4 fl5 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xfl6 fl5 fl6 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xfl7 fl6 fl7 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xfl8 fl7 fl8 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xfl9 fl8 fl9 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xfl10 fl9 pload vdd sky130_fd_pr__res_high_po w=0.35 l=100
xcl1 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl2 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl3 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl4 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl5 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl6 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl7 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl8 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl9 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl10 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl11 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl12 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl13 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl14 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl15 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcl16 vdd pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xbl pload_raw settle pload vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xff1 pfol_raw ff1 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xff2 ff1 ff2 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xff3 ff2 ff3 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xff4 ff3 ff4 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xff5 ff4 ff5 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xff6 ff5 ff6 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xff7 ff6 ff7 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xff8 ff7 ff8 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xff9 ff8 ff9 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xff10 ff9 pfol vdd sky130_fd_pr__res_high_po w=0.35 l=400
xcf1 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf2 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf3 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf4 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf5 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf6 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf7 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf8 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf9 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf10 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf11 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf12 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf13 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf14 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf15 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf16 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf17 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf18 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf19 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf20 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf21 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf22 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf23 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf24 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf25 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf26 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf27 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf28 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf29 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf30 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf31 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcf32 vdd pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xbf pfol_raw settle pfol vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt pfet beside it, driven by settle_n
* The nfet's VGS is only the reference's VSG (0.94 V at ss and 105 C) and its source sits 0.68 V up, so at hot
* corners it ran near threshold and some mismatch seeds left pfol 30 mV off when settle fell, the output 3 % low
* 50 us after the ramp. The pfet sees the line's own 0.68 V or more of VSG and takes over there.
xbf_p pfol_raw settle_n pfol vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xfc1 pcasc_raw fc1 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xfc2 fc1 fc2 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xfc3 fc2 fc3 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xfc4 fc3 fc4 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xfc5 fc4 fc5 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xfc6 fc5 fc6 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xfc7 fc6 fc7 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xfc8 fc7 fc8 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xfc9 fc8 fc9 vdd sky130_fd_pr__res_high_po w=0.35 l=400
xfc10 fc9 pcasc vdd sky130_fd_pr__res_high_po w=0.35 l=400
xcc1 vdd pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcc2 vdd pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcc3 vdd pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcc4 vdd pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcc5 vdd pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcc6 vdd pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcc7 vdd pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcc8 vdd pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xbc pcasc_raw settle pcasc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends puncap_bias
