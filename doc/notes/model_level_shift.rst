Model and the level shift's sink
================================

When the level shift joined the feedback block, the model bench stopped at ff_hot with "resistor_noise_ratio = 1.01926 lies outside 0.99 to 1.01" (model bench at the five corners, commit 4806655 merged with the bench's consistency checks). The other four corners stayed within 0.9988 to 1.0008.

The model groups every device under ``xfeedback`` as the feedback resistor and checks the group's noise current into the gate against the resistor line's 4kT/R. The level shift's sink carries 2.2 uA at ff_hot and close to nothing when cold, and about 1 % of its noise current reaches the gate through the 5 MOhm, so the group read 3.9 % more power than the line gives at ff_hot alone. The model also held so at AC ground in the feedback deck, so it missed the 99 % of the sink's noise that lands on so.

The fix splits the group. The series 45 kOhm stays with the resistor, because the line fit already counts it in R, and the sink with its bias and filter becomes the term level_shift. The feedback deck now runs a second noise analysis with the current into so as its output, and the model refers the two currents as one source drawn from both nodes, fully correlated, because both come from the sink's drain. After the fix the ratio reads 0.9988 to 1.0036 at the five corners, the level shift's term is 0.39 uVrms of band noise at ff_hot and 0.0001 at ss_cold, and model_agreement is 0.0029 dB at ff_hot against 0.009 dB before (model bench at the five corners, commit bfe12c3).
