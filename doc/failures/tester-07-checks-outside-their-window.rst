Transfer checks that read another transfer or a short file
==========================================================

Symptom: on synthetic waveforms the transfer checks gave a transfer whose KICK stopped at 80% of the supply the
next transfer's 70 mV kick instead of its own 20 mV, and a transfer whose KICK rested at 10% before it rose the
overshoot of the transfer before it (40 mV for 20 mV). Both counted as sound. A probe file cut at 260 ns
(cm3 runs to 1100 ns) gave the same figures as the whole file, with no phase fault, although at 260 ns only
stage 2 has a transfer to check. A supply or temperature of NaN passed the condition check, and a NaN supply
read every code as 0.

Cause: the quiet point before KICK rose was searched back to the start of the transient and the 90% point
forward to its end, without stopping at the transfer's window. postrun had no way to know how long the
transient should have run, and ngspice still writes the probes after a transient that gave up part-way.
Comparisons of the form ``abs(x - want) > tol`` are false for NaN.

Fix: both points are searched inside the window, and a kick that does not reach 90% and settle 1 ns before the
window ends is a fault. postrun takes the deck's stop time (``--until``) and fails on a file that ends more than
1 ns before it. The conditions are compared as ``not abs(x - want) <= tol``, a supply or temperature that is
not finite fails, and a word cannot be read without a positive supply. Each case has a unit test in
``tests/test_waves.py``, ``tests/test_postrun.py`` or ``tests/test_converter.py``.
