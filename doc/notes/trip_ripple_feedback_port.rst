Trip and ripple benches after the feedback block's new port
===========================================================

The trip and ripple benches place the feedback block as the gate load on settle with four nodes, ``xfeedback 0 0 settle 0 puncap_feedback``. The feedback block has had five ports (gate, so, settle, iref, vss) since its level shift took a sink biased from iref, so ngspice stops both decks with "Too few parameters for subcircuit type puncap_feedback" at every corner. The rows ready_release, ready_hysteresis and ripple_pulses then have no value, and the failure was found on the trip and ripple runs at commit b67d71c.

The fix is to connect the block's iref port to the bias block's iref, as puncap_core does:

.. code-block:: spice

   xfeedback 0 0 settle iref 0 puncap_feedback

Copies of both decks with this line gave the release at 1.517, 1.533, 1.461, 1.561 and 1.513 V at tt, ss_cold, ss_hot, ff_cold and ff_hot, with 24.0, 23.0, 24.9, 23.3 and 26.7 mV of hysteresis, the same as the note "Ready detector trip and hysteresis", and one pulse at every corner of the ripple bench. Both benches now carry this line (commit edc7d46), and their own runs give the same figures.
