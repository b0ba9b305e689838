Transfer phase too short on the extracted first stage at ss_cold, and stuck Z at ff_hot (open)
=============================================================================================

Symptom: with the drawn first stage (commit 31fd93f) the converter lost fine phases at ss_cold (71 in the codes
run, 4 LSB) and at ff_hot (9). ``benches/mdac_tran.sp`` run in ngspice on the extracted netlist (the deck's
``.include`` pointed at ``build/extracted/mdac_cmff.spice``; ss models at 1.62 V and -40 C, and ff models at
1.98 V and 125 C, resistors and capacitors typical) missed the second ZCD edge in the largest transfer of each
half at ss (residue +-0.7 V), and at ff made one edge in transfer 5 of the P half and transfer 4 of the N half.

Cause at ss, read off the waveforms of transfer 4 of the P half (times from the start of the 48 ns phase):

.. list-table::
   :header-rows: 1

   * - event
     - time
     - what takes the time
   * - X crosses Y
     - 25.07 ns
     - the preset and the coarse ramp
   * - Z rises
     - 28.74 ns
     - the ZCD: its first stage lags X by about 1 ns, and S2 slews at about 0.4 V/ns
   * - KICK rises
     - 30.61 ns
     - the kick latch, minimum gates into 54 fF
   * - KN at 90% of VCM
     - 32.65 ns
     - the CMFF's kick NOR2 and its 1 um switches to VCM into 30 fF
   * - Z falls
     - 36.04 ns
     - the ZCD recovers from the first edge's overdrive
   * - the fine cascode turns on
     - 36.66 ns
     -
   * - X crosses Y again
     - 44.33 ns
     - the fine ramp, about 3.8 mV/ns at X over about 28 mV
   * - the second Z edge
     - about 49 ns
     - the ZCD at the fine ramp's small overdrive, about 5 ns

So 3.9 ns between the first edge and a settled kick went into minimum gates driving the drawn wiring, and the
coarse ramp of the largest transfer ended too late for the rest. At ss_cold proper (resistors and capacitors high)
the preset alone took 8.4 to 8.7 ns and the fine ramp 12 to 14 ns: a copy of signoff's gain1 deck at ss_cold,
run for its first 300 ns with every node saved, made no second edge before the phase ended in the largest
transfers.

At ff two other faults showed. In transfer 4 of the N half the ZCD's second stage had not come down from its
auto-zero level (S2 at 1.5 V) when the preset ended, so a stale Z set the kick latch at once. In transfer 5 of the
P half, after the kick X stood 12 to 19 mV below Y and Z never fell: the second stage's input was only -11 to
-12 mV for -52 to -57 mV at the first stage's output (0.2 of it, against about 0.6 on the rising edge), and S2
settled at 1.0 to 1.2 V, above the threshold inverter's trip point. After a large overdrive the ZCD's effective
threshold sits 10 to 15 mV below X = Y at ff_hot. Its cause is not pinned down yet; the charge that the floating
second-stage gates take during the first edge's overdrive, and the threshold inverter far below S2's balance level
of about 1.5 V at ff_hot, are the candidates.

Attempts, each on a copy of the extracted netlist with the device widths changed, in ``benches/mdac_tran.sp``:

- The ZCD's second stage at twice the current, and the kick path with 2.4 to 3 times wider gates and switches:
  no fault at ss, the last second edge at 46.9 ns of 48; one at ff (the stale Z).
- The threshold inverter with its NMOS twice and its PMOS half as wide, to trip earlier: 2 faults at ss and at
  ff. With the PMOS three times as wide instead: 1 at ss and at ff.
- An NMOS that holds S2 low during the preset: the loop delay rose from 3.3 to 4.1 ns at ss, because S2's larger
  swing kicks the floating G2A through M3A's gate-drain capacitance; not kept.
- The second stage's mirror at L = 1 um, and its pair at 0.5 um: the loop delay rose by 0.4 to 0.5 ns; not kept.
- A faster ZCD alone barely moves the last edge, because a smaller coarse overshoot leaves a longer fine ramp (the
  kick is fixed). The coarse current 1.2 times higher took the last second edge at ss from 47.0 to 44.3 ns.
- The preset's resistor at half its length and the preset switch twice as wide, in the gain1 deck copies: the
  preset ends at 5.9 to 6.0 ns at ss_cold and 2.9 ns at ff_hot (with the output at 28 to 29 mV then), but at
  ss_cold X still crosses Y the second time only at 44.3 to 46.4 ns, too late for the second edge.

Changes kept (circuits and layout): the ZCD's first stage runs at 24 uA (diodes 1.2/0.5, pair 9/0.3) and its
second stage at 30 uA (pair 6/0.3, mirror 3/0.5); the kick latch has 3 um PMOS and a 2 um series pair on its set
input; the CMFF's kick NOR2 has a 1 um NMOS on KICK and its VCM switches are 3 and 6 um wide; the coarse source
is 145/1 (72.5 uA); the preset's resistor is 32 um long and the preset switch 4 um wide. A ready latch, reset by
the preset and set once Z has been low, gates the kick latch's set input, so a stale Z no longer counts as the
first edge.

Layout: the wider devices made the cell 371.4 x 272.5 um. In the first drawing of it the N half's kick node KN
got its strap beside Y's, which put 6.0 fF between Y and KN in the N half against 2.5 fF in the P half, and the N
half's kick was 10 mV larger (88 to 91 mV against 78 to 80 mV). The straps of KN are now placed before all others,
so Y's strap keeps its distance from them: 3.8 fF in both halves, kicks of 81 to 84 mV in both. The layout script
prints every strap that could not keep the 2 um clearance; none did at commit 5637aa3.

Results. ``benches/mdac_tran.sp`` on the extracted netlist before the preset change (hand runs): no phase fault
at ss, the last second edge at 44.5 ns of 48; none at tt; 2 at ff, both of the stuck kind of transfer 5 above.
``signoff sim signoff/vinca.toml BENCH --corner C`` on the tree of commit 5637aa3 (extracted first stage):

.. list-table::
   :header-rows: 1

   * - bench and corner
     - this tree
     - commit 31fd93f
   * - gain1 tt
     - no phase fault; gain 1.9823 to 2.0052, 0.88%
     - no phase fault; 1.968 to 2.008, 1.66%
   * - gain1 ss_cold, ff_hot
     - 18 and 21 phase faults
     - 24 and 21
   * - cm3 ss_cold (input common mode 0.8 and 1.0 V)
     - 12 and 13 phase faults, 0.932 to 0.945 V
     - 32 and 33
   * - cm3 ff_hot
     - 3 and 2 phase faults, 0.845 to 0.885 V
     - 1 and 2
   * - power tt
     - 1.3635 mW
     - 1.158 mW

The codes runs on the tree before the preset change gave 2 LSB and 41 phase faults at ss_cold (4 LSB and 71 at
31fd93f), and 3 LSB and 7 phase faults at ff_hot with trim code 1111 (1 LSB and 9).

The sign-off run of commit 5637aa3 (``.ci/run`` on a clean clone) gave the offset after trim within -3.25 to
+3.75 mV over the nine runs (-9.75 to +7.75 mV at 31fd93f), 3 phase faults in the offset runs (126), codes of
0 LSB at tt and 2 LSB at ss_cold and ff_hot with 21 and 8 phase faults, and the kick margin met in every run.

Two more attempts on the ZCD's threshold at ff, made after that run on copies of its extracted netlist in
``benches/mdac_tran.sp`` and not kept: the second stage's auto-zero switch taking G2A to S2 instead of VCM, so S2
rests near VCM during the auto-zero instead of at its balance level, gave 1 stuck transfer at ff instead of 2 but
a coarse overshoot of 75 mV against an 81 mV kick and a loop delay of 2.8 ns (2.2 ns before); with the threshold
inverter's PMOS also three times as wide, 1 stuck transfer, 77 mV and 3.1 ns. At ss and tt neither made a fault.

A last look at ss_cold, in the copy of signoff's gain1 deck at ss_cold (1.62 V, -40 C, resistors and
capacitors high) with the shorter preset: in the half whose output ends about 0.35 V above VCM, the fine ramp
of a full-scale transfer took 12.1 to 14.7 ns from the fine cascode turning on to X crossing Y, against 6.9 to
10.1 ns in the half whose output ends about 0.35 V below VCM, for a similar distance (the kick less the coarse
overshoot). The fine
base current 1.25 and 1.5 times larger (XM1F widened on the copy) brought that crossing only 0.8 and 1.5 ns
earlier and still left the N half without its second edge. So near the top of the output range at 1.62 V, with
about 0.35 V left across the fine source's mirror and cascode, the fine current falls well below its value: the
fine source's headroom, not its size, limits the phase at ss_cold.

What is left open: at ss_cold the fine phase of the largest transfers still does not finish, and at ff_hot the
ZCD sticks after the kick in transfers with a small output. A ramp current that follows the capacitors (the ramps
are about 25% slow at ss_cold with resistors and capacitors high, and as much fast at ff_hot), a fine source
that keeps its current with 0.35 V across it, and a ZCD whose threshold follows its second stage's balance level
are the next steps.
