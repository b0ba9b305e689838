Transfer phase too short on the extracted first stage at ss_cold, and stuck Z at ff_hot (open)
==============================================================================================

Symptom: with the drawn first stage (commit 31fd93f) the converter lost fine phases at ss_cold (71 in the codes run,
4 LSB) and at ff_hot (9). ``benches/mdac_tran.sp`` run in ngspice on the extracted netlist (ss models at 1.62 V and
-40 C, ff models at 1.98 V and 125 C, resistors and capacitors typical) missed the second ZCD edge in the largest
transfer of each half at ss (residue +-0.7 V), and made one edge in two transfers at ff.

Cause: at ss, in transfer 4 of the P half, X crossed Y at 25.07 ns of the 48 ns phase and the kick node KN settled
3.9 ns after Z rose, because minimum gates drove the drawn wiring (the kick latch 54 fF, the CMFF's kick NOR2 and
1 um switches 30 fF). Z fell at 36.04 ns, X crossed Y again at 44.33 ns on a fine ramp of about 3.8 mV/ns, and the
ZCD took about 5 ns more at that small overdrive, so the second edge came at about 49 ns. At ff, in the N half, S2
was still at its auto-zero level (1.5 V) when the preset ended, so a stale Z set the kick latch at once. In the P
half X stood 12 to 19 mV below Y after the kick, yet S2 settled at 1.0 to 1.2 V, above the threshold inverter's
trip, and Z never fell. After a large overdrive the ZCD's threshold sits 10 to 15 mV below X = Y at ff_hot. Its
cause is not pinned down yet. The candidates are the charge that the floating second-stage gates take during the
first edge and a threshold inverter far below S2's balance level (about 1.5 V).

Fix: the ZCD's first stage runs at 24 uA (diodes 1.2/0.5, pair 9/0.3) and its second stage at 30 uA (pair 6/0.3,
mirror 3/0.5). The kick latch has 3 um PMOS and a 2 um series pair on its set input, and the CMFF's kick NOR2 has a
1 um NMOS on KICK and 3 and 6 um VCM switches. The coarse source is 145/1 (72.5 uA), and the preset's resistor is
32 um long with a 4 um switch. A ready latch, reset by the preset and set once Z has been low, gates the kick
latch's set input, so a stale Z no longer counts as the first edge. The straps of KN are placed before all others,
because the first drawing of the 371.4 x 272.5 um cell put 6.0 fF between Y and KN in the N half against 2.5 fF in
the P half, and the N half's kick was 10 mV larger. Both halves now have 3.8 fF and kicks of 81 to 84 mV. ``signoff
sim signoff/vinca.toml BENCH --corner C`` on the tree of commit 5637aa3 (extracted first stage):

=============================  ========================================  ======================================
bench and corner               commit 5637aa3                            commit 31fd93f
=============================  ========================================  ======================================
gain1 tt                       no phase fault, 1.9823 to 2.0052, 0.88%   no phase fault, 1.968 to 2.008, 1.66%
gain1 ss_cold, ff_hot          18 and 21 phase faults                    24 and 21
cm3 ss_cold, vin_cm 0.8/1.0 V  12 and 13 phase faults, 0.932 to 0.945 V  32 and 33
cm3 ff_hot                     3 and 2 phase faults, 0.845 to 0.885 V    1 and 2
power tt                       1.3635 mW                                 1.158 mW
=============================  ========================================  ======================================

The sign-off run of commit 5637aa3 (``.ci/run`` on a clean clone) gave an offset after trim of -3.25 to +3.75 mV
over the nine runs (-9.75 to +7.75 mV at 31fd93f), codes of 0 LSB at tt and 2 LSB at ss_cold and ff_hot with 21 and
8 phase faults, and the kick margin met in every run.

What is left open: at ss_cold the fine phase of the largest transfers still does not finish. In a copy of signoff's
gain1 deck at ss_cold (resistors and capacitors high) with the shorter preset, the fine ramp of a full-scale
transfer took 12.1 to 14.7 ns in the half that ends about 0.35 V above VCM, against 6.9 to 10.1 ns in the half that
ends as far below, and a fine base current 1.25 and 1.5 times larger brought the crossing only 0.8 and 1.5 ns
earlier. So the fine source's headroom, not its size, limits the phase. At ff_hot the ZCD sticks after the kick in
transfers with a small output. The next steps are a ramp current that follows the capacitors (about 25% slow at
ss_cold and as much fast at ff_hot), a fine source that keeps its current with 0.35 V across it, and a ZCD whose
threshold follows its second stage's balance level.
