Layout: metal3 tracks too close to the MIM capacitors
=====================================================

Symptom: the first DRC run of the drawn first stage (``signoff run signoff/mdac_cmff.toml --only drc``) found
59 errors of capm.2b_a (KLayout, 1.2 um from a MIM bottom plate to unrelated metal3) and 63 of capm.11 (Magic,
1.34 um from capm to unrelated metal3), and li.1 errors (local interconnect narrower than 0.17 um, 20 in
KLayout and 10 in Magic).

Cause: the routing channel above each row began 0.6 um above its tallest item, so its first metal3 track lay
1.0 um from the bottom plates of the capacitors below. The li.1 errors sat on the ring ties of the native
reset transistors: the script found the guard ring's corner from the ring's diffusion, which in the
thick-oxide device is wider than its local interconnect, so the tie left a thin piece of li beside the ring.

Fix: the channel begins 1.3 um above its row, and the ring tie is placed from the outline of the ring's local
interconnect. The next run of the same command passed DRC with zero errors in both decks.
