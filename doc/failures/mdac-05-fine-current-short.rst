Fine current a quarter of its value at ss_cold
==============================================

Symptom: I2 was 5 uA instead of 20 uA at ss_cold.

Cause: the 6/2 lvt mirror has a threshold near 0.75 V and an overdrive near 0.3 V there, so it sat in triode.

Fix: the mirror is 30/1 and the copies are scaled by 1.25 for the shortfall from the low mirror drain voltage.
