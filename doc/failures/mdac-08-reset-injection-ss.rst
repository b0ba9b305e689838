Unequal reset injection at ss_cold
==================================

Symptom: at ss_cold the residue common mode was 40 to 100 mV high and the differential residue off by 20 to
35 mV in the stage bench.

Cause first given here: the X and Y resets inject unequally at ss_cold (X drops 110 to 120 mV, Y 60 mV when they
open). That injection is real, but it does not depend on the previous residue, and it was not the cause. The
stage decks of the review of the first cut traced the symptom to resets that are subthreshold at ss_cold and
leave each residue dependent on the one before.

Fix: see the note on subthreshold resets at ss_cold. Moving C2's reset to the late phase, tried first, did not
help.
