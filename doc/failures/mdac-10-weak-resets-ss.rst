Subthreshold resets at ss_cold
==============================

Symptom: at ss_cold the first stage's gain swung between 0.817 and 2.562 in gain1, each residue remembering the
one before, the output drooped 7 to 20 mV after the second edge and cancelled about 90% of the trim, and stage 3
ran out of its phase in every transfer (15 phase faults in each ss_cold cm3 run, third-stage residue common mode
down to 0.787 V). Those figures are from the sign-off run of commit 7a32b92 and the stage decks of the review of
the first cut.

Cause: the X and Y top-plate resets (40/0.15 lvt NMOS) and the C2 bottom-plate reset W (4/0.15 lvt NMOS) have
their gate at VDD and their source at VCM, so 0.72 V of gate drive at 1.62 V. At ss and -40 C that is about the
threshold with body effect, and a DC sweep of one X reset gave 3.8 kohm with X at 0.9 V and 117 kohm at 1.0 V.
While a stage ramps, the next stage's X rose up to 290 mV above VCM and relaxed over about 10 ns, so the
residue moved after the second edge. W could be pulled up to VCM but not down, so a high residue left C2's bottom
plate about 95 mV high into the next sample. Stage 3, at 0.6 of the ramp current with resistors and capacitors
high, also ran its ramps about 25% slow into this load.

Fix: the X, Y and W resets are native thick-oxide NMOS (nfet_03v3_nvt 10/0.5, W 4/0.5, stage4_load 20/0.5),
about 200 ohm at ss_cold and flat over 0.8 to 1.0 V, and stage 3 runs at the full ramp current. On commit
0e956b8 (schematic): ``signoff sim signoff/vinca.toml cm3 --corner ss_cold --at vin_cm=0.8`` gave a third-stage
residue common mode of 0.930 to 0.933 V with no phase fault, and ``signoff sim signoff/vinca.toml gain1
--corner ss_cold`` gave no phase fault and no residue history (-0.694 V for -0.7 V right after a +0.682 V
residue), with local gains of 1.960 to 2.003. The low end, 1.960 against 1.98, is a separate fault (design failure
"First-stage gain below 1.98").

The native reset has a cost at ff_hot. When the preset pulls X of the high-output half down to 0.34 to 0.45 V,
the reset leaks with its gate at 0 V (113 nA at 0.55 V and 3.4 uA at 0.4 V, against 22 pA at ss_cold), which
puts 1.1 to 1.4 fC onto X, 12 to 15 mV at the output.
