Sub-ADC stuck at ss_cold
========================

Symptom: DH was always 1 at ss_cold.

Cause: standard-Vt transmission gates are off at mid-rail at 1.62 V and -40 C, so the capacitors never reached
the tap or the signal.

Fix: lvt switches.
