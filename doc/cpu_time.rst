CPU time
========

The whole converter has about 1,600 transistors (mdac_cmff 298 each, strongarm 35 each, thirteen of them).
Device evaluation dominates a transient: in a 150 ns probe at tt, 42 of 54 s went to loading the matrix, over
654 accepted and 214 rejected time points. With KLU, trapezoidal integration, abstol 1e-10 A and vntol 10 uV,
one 100 ns cycle of the whole converter with the logic in d_cosim costs about 40 s on an idle core and about
70 s when eight runs share the 8 cores.

The table gives the wall time of each bench run in one ``signoff run signoff/vinca.toml`` on 8 cores
(clean clone, 76 minutes for the whole run, all on the schematic). Runs of one bench went in parallel.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - cycles a run
     - wall time a run
   * - offset
     - 9 (three samples at each corner)
     - 32 at tt, 36 at ss_cold and ff_hot (12 of them at 1.8 V, 27 C for the trim search)
     - 2,200 to 2,770 s
   * - codes
     - 3
     - 30 to 32
     - 1,850 to 1,890 s
   * - cm3
     - 6 (two input common modes at each corner)
     - 10
     - 550 to 745 s
   * - gain1
     - 3
     - 37 stage transfers, two stages only
     - about 560 s
   * - power
     - 1
     - 9
     - about 530 s
   * - startup, stability, strongarm_cm, flash_thr, zcd_offset
     - 3 each (zcd_offset: three mismatch samples at tt)
     - block benches
     - seconds to a few minutes

The whole run misses the aim of 30 minutes and the plan's 60. The levers, in order: the phase_ctl latches
(60 transistors a half) and the comparator (35) can lose a third of their devices, and the tester's searches
already share the pipeline's latency slots (two-bit trim steps, a 16 mV bracket after trim).
