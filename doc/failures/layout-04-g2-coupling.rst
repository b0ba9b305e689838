Systematic offset from the ZCD's floating gates
================================================

Symptom: the first drawing of the ZCD with both stages stored (commit 08a4656) gave the extracted first stage a
systematic offset of +8.5 mV at the input at tt without mismatch, against about 0 mV on the schematic. A short
stage-1 deck at zero input (signoff's s1_offset header and cells, one transient, tt, nominal) ended the P half's
residue at 0.9566 V and the N half's at 0.9736 V. The 30-draw Monte Carlo at tt on that drawing (seed 7, 20 draws
finished before it was stopped) gave +5.3 to +13.2 mV before trim, and every trim search but one ended at 1111.

Cause: after the auto-zero G2A and G2B float on CCA and CCB for the whole transfer, so wiring from either to a
net that moves afterwards writes a differential error onto them. In the N half G2A had 1.07 fF to REF, which
steps by about 0.35 V when the trip copy turns off, and 0.56 fF to VOUTN, which swings by about 1 V, while G2B
had almost none to either; the P half was closer to balanced. Moving chosen coupling capacitors of the extracted
netlist to ground, with their load kept, showed it: all couplings of G2A and G2B to other nets grounded, -0.45
mV; only those to REF and S2, about half of the offset left; only those to VOUTP and VOUTN, about half left;
those to IZCD, the tails, the C1 bottom plates, O1A, O1B, X and Y, no change.

Fix: G2A and G2B run as a pair of equal tracks with a VSS shield on each side, their switches and capacitors
stand in mirrored order with matching stubs (XSBN carries a REF stub beside its G2B drain to match XSAN's
source), and the N half is drawn as a true mirror of the P half, since routing differences between the halves on
X, Y, ZB and TAIL1 still left 1.3 to 1.8 mV with G2 balanced. An intermediate drawing (commit 3ac8a42) reached
-0.51 mV but put straps of shared nets between array units beside X and Y and lengthened S2, which cost the kick
enough that the half with the low output stuck at tt (design failure note "ZCD slow to recover from overdrive on
the drawn wiring"). The drawing of commit b05c933 gives both halves the same couplings, G2A against G2B 0.76 and
0.66 fF to REF and none to VOUTP or VOUTN, and the same stage-1 deck gives -0.35 mV at tt without mismatch.
