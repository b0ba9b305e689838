Residue droop after the ramps
=============================

Symptom: stage 1's output fell by 35 mV after the fine ramp stopped.

Cause: the next stage's top-plate switch (0.42/0.84) was too weak. The ramp current of the driving stage
flows through it into VCM, so its drop moved the virtual ground.

Fix: the X and Y reset switches are 40/0.15 lvt NMOS, as strong as the input TGs.
