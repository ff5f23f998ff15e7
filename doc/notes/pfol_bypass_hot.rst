pfol bypass at hot corners
==========================

The pfol line (3.7 MOhm of res_high_po with 244 pF of lvt gates to vdd) was bypassed during the power-on pulse by a minimum nfet alone. Its gate sits at settle, one supply up, but its source sits on the line at about 0.68 V, so its VGS is only the pfol reference's VSG (0.94 V at ss and 105 C) against a threshold of 0.85 V with that body bias. At hot corners it ran near threshold and could not pull the line, which its gate capacitance lifts towards vdd during the ramp, down to pfol_raw within the pulse. After release the line crept back through its filter with a time constant near 0.9 ms.

Nominal corners hid it. At ss_hot the output was 0.32 % low 50 us after the end of a 10 us ramp, and no row read the output after power-up. With mismatch on, seed 11 at ss_hot left pfol 30 mV above pfol_raw when settle fell and the output 3.0 % low 50 us after the ramp (startup bench with the output error added, ``signoff sim signoff/puncap.toml startup --corner ss_hot --samples 20``: 0.032 to 3.0 % over the 20 seeds). The dc bench, which checked only so, then reported an output level 2.75 % low as settled.

An lvt pfet (w=4, l=0.35, body on vdd) driven by settle_n now stands beside the nfet, so puncap_bias takes settle_n as a port. It sees the line's own 0.68 V or more of VSG and conducts where the nfet does not. The same run reads 0.0040 to 0.0053 % over the 20 seeds at ss_hot, and 0.0045 % nominal. The startup bench prints the output's error 50 us after the ramp, the project row power_up_recovery holds it at 1 % at every corner and power_up_mismatch over 20 seeds at ss_hot, and the tone and dc benches refuse a run whose output lies more than 0.5 % from its operating point.
