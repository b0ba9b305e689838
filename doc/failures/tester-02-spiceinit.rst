Shared library skips the start-up file
======================================

Symptom: the same seed gave device currents 3 to 44% apart between the shared library and batch ngspice.

Cause: libngspice reads .spiceinit only from the working folder, not from SPICE_USERINIT_DIR, so ngbehavior was
unset while the deck was parsed.

Fix: the tester sends that file's lines as commands before it loads the deck.
