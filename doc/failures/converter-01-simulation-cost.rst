Whole-converter transient too slow for CI
=========================================

Symptom: the first whole-converter transient (about 1,600 transistors) took 87 s or more a 100 ns cycle, so
one offset run would have taken close to an hour.

Cause: ngspice used its Sparse solver, and the device evaluation dominates (42 of 54 s of one probe run was
matrix load). The XSPICE bridges of the co-simulated logic also force trtol to 1.

Fix: KLU, trapezoidal integration, abstol 1e-10 A and vntol 10 uV (sign-off option line). Trapezoidal
integration needed 21% fewer Newton iterations than gear on the same probe. The transistor count is the next
lever (phase_ctl has 60 transistors a half, the comparator 35).
