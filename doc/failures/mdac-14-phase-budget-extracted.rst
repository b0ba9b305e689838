Transfer phase too short on the extracted first stage at ss_cold, and stale Z at ff_hot (partly fixed)
=====================================================================================================

Symptom: with the drawn first stage (commit 31fd93f) the converter lost fine phases at ss_cold (71 in the codes
run, 4 LSB) and at ff_hot (9). ``benches/mdac_tran.sp`` run in ngspice on the extracted netlist (the deck's
``.include`` pointed at ``build/extracted/mdac_cmff.spice``, ss models, 1.62 V, -40 C) missed the second ZCD edge
in the largest transfer of each half (transfers 4 and 5, residue +-0.7 V); at ff (1.98 V, 125 C) it made one
edge in transfer 5 of the P half and transfer 4 of the N half.

Cause, read off the waveforms of transfer 4 of the P half at ss_cold (times from the start of the 48 ns phase):

.. list-table::
   :header-rows: 1

   * - event
     - time
     - what takes the time
   * - X crosses Y
     - 25.07 ns
     - the coarse ramp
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

So 3.9 ns between the first edge and a settled kick were spent in minimum gates driving the drawn wiring, and the
coarse ramp of the largest transfer ended too late for the rest. At ff_hot two other faults showed. In transfer 4
of the N half the ZCD's second stage had not come down from its auto-zero level (S2 at 1.5 V) when the preset
ended, so a stale Z set the kick latch at once. In transfer 5 of the P half, after the kick X stood only 14 to
16 mV below Y, and the ZCD did not trip back: at ff_hot S2 rests at its balance level of about 1.5 V, far above
the threshold inverter's 0.85 V, so the ZCD trips when X is still 10 to 15 mV below Y, and with X drifting up at
about 0.5 mV/ns after the sources are off the margin never grew.

Attempts, each on a copy of the extracted netlist with the device widths changed, in ``benches/mdac_tran.sp``:

- The ZCD's second stage at twice the current, and the kick path with 2.4 to 3 times wider gates and switches:
  no fault at ss_cold, the last second edge at 46.9 ns of 48; one at ff_hot (the stale Z).
- The threshold inverter with its NMOS twice and its PMOS half as wide, to trip earlier: 2 faults at ss_cold and
  at ff_hot. With the PMOS three times as wide instead: 1 at ss_cold and at ff_hot.
- An NMOS that holds S2 low during the preset: the loop delay rose from 3.3 to 4.1 ns at ss_cold, because S2's
  larger swing kicks the floating G2A through M3A's gate-drain capacitance; not kept.
- The mirror of the second stage at L = 1 um, and its pair at 0.5 um: the loop delay rose by 0.4 to 0.5 ns; not
  kept.
- A faster ZCD alone barely moves the last edge, because a smaller coarse overshoot leaves a longer fine ramp
  (the kick is fixed). The coarse current 1.2 times higher took the last second edge at ss_cold from 47.0 to
  44.3 ns.

Fix (in the circuits and the layout): the ZCD's first stage runs at 24 uA (diodes 1.2/0.5, pair 9/0.3) and its
second stage at 30 uA (pair 6/0.3, mirror 3/0.5); the kick latch has 3 um PMOS and a 2 um series pair on its set
input; the CMFF's kick NOR2 has a 1 um NMOS on KICK and its VCM switches are 3 and 6 um wide; the coarse source
is 145/1 (72.5 uA). A ready latch, reset by the preset and set once Z has been low, gates the kick latch's set
input, so a stale Z can no longer count as the first edge. The ZCDs add about 190 uW and the coarse sources about
40 uW to the power at tt.

Layout: the wider devices made the cell 371.4 x 272.5 um. In the first drawing of it the N half's kick node KN
got its strap beside Y's, which put 6.0 fF between Y and KN in the N half against 2.5 fF in the P half, and the N
half's kick was 10 mV larger (88 to 91 mV against 78 to 80 mV). The straps of KN are now placed before all others,
so Y's strap keeps its distance from them: 3.8 fF in both halves, kicks of 81 to 84 mV in both. The layout script
prints every strap that could not keep the 2 um clearance; none does now.

``benches/mdac_tran.sp`` on the new extracted netlist (hand runs): no phase fault at ss_cold, the last second
edge at 44.5 ns of 48, loop delay 3.1 ns; none at tt (35.9 ns, 2.5 ns); 2 at ff_hot, both of the kind of transfer
5 above (after the kick, X 19 mV below Y and S2 settling above the inverter's threshold).

What is left open: the ZCD's trip point at ff_hot. A threshold that follows the second stage's balance level (a
PMOS gain stage matched to the mirror, then inverters) would remove it, at 40 to 80 uW more; the power at tt
has about 110 uW left under 1.5 mW.
