CPU time
========

The whole converter has about 1,600 transistors (mdac_cmff 298 each, strongarm 35 each, thirteen of them).
Device evaluation dominates a transient: in a 150 ns probe at tt, 42 of 54 s went to loading the matrix, over
654 accepted and 214 rejected time points. The converter benches run with KLU, trapezoidal integration,
abstol 1e-10 A, vntol 10 uV, a 0.2 ns maximum step and ``xtrtol=7``. ngspice drops trtol to 1 in any deck with
XSPICE devices, and the logic's bridges are such devices, so without ``xtrtol`` the time points multiply.

One 100 ns cycle of the whole converter with the logic in d_cosim costs about 43 s on an idle core
(``signoff sim signoff/vinca.toml codes --corner tt``: 30 cycles in 21.4 minutes, schematic) and about 47 s when
eight runs share the 8 cores (the codes runs of the sign-off run below).

Sign-off run
------------

``.ci/run`` on a clean clone of commit 7a32b92, on 8 cores, under ``/usr/bin/time``: 58.4 minutes of wall time
and 25,185 s of CPU time (user and system, the tester's unit tests included), so about 420 core-minutes. That is
over the 180 core-minutes a two-core machine can give in CI's 120 minutes, so the run fits an 8-core machine only.

The table gives the wall time of each run of that sign-off run, from the first to the last file written in its
run folder. Eight runs shared the 8 cores, so each run's CPU time is close to its wall time.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - cycles a run
     - wall time a run
     - core-minutes, all runs
   * - offset
     - 9 (three samples at each corner)
     - 32 at tt, 36 at ss_cold and ff_hot (12 of them at 1.8 V, 27 C for the trim search)
     - 1,407 to 1,605 s
     - 228
   * - codes
     - 3
     - 30 to 32
     - 1,407 to 1,470 s
     - 72
   * - cm3
     - 6 (two input common modes at each corner)
     - 10
     - 431 to 460 s
     - 44
   * - gain1
     - 3
     - 37 stage transfers, two stages only
     - 828 to 852 s
     - 42
   * - flash_thr
     - 3
     - block bench
     - 433 to 451 s
     - 22
   * - strongarm_cm
     - 3
     - block bench
     - 304 to 324 s
     - 16
   * - power
     - 1
     - 9
     - 446 s
     - 7
   * - startup, stability, zcd_offset
     - 3 each (zcd_offset: three mismatch samples at tt)
     - block benches
     - 1 to 2 s
     - under 1

The offset runs take more than half of the CPU time. The levers, in order: the phase_ctl latches (60 transistors
a half) and the comparator (35) can lose a third of their devices, the flash_thr and strongarm_cm benches
restart a transient for every point, and the offset searches can share more of the pipeline's latency slots.
