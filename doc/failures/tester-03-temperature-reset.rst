Temperature lost on reset
=========================

Symptom: the second transient stayed at the header's temperature.

Cause: reset restores the deck's .temp, so an option temp sent before it is lost.

Fix: alterparam, then reset, then option temp, and the tester checks ngspice's "Doing analysis at TEMP" line.
