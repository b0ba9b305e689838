ZCD slow to recover from overdrive on the drawn wiring (open)
=============================================================

Symptom: with both ZCD stages stored, the extracted first stage loses transfers that the schematic makes
cleanly. ``signoff sim signoff/vinca.toml gain1 --corner tt`` on commit 3ac8a42 counted 21 phase faults, and in
the sign-off run of commit b05c933 gain1 lost 21 transfers at ss_cold and at ff_hot. At tt the half whose output
ends low sticks after the kick. At ss_cold (hand run of that run's gain1 deck with the ZCD's nodes saved) no half
sticks. The largest transfer runs out of its phase instead: preset 7.8 ns, coarse ramp 16 ns, ZCD 4.0 ns after the
crossing, 4.0 ns from the kick to Z falling, fine ramp 11.3 ns at 2.8 mV/ns, and the second edge after 48 ns.

Cause: the ZCD's second stage swings from rail to rail under the preset's and the kick's overdrive and recovers by
slewing S2 (18 fF of wiring) and D2A (15 fF). At ss_cold the bias block also gives the ZCD 7.7 uA instead of 10,
because its constant-gm current falls with the resistors high. The old ZCD had the same recovery but fired 5 to
13 mV early because of its offset, which hid part of it. ``benches/zcd_offset.sp`` now carries the extracted
wiring of every inner node and takes its current from the bias block. ``signoff sim signoff/vinca.toml
zcd_offset`` then gives 2.2 to 3.0 ns from the crossing to ZB over the three corners, against 1.1 to 1.2 ns
without the wiring. ``benches/zcd_transfer.sp`` replays the ss_cold transfer above with fixed times and gives the
coarse edge, the fall after the kick and the fine edge: 2.8, 3.1 and 3.7 ns at tt, 3.5, 3.8 and 4.7 ns at
ss_cold, 2.4, 2.7 and 3.2 ns at ff_hot (``signoff sim signoff/vinca.toml zcd_transfer`` at each corner).

Attempts:

1. The first version of the storage, with the inverter on ZB: 2.4 to 2.8 ns on the review decks.
2. Threshold inverter into a buffer, smaller second stage (4/0.18, mirror 1.5/0.35): 1.1 to 1.2 ns on the
   schematic without wiring, 3.0 ns on the extracted stage of commit 3ac8a42.
3. lvt clamps from S2 to VCM on a copy of the extracted netlist: S2's peak fell from 1.78 to 1.67 V, the coarse
   delay stayed at 3.0 ns.
4. Variants of the ZCD on a hand copy of ``benches/zcd_transfer.sp`` with an ideal ZCD current set to the
   bias block's (7.7, 9.8 and 13.6 uA). The present circuit gave 3.1, 3.4 and 4.1 ns at ss_cold there. An lvt
   NMOS clamp from S2 to T cut the coarse and fine edges by 18 and 12% but drew 9 uA more a ZCD, which the six
   ZCDs cannot take under the 1.5 mW power row (1.478 mW). Shorter threshold inverters gained 4 to 7% for 3 uA.
   Moving 4 uA from either tail to the inverters gained nothing. A resistive S2 load lowered the auto-zero loop
   gain to 7 to 12 dB and left 2 to 10 mV of offset.

Where the time goes at ss_cold: 0.5 to 0.8 ns in the first stage, 1.5 to 2.1 ns while S2 slews to the trip, 0.6
to 0.9 ns in the threshold inverter and 0.3 to 0.5 ns in the buffers. No change of sizes at equal power shortens
that by more than a few percent.

Fix: open. The transfer phase has to be budgeted around a ZCD of about 3 ns at ss_cold: a kick sized against
the coarse overshoot at each corner, a fine source that keeps its slope at ss_cold, a preset that ends on its
condition, and a compact drawing with less wiring on S2 and D2A. The misses stand on signoff/pending.
