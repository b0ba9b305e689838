A 40 mV input decided backwards
===============================

Symptom: a comparator decided a 40 mV input the wrong way.

Cause: with the signal switch closed during the fire, its level-dependent resistance kicked the P and N bottom
plates unequally (0.27 V against 0.20 V). With the plates floating instead, the gates followed the tail down and
Cgd reversed the decision.

Fix: the signal switches open before the fire, each gate carries 30 fF, and cross-coupled half-width devices
cancel Cgd.
