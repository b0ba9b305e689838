Deck measurements that passed without their event
=================================================

Symptom: the measurements inside the benches' control blocks had no tests, and synthetic waveforms run
through them showed figures that pass their rows when the event they measure never happened:

- zcd_offset: a ZCD whose Z rose 0.1 ns after each kick and fell 25 ns later gave zcd_fall_od_mv = 1 and
  zcd_fall_delay_ns = 25.2. An auto-zero loop with its feedback reversed gave 246 degrees of phase margin. An
  auto-zero that never settled under 10 uV still got a settling time, and a missing G2B node gave 0.
- zcd_transfer: a coarse edge after the kick gave a kick-to-fall delay of 6.0 ns.
- power, zcd_offset, zcd_transfer and startup: an average over a transient that stopped early covered a
  shorter window or read 0 (power printed 1.125 mW), and power printed supply_mw with its reference source
  missing.
- wakeup: a failed read of one bit kept the level of the bit before.
- s1_offset: with a node that the block reads left out of the run, ngspice printed an error and went on with
  the vector it had, and the block printed every figure (all residues 0, or the N half's phase faults unseen).

Cause: each measure tested only the level after the event (Z low within 5 ns, a phase at unity gain, an
error under 10 uV) and not that the event was there, and ngspice's ``meas`` keeps an old value or averages what
it has when it fails.

Fix: the fall overdrive counts a step only when Z is high at the kick crossing and falls within 5 ns, and every
kick crossing must be found. A loop that starts out inverted or never reaches unity gain gets no phase margin.
The settling time, the averages, the wake-up count and s1_offset's figures are withheld unless their window was complete and
every input was found. Each deck's measurement block lies between marker comments, and the tests in
``tests/test_deck_*.py`` run it on synthetic circuits with known answers, with the worst case in both orders and
each missing event. On the real circuits every figure at tt was the same before and after.
