Lost fine phases in the whole-converter runs
============================================

Symptom: in the whole-converter runs of the sign-off run, 4 to 83 transfers a run made only one ZCD edge. KICK
rose, but EN2 never started the fine source, so the residue ended about 120 mV low in common mode and the codes
were off by up to 6 LSB. The stage bench ``gain1`` (0.1 ns maximum step) showed no such transfer.

Cause: the time step, not the circuit. ``benches/mdac_tran.sp`` at tt on the same circuit gives no phase fault
with its 0.1 ns maximum step, and faults in 6 of its 7 checked transfers with the 1 ns maximum step of the converter benches
(hand runs, schematic). In a faulty transfer of the 1 ns run, ngspice took one 0.8 ns step across the whole
ZCD event: at the next time point KICK, EN2 and ARM were already high and Z low again, so the Newton solution
landed in a state of the latch network that the circuit never passes through, and the second edge found the
fine phase already counted.

Attempt 1 looked for a logic hazard first: EN2 took KICK through an inverter of its own instead of the kick
latch's inner node. On a copy of the project, cm3 at tt (input common mode 0.9 V, 1 ns step) then showed 6 lost
fine phases instead of 9, so that change is not the cure and is not in the circuit.

Check of the cause: a copy of the project with a 0.2 ns maximum step in ``benches/cm3.sp`` ran cm3 at tt with
input common mode 0.9 V (``signoff sim signoff/vinca.toml cm3 --corner tt --at vin_cm=0.9``, schematic). It
gave no phase fault, and the third-stage residue common mode was 0.9141 to 0.9145 V over all eight conversions,
where the 1 ns run gave 9 faults and 0.790 to 0.914 V. It took 14 minutes, about a fifth longer than the 1 ns run
on the same loaded machine.

Fix: every converter bench (the tester's transients, ``cm3``, ``power`` and ``demo``) takes a 0.2 ns maximum
step, and the sign-off option line sets ``xtrtol=7``, because ngspice drops trtol to 1 in any deck with XSPICE
devices and the logic's bridges are such devices. ``signoff sim signoff/vinca.toml codes --corner tt`` on the
schematic then gave 0 LSB, trim code 1000 and 3 phase faults over 30 cycles, in 21 minutes on an idle core
(the sign-off run of commit 2341c11, at 1 ns, gave 4 LSB at tt).

The sign-off run of commit 7a32b92 (``.ci/run`` on a clean clone, schematic) found no phase fault at ff_hot,
3 in the codes run at tt, and 15 to 64 a run at ss_cold, which the step does not remove and whose causes are
in the circuit. Their rows stay on ``signoff/pending``.

With the native resets and stage 3 at the full ramp current (commit 0e956b8) and the repaired cm3 bench, the
0.2 ns step left no phase fault in any of these runs (schematic): ``signoff sim signoff/vinca.toml cm3
--corner C --at vin_cm=0.8`` at tt, ss_cold and ff_hot, offset at tt and ss_cold and codes at tt (both with
``--samples 0``). cm3 at input common mode 1.0 V and the mismatch samples were not run.
