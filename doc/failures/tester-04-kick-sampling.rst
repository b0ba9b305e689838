Kick read 10% low
=================

Symptom: the kick came out about 10% low.

Cause: the point before the kick was taken inside KICK's edge, where Y already follows KICK through the kick
capacitor.

Fix: the point before is the last one where KICK is below 5% of the supply.
