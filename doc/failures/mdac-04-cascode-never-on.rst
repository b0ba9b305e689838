No source current at ss
=======================

Symptom: VOUT stayed near 0 V at ss.

Cause: a standard PMOS 12/0.5 cascode has a threshold of 0.99 V (1.12 V at ss_cold), so the pull-down stack
that drives its gate could not turn it on.

Fix: the cascode gate driver and the VCAS bias were reworked so the gate reaches VCAS.
