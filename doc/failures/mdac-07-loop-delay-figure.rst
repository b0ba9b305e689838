Loop delay printed as zero
==========================

Symptom: the stage bench printed loop delays of 0.

Cause: interpolated crossing times from flat intervals were picked up by vecmin.

Fix: the flat intervals are masked. The fine-loop delay figure gave a false 20 ns at tt and was dropped.
