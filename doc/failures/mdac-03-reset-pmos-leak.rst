X and Y resets leaking at ff_hot
================================

Symptom: X and Y drifted during the transfer at ff_hot.

Cause: the lvt PMOS of the reset TGs leaked about 1.2 uA at ff_hot (6/0.35 at 0.4 V across it).

Fix: the resets are NMOS only. They only ever pass VCM, which an lvt NMOS reaches at every corner.
