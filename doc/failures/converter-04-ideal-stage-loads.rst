First stage loaded by ideal capacitors
======================================

Symptom: gain1, s1_offset and the hand decks mdac_tran and load_cv loaded stage 2's sub-ADC as an ideal 20 fF
capacitor a side and stage 3's input as an ideal 430 fF, and took the references' decoupling from ideal or 2 pF
MIM capacitors where the converter benches used ideal 5 pF. The real sub-ADC draws about 68 to 70 fF a side
while it tracks. gain1's largest residue was +-0.7 V, while a half's residue reaches 1.3 V against 0.9 V, so
+-0.8 V is the full range of the gain row.

Cause: the stand-ins were kept from the first cut, before the sub-ADC and stage 4's load existed as blocks,
and the gain schedule was set for the plan's +-0.7 V test points.

Fix: stage 2 is the ``stage`` block with its own sub-ADC and ladder, stage 3's input is ``stage4_load`` with
its sub-ADC, the macro carries its own decoupling (``spice/refcap.spice``, four 25/25 MIM units, 5.06 pF at tt,
on VCM, VREFP and VREFN), and gain1's chain ends at +-0.8 V. ``load_cv`` now gives 554 fF at 0.5 V and 649 fF
at 1.1 V (506 and 597 fF before, hand runs at tt). ``signoff sim signoff/vinca.toml gain1 --corner tt`` on the
extracted first stage gives 1.9325 to 1.9512 (3.37%) on commit 011b650 against 1.9460 to 1.9645 (2.70%) before,
so the gain rows were optimistic by about 0.7%. Each gain1 run costs about 60% more CPU time.
