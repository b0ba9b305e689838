Level-dependent error from a leaking cascode
============================================

Symptom: a residue error of 6 mV that grew with the output level at tt.

Cause: an lvt cascode at zero gate drive leaked into the floating output (0.46 nA at tt, 0.6 uA at ff_hot
for 12/0.5).

Fix: standard-Vt cascodes, which leak picoamperes.
