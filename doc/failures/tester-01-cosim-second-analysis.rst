Second analysis breaks the co-simulation
========================================

Symptom: a second tran, or a reset, in one ngspice process printed "This VVP simulation has already run and can
not be reused", the d_cosim port counts became 0/0, and a batch run hung.

Cause: the Icarus co-simulation cannot restart its simulation.

Fix: the tester runs each transient in its own child process. The mismatch draw is kept, because ngspice draws
it from the header's seed each time it parses the deck.
