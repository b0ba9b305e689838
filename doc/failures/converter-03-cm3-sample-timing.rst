cm3 read the wrong samples
==========================

Symptom: the cm3 bench read the third-stage residue of a zero input first, and its last input (+0.7 V) was
sampled at 950 ns and never read, because the run ended at 1000 ns. The residue common mode rows covered
-0.7 to +0.5 V only.

Cause: input k is applied at 100k + 76 ns and sampled at the next PH1 fall, 100k + 150 ns, and stage 3 ends
its transfer of that sample 150 ns later. The bench read at 100k + 199.5 ns, one cycle early.

Fix: the bench reads input k at 100k + 299.5 ns, runs to 1100 ns, and gives no figure when a read fails.
With the fix, ``signoff sim signoff/vinca.toml cm3 --corner ss_cold --at vin_cm=0.8`` (commit 0e956b8 with
the repaired bench, schematic) gave 0.9327 to 0.9335 V and no phase fault, and the same at ff_hot gave
0.9115 to 0.9117 V and no phase fault.
