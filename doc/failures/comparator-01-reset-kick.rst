Comparator hysteresis and common-mode shift
===========================================

Symptom: thresholds were 8 mV off and the +0.2 V threshold moved 20 mV with input common mode.

Cause: the latch reset at the start of tracking kicked the floating gates up by 0.2 V.

Fix: the latch resets only while the gates are held at VCM.
