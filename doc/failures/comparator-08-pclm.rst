ngspice fatal error at ss from a long pull-up
=============================================

Symptom: "Pclm not positive" at ss.

Cause: the pfet_01v8 0.42/20 start-up pull-up is outside the model's range.

Fix: L = 8.
