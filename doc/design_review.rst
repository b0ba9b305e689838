Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic alone. Each case below failed
the plan as first written, and the design was changed to cover it. The figures in the failing-case column are
the reviewers' arithmetic on the plan, not simulations. The last column names the bench or run that shows the
case in this project. Benches named there are configured in ``signoff/vinca.toml`` and
print their figures at every corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kick K was smaller than the coarse overshoot at X (49.6 mV against 50 mV at tt, about 73 mV
       against 45 mV at ss_cold), so no second ZCD edge came and I2 ran both halves into compliance.
     - fatal
     - K set from the loop delay with 25% margin (about 70 mV at X). The kick capacitor swings between
       VSS and VCM, so K does not follow the supply.
     - ``gain1``, ``codes``, ``offset`` and ``cm3`` print ``phase_faults``, ``os_coarse_mv`` and
       ``kick_mv``; ``gain1`` runs trim codes 0000, 1000 and 1111.
   * - 2
     - Stage 3 drove only the flash, so its CE was 130 to 260 fF and its overshoot two to three times K.
     - fatal
     - A dummy fourth-stage input (C1 and both CMFF capacitors behind the same switches) loads stage 3
       (``spice/stage4_load.spice``). Stage 3's fine current is 12 uA.
     - ``cm3`` and ``codes`` at every corner, and stage 3's phase faults in every converter run.
   * - 3
     - Comparators with a signal pair and a reference pair move their threshold with common mode (the
       flash's +-0.6 V thresholds by 60 to 100 mV).
     - major
     - Charge-domain comparator inputs: capacitors sample the tap, then the signal, so the latch sees
       (signal - tap) at a fixed gate common mode.
     - ``strongarm_cm`` (threshold against input common mode 0.8, 0.9 and 1.0 V) and ``cm3`` at both
       input common modes.
   * - 4
     - The CPU time of the offset runs was about 48 minutes each, 96 minutes for all of them on 8 cores.
     - major
     - One continuous transient per supply and temperature (halt, alter, resume), interleaved searches,
       three mismatch samples a corner, lean transistor count, minutes set per bench.
     - The cost per cycle and the time of each bench are recorded in ``doc/cpu_time.rst``.
   * - 5
     - A constant-gm bias makes I2 drift with temperature (x0.67 to x1.48 from the trim point).
     - major
     - I1, I2 and the trim legs come from a ramp-current reference (VREFP - VREFN)/R regulated by an OTA.
     - ``stability``, ``startup`` and ``offset`` at every corner.
   * - 6
     - The pre-trim offset sigma was about 6 mV, not 3.5 mV, and beta left out the ZCD pair.
     - major
     - The ZCD's first stage is auto-zeroed (output offset storage). Beta, CE and K include the pair.
     - ``offset`` prints the pre-trim offset beside the trimmed one; ``zcd_offset`` gives the residual
       ZCD offset under mismatch.
   * - 7
     - The next stage's input switches sit inside the transfer loop and give 1 to 3% local gain error
       through I2 R (CL/CE)^2.
     - major
     - Input TGs of every stage are lvt with a flat on-resistance.
     - ``gain1`` at every corner, loaded by the real stage 2.
   * - 8
     - The budgets used the ZCD's delay instead of the loop delay (ZCD, gate and source switch-off).
     - major
     - Every budget uses the loop delay. The ZCD edge switches each source off through one gate, and
       the flip-flops only count edges.
     - ``gain1`` at ss_cold and trim 1111, and ``phase_faults`` everywhere.
   * - 9
     - The power bench could not see the correction logic, which draws nothing in d_cosim.
     - minor
     - The routed logic's power is to be added from the same run's activity once the flow exists.
     - ``power``. The logic share is open on the pending list until the flow is built.
   * - 10
     - The gain bench named no trim code, so it ran the mid code, where the fine source has 0.23 V of
       headroom at ss_cold instead of 0.20 V at code 1111 with 40% more current.
     - major
     - ``gain1`` converts its whole input set at trim codes 0000, 1000 and 1111 and reports the smallest
       and largest local gain over all three.
     - ``gain1`` at every corner.
