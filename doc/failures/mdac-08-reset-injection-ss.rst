Unequal reset injection at ss_cold (open)
=========================================

Symptom: at ss_cold the residue common mode is 40 to 100 mV high and the differential residue is off by 20 to
35 mV in the stage bench.

Cause: the X and Y resets inject unequally at ss_cold (X drops 110 to 120 mV, Y 60 mV when they open).

Fix: not found yet. Moving C2's reset to the late phase did not help. The gain and common-mode rows at ss_cold
carry this on the open-items list.
