Loop bench start frequency
==========================

After the cascode gate filter went in, the loop bench failed at tt, ss_cold and ff_cold with "loop gain is not positive at the first point". The sweep started at 1 kHz. There the loop already has the pole of R against the input node (about 240 Hz) and the stage's own dominant pole, so its phase is near -170 degrees while its magnitude is about 50 dB. The check was right to refuse to unwrap the phase from that point.

Both injection runs now sweep from 1 Hz, where the loop gain is real and positive. The phase margin reads 65.6 to 68.2 degrees over the corners.
