Spurious comparator fire before tracking
========================================

Symptom: a comparator fired in the gap before its tracking phase.

Cause: the fire gate NOR(tracking, hold) was also high in that gap.

Fix: a NOR latch, armed by tracking and disarmed by the hold, enables the fire.
