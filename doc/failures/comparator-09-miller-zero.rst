Ramp reference phase margin 48 degrees at ff_hot
================================================

Symptom: 48 degrees of phase margin at ff_hot with a plain Miller capacitor.

Cause: the right-half-plane zero of the Miller capacitor.

Fix: a 6 kohm res_high_po in series with it, which gives 60 degrees at ff_hot.
