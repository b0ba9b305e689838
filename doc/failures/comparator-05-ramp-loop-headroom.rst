Ramp reference loop not regulating
==================================

Symptom: the regulated node sat at 1.18 V instead of 1.3 V.

Cause: the standard PMOS needs over 1.2 V of source-gate voltage, and the NMOS pair with 1.3 V inputs ran out
of headroom.

Fix: lvt PMOS throughout, and an lvt pair and load in the amplifier.
