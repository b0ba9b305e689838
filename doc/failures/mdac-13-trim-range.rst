Trim range smaller than the offset
==================================

Symptom: in the sign-off run of commit 7a32b92 the trim search ended at code 1111 in the worst samples, and
offset_trimmed reached 13.75 mV at ss_cold. A stage deck of the review of the first cut gave 0.76 mV a step at
the input at tt, 0.45 mV at ff_hot and 0.22 mV at ss_cold, against pre-trim offsets of up to +24.25 mV.

Cause: the trim moved I2 of the P half alone, and at ss_cold the droop after the second edge, which grew with I2,
cancelled about 90% of it. The droop came from the subthreshold resets (design failure note "Subthreshold resets at
ss_cold").

Fix: the N half now takes the complementary code, which doubles the step without moving the common mode, and a
0.5 uA leg centres the range on code 1000 (design notes, "Trim and offset"). With the native resets,
``benches/s1_offset.sp`` (schematic, no mismatch) gives 1.27 mV a step at tt, 1.58 mV at ff_hot and 0.70 mV at
ss_cold, so +-9.5 mV, +-11.9 mV and +-5.2 mV of range. What is left open: the pre-trim offset (8.4 mV sd at tt,
design failure note "Random offset from the ZCD's second stage") needs about twice this range, and at ss_cold
the held code keeps only 0.70/1.17 of the correction found at ss, 1.8 V and 27 C.

Later fix: with both ZCD stages storing their offsets (design failure note "Random offset from the ZCD's second
stage"), the offset before trim fell to 1.88 mV of sigma at tt on the extracted stage (page "First-stage
offset under mismatch", written on commit 65134c1 with the drawing of commit b05c933), and the trim went back to
the fine current of the P half alone, as the specification describes, on the same legs. The average step at the
input is then 0.73 to 1.09 mV at tt, and no search of the 30 draws at tt ended at 0000 or 1111.
