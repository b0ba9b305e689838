Random offset from the ZCD's second stage
=========================================

Symptom: the pre-trim offsets of the sign-off run of commit 7a32b92 (schematic) reached +15.25 mV at tt and
+24.25 mV at ss_cold over three mismatch samples, against 0.75 mV at tt without mismatch, and the trim ran out of
range. The samples use the same seed at every corner, so these are three draws seen at three corners.

Cause: the ZCD's first stage is auto-zeroed by output offset storage, but its second stage is not, and the first
stage has a gain of only about 4. The offset of the second-stage pair (4/0.3 lvt) and of its mirror (2/0.5 lvt PMOS)
is divided by that gain and appears at X. A stage-1 deck at zero input (stage 1 loaded by stage 2, currents from the
bias block, tt, schematic) with mismatch on for one group of devices at a time gave, over the same eight seeds:

================================  ==============================================
mismatch on                       stage-1 input offset, sd
================================  ==============================================
every device of stage 1           8.4 mV (-13.3 to +11.4 mV)
both ZCDs alone                   8.7 mV, each seed within 1.3 mV of the above
fine source and trim legs         0.5 mV (four seeds)
================================  ==============================================

Within one ZCD, ``benches/zcd_offset.sp`` over 20 seeds at tt gave 2.7 mV sd: 1.9 mV from the second-stage pair,
1.65 mV from its mirror and 0.23 mV from the threshold inverter. The stage-1 offset is about 3 times the ZCD's
offset at X, because the two halves' ZCDs subtract and the feedback factor is about 0.27. The 4-bit trim at 1.5 mV a
step covers about +-11 mV, which is 1.4 sigma.

Attempts on copies of the ZCD, ``benches/zcd_offset.sp`` with 20 seeds each (the tt figures of the first three rows
on the cells of that time, the others with the ZCD's 2 to 3 fF wire estimates):

======================================================================  ========  ===========  ================
change                                                                  sd, tt    sd, ss_cold  delay tt/ss_cold
======================================================================  ========  ===========  ================
none                                                                    2.73 mV   2.69 mV      0.95/1.28 ns
first-stage loads 0.8/1.5, mirror 4/2                                   1.71 mV   1.79 mV      1.48/1.47 ns
first stage at twice the current and width, loads 0.8/1.5, mirror 4/2   2.28 mV                1.25 ns
second-stage pair 8/0.3                                                 3.30 mV                1.08 ns
second stage as standard devices (4/0.3, mirror 4/1), loads 0.8/1       2.14 mV   1.76 mV      1.49/1.58 ns
======================================================================  ========  ===========  ================

In the stage deck with the differential trim the second row's ZCD took the rms offset of seeds 1 to 4 from 5.2 to
3.2 mV, but raised the trim step at tt from 1.18 to 1.30 mV to 1.48 to 1.65 mV, because the longer ZCD delay makes
the overshoot more sensitive to I2. A wider pair is worse, because its gate divides the storage capacitor's signal,
and longer loads raise the first stage's gain but slow it in the same proportion. None reaches the 1.2 mV at X that
the trim range covers at three sigma, which needs more first-stage gain at the same bandwidth or offset storage
after the second stage too.

Fix: the second stage's offset is stored too. During the auto-zero the second stage runs in unity feedback with its
output on its inverting input, and its other input at the trip of a copy of the threshold inverter, so CCA and CCB
hold both stages' offsets (design failure note "Second-stage offset storage alone left the falling edge stuck"). The
Monte Carlo page of the first stage gives the offset that remains.
