Stage 3 overshoot sets the third-stage common mode
==================================================

Symptom: with the same 20 uA fine current as stages 1 and 2, stage 3's own overshoot (about 46 mV at tt)
would leave the third-stage residue common mode near 0.946 V, within 14 mV of its limit before any error.

Cause: the CMFF of a later stage removes an overshoot, but nothing follows stage 3 yet.

Fix: the bias block's third ramp output is 0.6 of the reference, so stage 3 runs at I1 = 36 uA and
I2 = 12 uA with the same cell. The start-up figure leaves that scaled copy out, since it is not the reference.
