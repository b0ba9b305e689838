Stage 3 overshoot sets the third-stage common mode
==================================================

Symptom: with the same 20 uA fine current as stages 1 and 2, stage 3's own overshoot (about 46 mV at tt)
would leave the third-stage residue common mode near 0.946 V, within 14 mV of its limit before any error.

Cause: the CMFF of a later stage removes an overshoot, but nothing follows stage 3 yet.

Fix: the bias block's third ramp output is 0.6 of the reference, so stage 3 runs at I1 = 36 uA and
I2 = 12 uA with the same cell. The start-up figure leaves that scaled copy out, since it is not the reference.

Later: at ss_cold, with resistors and capacitors high, the scaled stage 3 ran its ramps about 25% slow and out
of its phase in every transfer (see the note on subthreshold resets at ss_cold). Stage 3 now runs at the full
current again. With native resets its overshoot leaves the third-stage residue common mode at 0.930 to 0.933 V
at ss_cold (``signoff sim signoff/vinca.toml cm3 --corner ss_cold --at vin_cm=0.8``, commit 0e956b8, schematic),
within the 0.96 V limit.
