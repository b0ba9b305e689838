Outer flash thresholds 30 mV off
================================

Symptom: F7 switched at 569 mV instead of 600 mV.

Cause: the charge injected by the signal switch grows with the signal and lands on the floating bottom plates.

Fix: half-width dummy switches. F7 is now at 592 mV.
