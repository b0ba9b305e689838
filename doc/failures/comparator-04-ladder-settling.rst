Ladder taps 10 mV off at the end of a phase
===========================================

Symptom: tap errors of about 10 mV at the end of a phase.

Cause: 2 pF on each tap of a 16 kohm string gave a slowest settling mode of 22 ns.

Fix: 0.5 pF a tap and 2 kohm a step (50 uA from the references). The kick when the comparator capacitors
reconnect is tens of millivolts and settles within a few nanoseconds, well before the decision.
